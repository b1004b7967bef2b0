# gumlock

gumlock is an injection-locked clock multiplier for the transmit clock of a 10 Gb/s half-rate serial link, on ASAP7 LVT FinFETs at 0.7 V ±5 %, -40 to 125 °C. Narrow pulses made from every rising edge of a 625 MHz reference switch the first cell of a four-stage differential ring wired as a Möbius loop. Successive pulses are steered to alternate sides of that cell, so the ring locks at 6.5, 7, 7.5 and 8 times the reference (4.0625, 4.375, 4.6875 and 5.0 GHz). A tracking loop (TSPC divider, tri-state PFD, charge pump and passive filter) holds the ring's free-running frequency near the locked one, so injection only corrects phase. The technique follows Kobayashi et al., "A low-phase-noise injection-locked differential ring-VCO with half-integral subharmonic locking in 0.18 µm CMOS", ESSCIRC 2009, Sections II and III.

This is a pre-layout design on predictive models. Every circuit is a hand-written SPICE subcircuit under `blocks/`, one block a file, with the reason for each size beside the device. The logic, the loop model and the layout of the logic are not built yet.

## 1. Block diagram

The reference path, the ring and the tracking loop are connected as shown below.

```
 ref_in -> refbuf -> ref, ref_n -+---------------------> injgen -> inj_a, inj_b -> ring cell 1
                                 |                         ^ steer_alt, pw[2:0], inj_en
                                 +-> outbuf copy -> refdiv2 -> ref2 (312.5 MHz) -+-> pfd <- fdiv <- divider (M) <- outbuf <- ring cell 3
                                                                                 |     |
                                                                                 |     v up, dn
                                                                                 |  chargepump -> loopfilter -> vctrl -> ring
                                                                                 v
                                                                       logic (not built) -> band[3:0], m[1:0], pw, steer_alt, enables
 ring (4 ringcell, 8 bandcap, replica, 2 outbuf, 2 outdummy) -> outbuf on cell 4 -> clk_out -> serializer clock pins
```

Each block is listed below with its file and function.

| Block      | File                    | Function                                                         |
|------------|-------------------------|------------------------------------------------------------------|
| refbuf     | blocks/refbuf.sp        | CMOS buffer that sharpens the incoming reference, with its complement for the outbuf copy |
| refdiv2    | blocks/refdiv2.sp       | Static divide-by-2 of the reference behind copies of the divider's first stages and of the pulse centre's delay |
| injgen     | blocks/injgen.sp        | Pulse centred on a fixed delay, width set by pw, side latched from ref2 on the falling reference edge by TSPC flops |
| ringcell   | blocks/ringcell.sp      | nMOS pair, pMOS latch load, vctrl control devices, injection switches |
| bandcap    | blocks/bandcap.sp       | 4-bit switched capacitor on one cell output                      |
| replica    | blocks/replica.sp       | Tail bias of the ring cells                                      |
| outbuf     | blocks/outbuf.sp        | Differential-to-CMOS buffer (cells 3 and 4, and the copy in the reference path) |
| outdummy   | blocks/outdummy.sp      | Input load of an outbuf on cells 1 and 2, so the Möbius loop stays symmetric |
| divider    | blocks/divider.sp       | TSPC divider by 13 to 16                                         |
| pfd        | blocks/pfd.sp           | Tri-state PFD of resettable edge stages with a delay in its reset |
| chargepump | blocks/chargepump.sp    | 14 uA current-steering pump with a servoed down current and a preset switch |
| loopfilter | blocks/loopfilter.sp    | R1 5 kOhm, C1 40 pF, C2 2.7 pF                                   |
| bias       | blocks/bias.sp          | Bias currents and vmid                                           |

`blocks/ring.sp` and `blocks/gumlock.sp` are the levels above. No kit cell is used inside a block. The divider taps cell 3, where the loop bench's timing plan at tt predicted a PFD error of 1.4 ps against 37.5 ps on cell 4 (standalone run on the blocks before the ref2 path's copies, schematic). refbuf has the port ref_n besides those of the architecture, for the outbuf copy that puts the divider's input stage into the ref2 path.

## 2. Results

Every row of the specification is listed below with its limit, its present figure and the run that made it. No figure comes from an extracted layout, since nothing analog is drawn. "Schematic" means ASAP7 schematic netlists of the blocks with the bench's kit cells (reference driver) carrying their extracted parasitics. Rows without a figure are held open in `signoff/pending` with their reasons.

| Row                 | Limit                      | Figure                                   | Run                                   | Source     |
|---------------------|----------------------------|------------------------------------------|---------------------------------------|------------|
| band_cover          | >= 0 % at every corner, -40 and 125 °C | least 4.10 % (ss 125 °C); ss -40 °C 7.09 %, tt 12.8 / 9.05 %, ff 12.6 / 11.6 % at -40 / 125 °C | ring_band, CI | schematic  |
| band_cover_mismatch | >= 0 %, ten seeds at tt    | not built                                | -                                     | schematic  |
| lock_typical        | locked at 7.5, tt          | locked                                   | loop bench, CI                        | schematic  |
| lock                | locked at 7.5, every corner | locked at tt, ss and ff                  | loop bench, CI                        | schematic  |
| power               | <= 12 mW at tt             | 1.69 mW in lock                          | loop bench, CI                        | schematic  |
| lock_6p5, lock_7, lock_8 | locked (model)        | model not built                          | -                                     | model      |
| model_agreement     | <= 20 %                    | model not built                          | -                                     | model      |
| cold_start          | <= 8 us                    | logic and model not built                | -                                     | model      |
| jitter_5g           | <= 3.5 ps rms              | noise estimates not built                | -                                     | model      |
| jitter_4g69         | <= 4.0 ps rms              | noise estimates not built                | -                                     | model      |
| spur_half_ref       | <= -35 dBc                 | mismatch run not built                   | -                                     | schematic  |
| spur_ref            | <= -35 dBc                 | mismatch run not built                   | -                                     | schematic  |
| logic_bench, monitor_flag, monitor_quiet, search_fail, reset_known | as the specification | logic not built | -              | RTL        |
| logic_period, setup_slack, hold_slack, route_clean | as the specification | flow not built | -                          | layout     |
| jitter_5g_stretch, half_integral_gain, duty_error (stretch) | 3.0 ps, 3 dB, 2 % | not built              | -                                     | model      |

The loop bench prints the following at each corner (CI run of commit 8a22bc6 on a clean clone, 8-core machine, schematic). Standalone runs of `python3 -m gumlock.bench loop --corner X`, made before 0.15 fF of wire was put back on refdiv2's idle nodes, gave t_align and the PFD error within 0.1 ps of these and the same lock verdicts. CPU times vary by about 10 % with the machine's load.

| Figure                                 | tt                | ss                | ff                |
|----------------------------------------|-------------------|-------------------|-------------------|
| locked                                 | 1                 | 1                 | 1                 |
| power_mw                               | 1.691             | 1.085             | 2.631             |
| settle_ns                              | 52.8              | 60.8              | 54.4              |
| t_align_ps                             | -13.6             | -15.7             | +7.4              |
| pfd_error_ps                           | -10.4             | +2.0              | +5.5              |
| phase_drift_pct                        | 0.43              | 0.49              | 0.36              |
| vctrl_v                                | 0.3812            | 0.3528            | 0.3725            |
| band, pw_code                          | 6, 2              | 2, 1              | 12, 5             |
| peak correction of that code, null     | 0.0730 rad, 0.488 | 0.0868 rad, 0.439 | 0.0893 rad, 0.506 |
| side_errors                            | 0                 | 0                 | 0                 |
| local oscillator gain (last free runs) | 7.58 GHz/V        | 5.36 GHz/V        | 9.92 GHz/V        |
| loop_cpu_s (closed run)                | 1216              | 1176              | 1261              |
| bench_cpu_s                            | 2173              | 1944              | 2110              |
| bench_wall_s                           | 2218              | 1981              | 2065              |

|t_align| stays within T_o/8 (26.7 ps at 4.6875 GHz) at every corner, the largest being 15.6 ps at ss. The pump's mismatch adds an offset sigma of 1.3 ps (`python3 -m gumlock.mismatch chargepump`, ten seeds at tt, schematic), so three sigma still leaves 7 ps, and the vctrl leakage is in the transistor run itself. t_align is read in the 32 ns window that ends 102 ns after the first pulse, before the tracking loop has nulled the PFD error (design notes, note 6.5), while the alignment bench's static t_align is -3.2 to +0.6 ps.

The pw code is still the largest whose peak correction stays within 0.09 rad. A stronger code would be allowed where the steady correction at the measured t_align stays within 0.063 rad (code 3 at tt, whose peak is 0.0918 rad in the CI run of commit a983480, would give about 0.036 rad at -13.6 ps), but a t_align read in a 32 ns window is not the settled alignment, so the rule is to be revisited with the loop model, which gives the settled one.

These items of the analog design are still open, outside the rows.

| Item                                   | State                                                                 | Design notes |
|----------------------------------------|-----------------------------------------------------------------------|--------------|
| tracking bandwidth                     | about 4.8 MHz at tt with 14 uA at the local gain of 7.6 GHz/V (hand estimate), against 3 MHz | 5.6 |
| pump current sigma                     | 14.7 % for the down current at vdd - 0.15 V (ten-seed pump run), against 10 % | 5.5  |
| pw code 0                              | below half of vdd on the switch gates at ff 125 °C (injgen block bench) | 2.3        |
| mismatch runs                          | gumlock.mismatch gives repeated instances of a block the same draw    | 5.5          |
| start of the whole top at ss           | needs a nodeset on the ring for some points, and some ring band points a forced start | 4.11, 4.4 |

The other block figures are these.

| Figure                                              | Value                                   | Run                                  | Source    |
|-----------------------------------------------------|-----------------------------------------|--------------------------------------|-----------|
| band 0 top, band 15 bottom, tt 125 °C               | 8.163, 2.200 GHz                        | `make ring-band-full`                | schematic |
| oscillator gain at 4.6875 GHz, two-point secant, tt -40 / 125 °C | 4.71 / 3.67 GHz/V          | `make ring-band-full`                | schematic |
| t_align of the alignment bench, tt / ss / ff        | -0.73 / -3.24 / +0.59 ps                | `python3 -m gumlock.block alignment` | schematic |
| pump up and down current at vctrl 0.15 V, 0.35 V, vdd - 0.15 V, tt | 14.20 / 14.24, 13.83 / 13.85, 9.85 / 9.86 uA | pump bench (`make blocks`) | schematic |
| the same, ss                                        | 11.27 / 11.33, 10.42 / 10.42, 6.89 / 6.88 uA | pump bench                      | schematic |
| the same, ff                                        | 18.66 / 18.73, 18.42 / 18.47, 13.92 / 13.95 uA | pump bench                    | schematic |
| pump current sigma, 15 mV a device, ten seeds, tt   | about 7.5 % mid-range, 14.7 % (down) at vdd - 0.15 V | `python3 -m gumlock.mismatch chargepump` | schematic |
| serializer clock pin, rising edge, tt / ss / ff     | 0.490 / 0.465 / 0.530 fF (Liberty 0.490 / 0.460 / 0.537 fF) | `make pins`      | schematic |

## 3. Set-up and commands

The project needs the machine's ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 and the `signoff` command. `signoff` is the project's sign-off, and only a last line of `SIGNOFF PASS` from `signoff run` means signed off. Its verdict now is `SIGNOFF OPEN`, with every unmet row in `signoff/pending`.

Run the main job (venv set-up, then `signoff run signoff/gumlock.toml`, whole):

    make signoff

Pass the tests (venv set-up, then pytest on the measurement and bench code):

    make test

The other targets are listed below. The longer sweeps are run by hand and their results recorded here.

| Target                  | What it runs                                                          |
|-------------------------|-----------------------------------------------------------------------|
| `make sim-loop`         | the loop bench at one corner (`CORNER=tt`), as signoff runs it        |
| `make sim-ring_band`    | the ring band bench at one corner                                     |
| `make ring-band-full`   | all sixteen tuning curves at both temperature ends of `CORNER`        |
| `make injection`        | the injection bench alone                                             |
| `make cost`             | CPU per simulated ns of the whole top by block group (section 4.2)    |
| `make pins`             | the serializer clock pin model against the kit cell (section 4.3)     |
| `make blocks`           | every block bench at tt, ss and ff                                    |
| `make tables`           | gm/ID and gate-delay tables under `tables/`                           |
| `make plots`            | `doc/tuning_tt.png` and `doc/lock_tt.png`                             |

## 4. Benches

The benches are plain ngspice decks written by the package `gumlock` (`python3 -m gumlock.bench NAME`). Under signoff they include `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, and standalone they write the same header from `signoff/gumlock.limits.toml`. The block benches under `benches/blocks/` are run by `make blocks`.

| Bench      | What it runs                                                                                          | Figures                                   |
|------------|-------------------------------------------------------------------------------------------------------|-------------------------------------------|
| ring_band  | bias, replica, ring and its buffers at vctrl 0.15 V and vdd - 0.15 V, at -40 and 125 °C of each corner, for the two end bands and the bands that bracket the four frequencies | cover_margin_pct, kvco_ghz_per_v, band0_high_ghz, band15_low_ghz, bands_measured |
| loop       | the band and injection runs it needs, open-loop runs of the whole top, then the closed transistor loop at ratio 7.5 | locked, power_mw, settle_ns, t_align_ps, pfd_error_ps, phase_drift_pct, vctrl_v, loop_cpu_s, band, pw_code, side_errors, bench_cpu_s, bench_wall_s |

### 4.1 Loop bench

The loop bench runs the whole transistor loop in one run at tt, ss and ff. It first finds the band that holds 4.6875 GHz nearest the middle of its vctrl range, measuring three adjacent bands at a time from the band found before at the corner (6 at tt, 2 at ss, 12 at ff) and jumping by the measured band step. The injection runs then drive the ring through the real refbuf, refdiv2 and injgen while it runs free 2.3 % above the locked frequency, so that successive pulses sweep its phase. The correction of each pulse is the step in the ring's phase between the intervals before and after it, and a fit to two harmonics gives its mean, the peak of its varying part and the null. The pw code is the largest whose peak stays within 0.09 rad, found by bisection from code 3, and the same runs count side errors (DR-01).

Every whole-top run starts from an operating point solved with vctrl held at its preset by a source in place of the loop filter, so vtail and every node that follows vctrl start where they will stay (DR-16). The PFD and the divider are left out of that point and start from zero. The point is solved with a nodeset on every ring node, and without it if that fails (design notes, note 4.11). Open-loop free runs of the whole top set vctrl until the ring runs at 4.6875 GHz plus the mean correction's share, and a free run's frequency is used only when the windows from 5 to 7 ns and from 7 to 9 ns agree within 0.02 %. The last free run also gives the ring's edges and the dividers' reset latency, from which the reference delay, the reset release and the enables are chosen, so that the first pulse arrives a quarter of a ring period from the null and fdiv lands on a ref2 edge once the ring has moved there. The closed run then covers 44 reference periods of settling and the 20-period lock window, and fails if its first fdiv or ref2 edge is more than 10 ps from the plan.

`locked` is 1 when the ring holds exactly 15 periods in every ref2 period of the window, its phase at the pulses moves by less than 1 % of a period, and vctrl stays within the span that keeps the ring inside half its lock range. t_align_ps is the circular mean of the null less the ring's phase at the pulses in the window, and pfd_error_ps the mean of fdiv less ref2 there. The tracking loop nulls the PFD error only over microseconds (design notes, note 6.5), so the two differ in a 32 ns window.

### 4.2 Simulation cost

The whole top's cost a simulated ns was measured by block group at tt (`make cost`: band 6, code 2, KLU, 3 ps largest step). Each variant runs to 1 ns and to 5 ns with one group taken out, and the cost is the difference over those 4 ns, so the start does not count. The ring group is what remains with every other group out. The first cut, with the kit's flip-flops and gates inside refdiv2, pfd, injgen and the divider's decode and the serializer's four DFFHQNx2 as the clock load, cost the following (standalone run on the first-cut netlists with the present benches, schematic).

| Block group                  | CPU s a simulated ns |
|------------------------------|----------------------|
| ring with bands and buffers  | 5.22                 |
| reference path               | 4.87                 |
| divider                      | 4.45                 |
| PFD and pump                 | 3.06                 |
| serializer load              | 3.32                 |
| sum of groups                | 20.90                |
| whole top                    | 20.45                |

With those kit cells replaced by hand-written circuits, the serializer load replaced by the input stage of its clock pins, and outdummy on cells 1 and 2, the same run gives these figures (standalone run, schematic, before the idle loads of design note 4.5).

| Block group                  | CPU s a simulated ns |
|------------------------------|----------------------|
| ring with bands and buffers  | 4.15                 |
| reference path               | 4.17                 |
| divider                      | 1.94                 |
| PFD and pump                 | 1.33                 |
| serializer load              | -0.19                |
| sum of groups                | 11.39                |
| whole top                    | 11.45                |

The two runs shared an 8-core machine with other simulations, so the figures carry a few percent of noise (the serializer group's small negative share after the change is such noise).

### 4.3 Serializer clock load

clk_out drives the input stage of each of the serializer's four clock pins (two inverters sized as the kit cell's clock buffer, the gates it drives and 0.254 fF at the pin) and 4 fF of wire. The pins bench (`make pins`) drives one pin with 20 ps edges and integrates its current over a rising and a falling edge. Its rising-edge capacitance is 0.490 fF at tt, 0.465 fF at ss and 0.530 fF at ff, against 0.490, 0.460 and 0.537 fF in the kit's Liberty for DFFHQNx2_ASAP7_75t_L at its TT, SS and FF corners. The kit's extracted cell on the same bench gives 0.563, 0.537 and 0.603 fF (standalone runs, schematic).

### 4.4 CI time

`.ci/run` prints the CPU (user plus system) of every process it ran and its wall time. Its run on a clean clone of commit 8a22bc6 with an empty HOME, on this 8-core machine, used 130.1 minutes of CPU (129 min 48 s user, 21 s system) and 38.1 minutes of wall time. The loop bench took 32 to 36 minutes of CPU a corner (104 minutes in all, of which the three closed runs took 61), and the ring band bench, set-up and tests the other 26. On a 2-core machine the same CPU needs about 65 minutes of wall time, under the 120-minute landing limit. The loop bench's time-out in `signoff/gumlock.toml` stays at 100 minutes, since on 2 cores a corner's loop bench shares them with every other bench and can take up to about 65 minutes. The run before it (commit 59c5be3) used 156.6 minutes, over the 150 allowed, because failed operating points at ss cost about 200 s each (design notes, note 4.11).

The single-run form serves, so the two-run form of the specification is not used. The whole transistor loop, from a quarter period off through settling and the 20-period lock window (102 ns from the first pulse), took 20.3, 19.6 and 21.0 minutes of CPU at tt, ss and ff, about the 20 minutes aimed at. tt and ff are above it because their timing plans placed the first pulse later (7.37 and 5.14 ns against 4.79 ns at ss).

## 5. Documents

`doc/tuning_tt.png` shows the tuning curves of the sixteen bands at both temperature ends of tt (`make ring-band-full`), and `doc/lock_tt.png` the ring's phase at the pulses, vctrl and the ring periods counted in each ref2 period over the closed run at tt (CI run of commit 8a22bc6). `doc/design_review.rst` holds the design review findings DR-01 to DR-19 and the test that covers each. `doc/design_notes.rst` keeps each design failure met so far with its cause and fix. `behavioural/README.rst` describes the behavioural loop deck, a design aid that makes no row's figure.
