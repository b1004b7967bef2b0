# gumlock

gumlock is an injection-locked clock multiplier for the transmit clock of a 10 Gb/s half-rate serial link, on ASAP7 LVT FinFETs at 0.7 V ±5 %, -40 to 125 °C. Narrow pulses made from every rising edge of a 625 MHz reference switch the first cell of a four-stage differential ring wired as a Möbius loop. Successive pulses are steered to alternate sides of that cell, so the ring locks at 6.5, 7, 7.5 and 8 times the reference (4.0625, 4.375, 4.6875 and 5.0 GHz). A tracking loop (TSPC divider, tri-state PFD, charge pump and passive filter) holds the ring's free-running frequency near the locked one, so injection only corrects phase. The technique follows Kobayashi et al., "A low-phase-noise injection-locked differential ring-VCO with half-integral subharmonic locking in 0.18 µm CMOS", ESSCIRC 2009, Sections II and III.

This is a pre-layout design on predictive models. Every circuit is a hand-written SPICE subcircuit under `blocks/`, one block a file, with the reason for each size beside the device.

## 1. Block diagram

```
 ref_in -> refbuf -> ref -+---------------> injgen -> inj_a, inj_b -> ring cell 1
                          |                   ^ steer_alt, pw[2:0], inj_en
                          +-> refdiv2 -> ref2 (312.5 MHz) -+-> pfd <- fdiv <- divider (M) <- outbuf <- ring tap
                                                           |     |
                                                           |     v up, dn
                                                           |  chargepump -> loopfilter -> vctrl -> ring
                                                           v
                                                 logic (not built) -> band[3:0], m[1:0], pw, steer_alt, enables
 ring (4 ringcell, 8 bandcap, replica, 4 outbuf) -> outbuf -> clk_out -> serializer clock pins
```

| Block      | File                    | Function                                                         |
|------------|-------------------------|------------------------------------------------------------------|
| refbuf     | blocks/refbuf.sp        | CMOS buffer that sharpens the incoming reference                 |
| refdiv2    | blocks/refdiv2.sp       | Divide-by-2 of the reference, reset from the pin reset only      |
| injgen     | blocks/injgen.sp        | Pulse centred on a fixed delay, width set by pw, side latched from ref2 on the falling reference edge |
| ringcell   | blocks/ringcell.sp      | nMOS pair, pMOS latch load, vctrl control devices, injection switches |
| bandcap    | blocks/bandcap.sp       | 4-bit switched capacitor on one cell output                      |
| replica    | blocks/replica.sp       | Tail bias of the ring cells                                      |
| outbuf     | blocks/outbuf.sp        | Differential-to-CMOS buffer, one on each cell                    |
| divider    | blocks/divider.sp       | TSPC divider by 13 to 16                                         |
| pfd        | blocks/pfd.sp           | Tri-state PFD with a delay in its reset                          |
| chargepump | blocks/chargepump.sp    | 20 uA charge pump with preset switch                             |
| loopfilter | blocks/loopfilter.sp    | R1 5 kOhm, C1 40 pF, C2 2.7 pF                                   |
| bias       | blocks/bias.sp          | Bias currents and vmid                                           |

`blocks/ring.sp` and `blocks/gumlock.sp` are the levels above. The ring carries one outbuf on each cell, so the Möbius loop stays symmetric. The outputs of cell 3 feed the divider's outbuf and those of cell 4 the serializer's; the divider tap was moved from cell 4 to cell 3 after a standalone timing plan at tt predicted a PFD error of 37.5 ps on cell 4 and 1.4 ps on cell 3.

## 2. Results

Every row of the specification is listed below with its limit and the present figure. Figures come from `signoff run signoff/gumlock.toml` (CI run of this commit, ASAP7 schematic netlists with the kit cells' extracted parasitics) unless another run is named. No figure comes from an extracted layout, since nothing analog is drawn. Rows without a figure are held open in `signoff/pending` with their reasons.

| Row                 | Limit                      | Figure                                   | Run                                   | Source     |
|---------------------|----------------------------|------------------------------------------|---------------------------------------|------------|
| band_cover          | >= 0 % at every corner, -40 and 125 °C | 4.09 % least of five points; ss -40 °C gives no figure (operating point fails) | signoff, ring_band | schematic  |
| band_cover_mismatch | >= 0 %, ten seeds at tt    | not built                                | -                                     | schematic  |
| lock_typical        | locked at 7.5, tt          | not met in CI (closed loop not run in CI) | see section 4.1                      | schematic  |
| lock                | locked at 7.5, every corner | not met (tt only designed)              | -                                     | schematic  |
| lock_6p5, lock_7, lock_8 | locked (model)        | model not built                          | -                                     | model      |
| model_agreement     | <= 20 %                    | model not built                          | -                                     | model      |
| cold_start          | <= 8 us                    | logic and model not built                | -                                     | model      |
| jitter_5g           | <= 3.5 ps rms              | noise estimates not built                | -                                     | model      |
| jitter_4g69         | <= 4.0 ps rms              | noise estimates not built                | -                                     | model      |
| spur_half_ref       | <= -35 dBc                 | mismatch run not built                   | -                                     | schematic  |
| spur_ref            | <= -35 dBc                 | mismatch run not built                   | -                                     | schematic  |
| power               | <= 12 mW at tt             | not measured in CI (closed loop not run in CI) | -                               | schematic  |
| logic_bench, monitor_flag, monitor_quiet, search_fail, reset_known | as the specification | logic not built | -              | RTL        |
| logic_period, setup_slack, hold_slack, route_clean | as the specification | flow not built | -                          | layout     |
| jitter_5g_stretch, half_integral_gain, duty_error (stretch) | 3.0 ps, 3 dB, 2 % | not built              | -                                     | model      |

The block figures that the benches print at tt are these.

| Figure                               | Value        | Run                                   | Source    |
|--------------------------------------|--------------|---------------------------------------|-----------|
| cover_margin_pct, tt -40 / 125 °C    | 12.8 / 9.07 % | signoff, ring_band                   | schematic |
| cover_margin_pct, ss -40 / 125 °C    | none / 4.09 % | signoff, ring_band                   | schematic |
| cover_margin_pct, ff -40 / 125 °C    | 12.7 / 11.6 % | signoff, ring_band                   | schematic |
| oscillator gain at 4.6875 GHz, tt -40 / 125 °C | 4.73 / 3.68 GHz/V (two-point secant) | signoff, ring_band | schematic |
| band 0 top, band 15 bottom, tt 125 °C | 8.18, 2.20 GHz | signoff, ring_band                  | schematic |
| band, pw code at tt                  | band 6, code 2 | signoff, loop (band and injection benches) | schematic |
| peak varying correction of code 2, null, tt | 0.0701 rad, 0.501 of a period | signoff, loop (injection bench) | schematic |
| side errors over codes 0, 2, 3, 4, 7, tt | 0        | signoff, loop (injection bench)      | schematic |
| CPU of the loop bench's band and injection benches, tt | 1734 s (1997 s wall) | signoff, loop (bench_cpu_s) | schematic |
| CPU of the whole top, tt             | about 22 s a ns (KLU, 3 ps step) | standalone 4 ns open-loop run | schematic |

## 3. Set-up and commands

The project needs the machine's ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 and the `signoff` command. `signoff` is the project's sign-off; only a last line of `SIGNOFF PASS` from `signoff run` means signed off. Its verdict now is `SIGNOFF OPEN`, with every unmet row in `signoff/pending`.

Run the main job (venv set-up, then `signoff run signoff/gumlock.toml`, whole):

    make signoff

Pass the tests (venv set-up, then pytest on the measurement code):

    make test

Other targets:

| Target                  | What it runs                                                          |
|-------------------------|-----------------------------------------------------------------------|
| `make sim-loop`         | the loop bench at one corner (`CORNER=tt`), as signoff runs it        |
| `make sim-ring_band`    | the ring band bench at one corner                                     |
| `make loop-full`        | the whole transistor loop from a quarter period off, at `CORNER`      |
| `make injection`        | the injection bench alone                                             |
| `make tables`           | gm/ID and gate-delay tables under `tables/`                           |
| `make plots`            | `doc/tuning_tt.png` and `doc/lock_tt.png` from the standalone runs    |

## 4. Benches

The benches are plain ngspice decks written by the package `gumlock` (`python3 -m gumlock.bench NAME`). Under signoff they include `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`; standalone they write the same header from `signoff/gumlock.limits.toml`.

| Bench      | What it runs                                                                                          | Figures                                   |
|------------|-------------------------------------------------------------------------------------------------------|-------------------------------------------|
| ring_band  | bias, replica, ring and its four outbufs, every band at vctrl 0.15 V and vdd - 0.15 V, at -40 and 125 °C of each corner | cover_margin_pct, kvco_ghz_per_v, band0_high_ghz, band15_low_ghz |
| loop       | the band and injection benches it needs, open-loop runs of the whole top, then the loop (below)      | locked, power_mw, settle_ns, t_align_ps, loop_cpu_s, bench_cpu_s |

The injection bench (run inside the loop bench, and alone by `make injection`) drives the ring through the real refbuf, refdiv2 and injgen while the ring runs free 2.3 % above the locked frequency, so that successive pulses sweep its phase. The correction of each pulse is the step in the ring's phase between the intervals before and after it, and the arrival phase of an inj_b pulse is moved by half a period. A fit to two harmonics gives the mean correction, the peak of its varying part and the null, where the varying part falls through zero. The same run counts side errors (DR-01). The pw code is the largest whose peak stays within 0.09 rad. The ring band and injection benches load the buffers with the pin capacitance of their next stages, and the loop bench keeps the real cells.

The loop bench presets vctrl by open-loop runs of the whole top until the ring runs free at 4.6875 GHz plus the mean correction's share, and places the reference edge and the reset release so that the first pulse arrives at the chosen distance from the null and fdiv lines up with ref2.

### 4.1 Form of the loop bench

A deck of the whole analog top, with the kit cells' extracted parasitics, costs about 22 s of CPU for each nanosecond of simulated time at tt (KLU, 3 ps maximum step, measured on a 4 ns open-loop run of the top). The whole transistor loop from a quarter period off needs about 110 ns (settling of the injection plus the 20 reference periods of the lock test), so the closed run alone takes about 40 minutes of CPU, and the characterisation before it about 15 minutes of wall time on four cores. That exceeds 30 minutes a corner, so the loop bench uses the two-run form that the specification allows:

1. Ten reference cycles on transistors, every analog block in place, started 0.05 of a ring period from the lock point with vctrl at its equilibrium. They must show exactly 15 ring periods in every ref2 period and a phase that moves toward the null (figures `count_ok`, `sign_ok`, and `power_mw`, `t_align_ps` from the same run).
2. The settling run of the behavioural deck (`behavioural/loop.sp`), fitted at the corner from these benches (band curve, oscillator gain, peak correction, t_align), started a quarter period off (figures `settling_locked`, `settle_ns`).

`locked` is 1 when both hold. `make loop-full` runs the whole transistor loop in the single-run form; it has not yet been run to completion.

A standalone run of the two-run form at tt (characterisation taken from an earlier run of the same bench, divider tap on cell 3) gave `count_ok` 1, `sign_ok` 0, `settling_locked` 1 (behavioural, settled in 84.8 ns), so `locked` 0. Its ten transistor cycles drew 1.74 mW (not in lock) and took 593 s of CPU. The ring ran about 0.4 % faster than in the open-loop runs, so its phase left the null (`doc/design_notes.rst`, 1.5).

In CI the loop bench runs its band and injection benches at every corner and stops there, since even the two-run form (about 29 minutes of CPU for the band and injection benches at tt, then about 25 minutes for the open-loop and ten-cycle runs) did not complete a passing run yet. `GUMLOCK_LOOP=two_runs` (used by `make sim-loop`) or `GUMLOCK_LOOP=full` runs the closed loop. lock_typical, lock and power stay in `signoff/pending` until it passes in CI.

## 5. Documents

`doc/tuning_tt.png` shows the tuning curves of the sixteen bands at both temperature ends of tt (CI run, ring_band), and `doc/lock_tt.png` the ring's phase at the pulses and vctrl over the ten transistor cycles of the standalone two-run form, which did not lock. `doc/design_review.rst` holds the design review findings DR-01 to DR-15 and the test that covers each. `doc/design_notes.rst` keeps each design failure met so far with its cause and fix. `behavioural/README.rst` describes the behavioural loop deck.
