# gumlock

gumlock is an injection-locked clock multiplier for the transmit clock of a 10 Gb/s half-rate serial link, on ASAP7 LVT FinFETs at 0.7 V ±5 %, -40 to 125 °C. Narrow pulses made from every rising edge of a 625 MHz reference switch the first cell of a four-stage differential ring wired as a Möbius loop. Successive pulses are steered to alternate sides of that cell, so the ring locks at 6.5, 7, 7.5 and 8 times the reference (4.0625, 4.375, 4.6875 and 5.0 GHz). A tracking loop (TSPC divider, tri-state PFD, charge pump and passive filter) holds the ring's free-running frequency near the locked one, so injection only corrects phase. The technique follows Kobayashi et al., "A low-phase-noise injection-locked differential ring-VCO with half-integral subharmonic locking in 0.18 µm CMOS", ESSCIRC 2009, Sections II and III.

This is a pre-layout design on predictive models. Every circuit is a hand-written SPICE subcircuit under `blocks/`, one block a file, with the reason for each size beside the device. The logic is synthesisable SystemVerilog under `rtl/`, placed and routed by the kit's stock OpenROAD flow (`flow/`), and the sampled loop model is the Python package `gumlock.model`. Nothing analog is drawn. `doc/datasheet.md` is the datasheet, generated from a signoff run by `make datasheet`.

## 1. Block diagram

The reference path, the ring, the tracking loop and the injection-phase-error monitor are connected as shown below.

```
 ref_in -> refbuf -> ref, ref_n -+---------------------> injgen -> inj_a, inj_b -> ring cell 1
                                 |                         | ^ steer_alt, pw[2:0], inj_en
                                 |                         +-> inj_clk -> sampler on cell 1 -> early, early_n
                                 |                                                               |
                                 +-> outbuf copy -> refdiv2 -> ref2 (312.5 MHz) -+---------> bbpump -> vzero (in lock, bb_en)
                                                                                 |                |   early_a, early_b -> logic
                                                                                 +-> pfd <- fdiv <- divider (M) <- outbuf <- ring cell 3
                                                                                 |     |
                                                                                 |     v up, dn (acquisition, cp_en)
                                                                                 |  chargepump -> loopfilter (vctrl, vzero) -> vctrl -> ring
                                                                                 v
                                                                       logic (rtl/) -> band[3:0], m[1:0], pw, steer_alt, enables, monitor mode
 ring (4 ringcell, 8 bandcap, replica, 2 outbuf, sampler, outdummy) -> outbuf on cell 4 -> clk_out -> serializer clock pins
```

Each block is listed below with its file and function.

| Block      | File                    | Function                                                         |
|------------|-------------------------|------------------------------------------------------------------|
| refbuf     | blocks/refbuf.sp        | CMOS buffer that sharpens the incoming reference, with its complement for the outbuf copy |
| refdiv2    | blocks/refdiv2.sp       | Static divide-by-2 of the reference behind copies of the divider's first stages and of the pulse centre's delay |
| injgen     | blocks/injgen.sp        | Pulse centred on a fixed delay, width set by pw, side latched from ref2 on the falling reference edge by TSPC flops; inj_clk, a replica of the switch-gate drive, clocks the sampler |
| ringcell   | blocks/ringcell.sp      | nMOS pair, pMOS latch load, vctrl control devices, injection switches |
| bandcap    | blocks/bandcap.sp       | 4-bit switched capacitor on one cell output                      |
| replica    | blocks/replica.sp       | Tail bias of the ring cells behind a 53 kHz filter, bypassed in the bias step |
| outbuf     | blocks/outbuf.sp        | Differential-to-CMOS buffer (cells 3 and 4, and the copy in the reference path) |
| outdummy   | blocks/outdummy.sp      | Input load of an outbuf on cell 2, so the Möbius loop stays symmetric |
| sampler    | blocks/sampler.sp       | Clocked comparator behind the outbuf's input stage on cell 1, clocked by inj_clk, its decision held in a latch |
| bbpump     | blocks/bbpump.sp        | Two resynchronising flops and a switched current pair into the filter's zero node; each side's last decision for the logic |
| divider    | blocks/divider.sp       | TSPC divider by 13 to 16                                         |
| pfd        | blocks/pfd.sp           | Tri-state PFD of resettable edge stages with a delay in its reset |
| chargepump | blocks/chargepump.sp    | 14 uA current-steering pump with a servoed down current and a preset switch |
| loopfilter | blocks/loopfilter.sp    | R1 3.2 kOhm, C1 60 pF, C2 4 pF, the zero node (R1 to C1) brought out as vzero |
| bias       | blocks/bias.sp          | Bias currents and vmid                                           |

`blocks/ring.sp` and `blocks/gumlock.sp` are the levels above. No kit cell is used inside a block. The divider taps cell 3, where the loop bench's timing plan at tt predicted a PFD error of 1.4 ps against 37.5 ps on cell 4 (standalone run on the blocks before the ref2 path's copies, schematic). refbuf has the port ref_n besides those of the architecture, for the outbuf copy that puts the divider's input stage into the ref2 path.

## 2. Results

Every row of the specification is listed below with its limit, its present figure and the run that made it. No figure comes from an extracted layout, since nothing analog is drawn. "Schematic" means ASAP7 schematic netlists of the blocks with the bench's kit cells (reference driver) carrying their extracted parasitics. "Model" means the loop model fitted at the corner from schematic benches, and every jitter figure is a model estimate from simulated sensitivities and device noise, never the jitter of a noiseless run. Rows that miss or are not built are held open in `signoff/pending` with their reasons. Every figure of the table below comes from the CI run of commit 778c910 on a clean clone unless another run is named. In that run each bench measures the blocks itself, parallel units run as one device, the fits are the sweeps' and the mismatch seeds draw the whole offset path (sections 2.6 and 4.7, design notes, notes 4.17, 4.18 and 10.8). The transistor loop runs in the PFD mode (bb_en low) with the sampler and the bang-bang pump in its deck, and the ring band mismatch bench stopped in that run (design notes, note 4.19), so its row names a later run. The sections that name earlier runs hold for those runs.

| Row                 | Limit                      | Figure                                   | Run                                   | Source     |
|---------------------|----------------------------|------------------------------------------|---------------------------------------|------------|
| band_cover          | >= 0 % at every corner, -40 and 125 °C | least 3.21 % (ss 125 °C); tt -40 °C 12.90 %, tt 125 °C 6.85 %, ss -40 °C 6.16 %, ff -40 °C 13.07 %, ff 125 °C 10.43 % | ring_band, CI | schematic  |
| band_cover_mismatch | >= 0 %, ten seeds at tt    | least 7.24 % (seed 5, 4.6875 GHz in bands 5 and 6) | ring_band_mismatch, standalone run of `signoff sim signoff/gumlock.toml ring_band_mismatch --corner tt` on the tree of commit 11b42a4 (the CI run stopped at seed 1, design notes, note 4.19) | schematic  |
| lock_typical        | locked at 7.5, tt          | locked                                   | loop bench, CI                        | schematic  |
| lock                | locked at 7.5, every corner | locked at tt and ss, the integrator and the PFD error checked; at ff the phase drifts by 2.62 % of a period over the lock window against 1 % on the fit that the model takes, missed (section 2.1) | loop bench, CI | schematic  |
| power               | <= 12 mW at tt             | 1.63 mW in lock, every analog block with the sampler and the bang-bang pump; the logic adds 0.23 mW (typical Liberty, 312.5 MHz, the flow's default activity of 0.1) | loop bench and flow bench, CI | schematic, routed layout (logic) |
| lock_6p5, lock_7, lock_8 | locked at every corner | locked at tt, ss and ff (phase step and -+0.3 % frequency steps) | model bench, CI | model |
| model_agreement     | <= 20 %                    | 8.4 % at tt, 11.4 % at ss; none at ff, whose run is not locked (its printed 15.7 % is no figure of the design, design review DR-36) | loop bench, CI                        | model and schematic |
| cold_start          | <= 8 us                    | 6.05 us at tt, ss and ff                 | model bench, CI                       | RTL around the model |
| jitter_5g           | <= 3.5 ps rms              | 1.48 ps at tt, 2.66 ps at ss at the lowest of the model's slope, the slope at the advance and the steps' slope; none at ff, where the loop does not lock, missed (section 2.3) | loop bench, CI | model estimate on the transistor loop's steps |
| jitter_4g69         | <= 4.0 ps rms              | 1.50 ps at tt, 2.67 ps at ss; none at ff, missed | loop bench, CI | model estimate on the transistor loop's steps |
| spur_half_ref       | <= -35 dBc                 | -44.0 / -48.4 dBc at tt / ss, worst seed of the whole path added (section 2.6); none at ff, whose run is not locked (printed -49.2 dBc, no figure of the design) | loop bench, CI            | schematic  |
| spur_ref            | <= -35 dBc                 | -39.1 / -40.6 dBc at tt / ss, worst seed of the whole path added (section 2.6); none at ff, whose run is not locked (printed -38.4 dBc, no figure of the design) | loop bench, CI             | schematic  |
| logic_bench         | 0 failures                 | 0 of 14 cases failed                     | logic bench, CI                       | RTL        |
| monitor_flag        | <= 30 us                   | 9.63 us (0.1 %, both signs)              | logic bench, CI                       | RTL        |
| monitor_quiet       | 0 flags in lock            | 0 in 100 us                              | logic bench, CI                       | RTL        |
| search_fail         | reported                   | 1 (ring too slow and too fast)           | logic bench, CI                       | RTL        |
| reset_known         | 0 unknown outputs          | 0                                        | logic bench (Icarus reset test), CI   | RTL        |
| logic_period        | <= 3.2 ns                  | 3.2 ns, ref2 and fdiv                    | flow bench, CI  | routed layout (logic) |
| setup_slack         | >= 0 ns, slow and fast, 5 % derate | 0.569 ns (slow), 0.776 ns (fast) | flow bench, CI  | routed layout (logic) |
| hold_slack          | >= 0 ns, slow and fast, 5 % derate | 0.021 ns (fast), 0.054 ns (slow) | flow bench, CI  | routed layout (logic) |
| route_clean         | 0 violations               | 0, 2433 cells                            | flow bench, CI  | routed layout (logic) |
| jitter_5g_stretch (stretch) | <= 3.0 ps rms      | as jitter_5g                             | loop bench, CI                        | model estimate on the transistor loop's steps |
| half_integral_gain (stretch) | >= 3 dB           | 3.49 / 3.32 / 3.01 dB at tt / ss / ff | model bench, CI                    | model estimate |
| duty_error (stretch) | <= 2 %                    | 2.67 / 3.09 % at tt / ss, missed (section 2.6); none at ff, whose run is not locked (printed 2.21 %) | loop bench, CI                      | schematic  |
| step_recovery_plus (design) | >= 85 % at every corner | 78.4 / 40.4 % at tt / ss, none at ff (not locked), missed (section 2.1) | loop bench, CI | schematic |
| step_recovery_minus (design) | >= 85 % at every corner | 72.6 / 22.2 % at tt / ss, none at ff, missed | loop bench, CI | schematic |
| step_model_agreement (design) | <= 10 points | 16.2 / 38.6 points at tt / ss, none at ff, missed | loop bench, CI | model and schematic |
| jitter_5g_closed (design) | <= 3.5 ps rms | as jitter_5g: 1.48 / 2.66 ps at tt / ss, none at ff | loop bench, CI | model estimate on the transistor loop's steps |
| jitter_4g69_closed (design) | <= 4.0 ps rms | as jitter_4g69: 1.50 / 2.67 ps at tt / ss, none at ff | loop bench, CI | model estimate on the transistor loop's steps |
| sampler_offset (design) | <= 1 ps sigma | 0.20 / 0.27 / 0.24 ps at tt / ss / ff, ten seeds | sampler bench, CI | schematic |
| sampler_aperture (design) | <= 2 ps | 0.41 / 0.89 / 1.21 ps from the design's 0.86 ps over pw codes 0 to 7 | sampler bench, CI | schematic |
| sampler_kickback (design) | < 0.0005 of a cycle | 0.000137 / 0.000156 / 0.000146 | sampler bench, CI | schematic |
| monitor_pull_in (design) | <= 1.6 us | 0.485 / 0.734 / 0.616 us, worst over the ratios | model bench, CI | model |
| monitor_dither (design) | <= 0.7 ps peak to peak | 2.66 / 1.98 / 3.57 ps, worst over the ratios, missed (section 4.10) | model bench, CI | model |
| slope_advance (design) | >= 0.2 | 0.101 / 0.098 / 0.095, lowest over the ratios, missed (section 4.10) | model bench, CI | model on schematic held runs |
| spur_advance (design) | <= -40 dBc | -52.4 / -51.5 / -54.2 dBc, worst over the ratios | model bench, CI | model on schematic held runs |

### 2.1 Loop bench

The loop bench prints the following at each corner (CI run of commit 3c9a2ee, schematic). Its bench_cpu_s holds its own measurement of the blocks at 7.5 and 8 (section 4.1), the closed run, the noise estimates for the jitter at the closed loop's slope (at tt and ss) and the mismatch runs.

| Figure                                 | tt                | ss                | ff                |
|----------------------------------------|-------------------|-------------------|-------------------|
| locked                                 | 1                 | 1                 | 0                 |
| power_mw                               | 1.625             | 1.083             | 2.566             |
| settle_ns                              | 19.2              | 43.2              | 56.0              |
| t_align_ps (against the sweep's null)  | -14.9             | +3.3              | +8.0              |
| pfd_error_ps                           | -3.75             | +9.46             | +5.40             |
| pfd_equilibrium_ps                     | -0.66             | -0.63             | -0.14             |
| pfd_tolerance_ps                       | 41.5              | 48.3              | 18.7              |
| PFD error over the lock window, by two ref2 periods (ps) | -3.65 to -3.84 | +8.49 to +10.16 | +2.78 to +7.32 |
| integrator_drift_mv_per_us             | -0.071            | +0.365            | +0.493            |
| integrator_reach_mv                    | 0.041             | 0.303             | 0.182             |
| vctrl_span_mv                          | 2.25              | 2.70              | 0.91              |
| phase_drift_pct                        | 0.18              | 0.90              | 2.58              |
| vctrl_v                                | 0.3514            | 0.3732            | 0.3667            |
| band, search_band                      | 5, 5              | 2, 2              | 11, 11            |
| pw_code                                | 7                 | 3                 | 3                 |
| held_fit (fit taken: 1 held, 0 sweep)  | 0                 | 0                 | 0                 |
| side_errors                            | 0                 | 0                 | 0                 |
| step_recovery_plus_pct                 | 84.7              | 47.6              | none              |
| step_recovery_minus_pct                | 85.8              | 3.1               | none              |
| model_step_recovery_plus_pct           | 94.6              | 75.7              | none              |
| model_step_recovery_minus_pct          | 80.5              | 58.3              | none              |
| step_model_gap_pts                     | 9.9               | 55.2              | none              |
| closed_slope (a pulse)                 | 0.145             | 0.0026            | none              |
| closed_slope_scale                     | 0.776             | 0.018             | none              |
| jitter_5g_closed_ps                    | 1.17              | 4.20              | none              |
| jitter_4g69_closed_ps                  | 1.27              | 3.91              | none              |
| model_error_pct                        | 7.4               | 14.7              | 15.4              |
| model_t_align_ps                       | -10.9             | -5.9              | +2.8              |
| loop_cpu_s (closed run)                | 364               | 338               | 451               |
| bench_cpu_s (with its own measurement of the blocks) | 1047 | 1001         | 1135              |
| bench_wall_s                           | 1050              | 1004              | 1138              |

The reference steps show where the loop locks. At tt it locks 14.9 ps from the null, on the correction's late side, and takes back 85 to 86 % of a 2 ps step in 12 pulses, a slope near 0.15 a pulse. At ss it locks in the flat part, 3.3 ps on the other side of the null, and takes back 48 and 3 %. With the parallel units merged (design notes, note 4.17) the ss lock moved 1.6 ps from where it lay in the CI run of commit 9e56e96 (43.0 and 18.9 % then), while the same bench with the units apart gave that run's figures again (note 1.15). At ff the ring's phase crept by 2.58 % of a period over the lock window and the PFD error rose from +2.78 to +7.32 ps, so the loop is not locked at ff, and no step share is read there, since shares are read only from a locked loop (the first pulse after the +2 ps step moved by 77 % of it, the one after the -2 ps step by 107 %). Three runs at ff on the tree of commit 9e56e96, with the preset from the PFD-driven error, with the preset moved by +0.002 of a cycle a pulse and with 91 periods of settling, did not hold the phase either (note 1.14). The lock's phase in this 80-period run is set by the preset's detuning rather than by the delay copy, since the tracking loop moves the ring at a pace that needs microseconds (note 1.12). The row lock at ff, the step rows and jitter_5g_closed at ss stay open (`signoff/pending`).

The jitter at the closed loop's slope takes the model's slope at its equilibrium down to the lower step's, 1 - (1 - share)^(1/12) a pulse, at both instants on the bench's own fits of 7.5 and 8, with the bench's own noise estimates (section 2.3, design notes, note 7.8). The model's linearised slope on the bench's own fit is 0.187 at tt and 0.147 at ss, so the scale is 0.776 and 0.018.

The band is the one that the RTL's search kept in the cold start at every corner, and the pw code the one that the code rule kept (code 7 at tt, the top code, and code 3 at ss and ff, section 4.1). The fits are the sweeps', as the held runs are not made in CI (design notes, note 4.18); in the CI runs that made them the held runs of 7.5 did not stand at any corner. The closed run takes a 4 ps largest step at tt and ss and 3 ps at ff. At tt and ss bench_cpu_s also holds the noise estimates for the jitter at the closed loop's slope, which ff, not locked, did not run.

### 2.2 Model bench

The model bench prints the following at each corner (CI run of commit 3c9a2ee, schematic blocks and the model fitted from them). The band at each ratio is the one nearest the ratio's frequency at vmid, as the logic's search keeps it, and ratio 7 is interpolated between 6.5 and 7.5 (section 4.2). The fits are the sweeps' at every ratio, and g'(0) is the sweep's slope at its null at the measured ratios and the interpolated curve's at 7; section 4.2.1 gives the same bench on the held fits. bench_cpu_s now holds the bench's own measurement of the blocks.

| Figure                                   | tt                  | ss                  | ff                  |
|------------------------------------------|---------------------|---------------------|---------------------|
| locked_6p5, locked_7, locked_7p5, locked_8 | 1, 1, 1, 1 | 1, 1, 1, 1 | 1, 1, 1, 1 |
| pw_code                                  | 7 | 3 | 3 |
| band at 6.5, 7, 7.5, 8; search_band      | 7, 6, 5, 4; 5 | 3, 2, 2, 1; 2 | 14, 12, 11, 10; 11 |
| g'(0) at 6.5, 7, 7.5, 8                  | 0.072, 0.099, 0.127, 0.141 | 0.106, 0.103, 0.102, 0.127 | 0.144, 0.121, 0.142, 0.140 |
| injection corner at 6.5, 7, 7.5, 8 (MHz) | 7.4, 10.4, 13.5, 15.1 | 11.1, 10.8, 10.7, 13.5 | 15.4, 12.8, 15.2, 15.0 |
| static f_ref spur at 6.5, 7, 7.5, 8 (dBc) | -44.0, -42.7, -41.6, -40.9 | -54.1, -51.4, -49.6, -47.0 | -43.8, -54.0, -54.7, -41.5 |
| t_align at 6.5, 7, 7.5, 8 (ps)           | -16.0, -13.1, -10.8, -9.7 | -3.4, -4.4, -5.2, -5.4 | -11.0, -2.9, +3.1, -11.9 |
| null at 6.5, 7, 7.5, 8 (cycles)          | 0.443, 0.451, 0.459, 0.461 | 0.499, 0.494, 0.489, 0.487 | 0.454, 0.486, 0.514, 0.438 |
| pfd_reset_ps                             | 48.2 | 65.3 | 37.5 |
| pfd_error_pulsed_ps (taken by the fits), pfd_error_driven_ps | +0.66, -0.51 | +0.63, +0.67 | +0.14, +0.30 |
| kvco at the operating point (GHz/V)      | 6.91 | 5.33 | 8.52 |
| tracking_bandwidth_mhz                   | 3.07 | 2.14 | 4.12 |
| tracking_phase_margin_deg                | 61.9 | 61.9 | 61.3 |
| vtail noise at 1, 3, 10 MHz (nV/sqrt(Hz)) | 2.55, 0.82, 0.24 | 2.19, 0.71, 0.21 | 3.16, 1.02, 0.30 |
| cold_start_us                            | 6.05 | 6.05 | 6.05 |
| jitter_5g_ps, jitter_4g69_ps             | 1.00, 1.10 | 1.02, 1.11 | 1.05, 1.23 |
| half_integral_gain_db                    | 3.48 | 3.30 | 3.01 |
| bench_cpu_s (with its own measurement of the blocks) | 232 | 231 | 237 |

pfd_error_driven_ps comes from the PFD-driven pump bench at a 3 ps largest step; the -2.11 / -3.20 / +1.36 ps of the earlier CI runs came from its 5 ps step, whose error was larger than the figure (design notes, note 10.8).

The cold start's steps, from the RTL around the model at tt, are these against the architecture's budget (every corner gives the same to 0.01 us, since the logic counts ref2 cycles). The bias step lasts 480 ref2 cycles, since the tail filter charges through its bypass in 1.40 us at ss (bias block bench, design notes, note 1.10).

| Step                                  | Time    | Budget  |
|---------------------------------------|---------|---------|
| bias                                  | 1.542 us | 0.307 us |
| search trials                         | 1.232 us | 1.229 us |
| recount                               | 0.614 us | 0.614 us |
| closure and pull-in                   | 0.512 us | 0.512 us |
| windows before injection              | 0.410 us | 0.410 us |
| injection settling                    | 0.102 us | 0.102 us |
| windows before lock                   | 1.638 us | 1.638 us |
| total                                 | 6.051 us | 4.81 us  |

### 2.3 Jitter budget by block

The jitter is integrated from 10 kHz to 100 MHz and added in power. The totals include the assumed reference source, which is also listed apart, and "own" is the IP's jitter without it (CI run of commit 3c9a2ee, model estimates). The first table takes the fitted correction's slope at the model's equilibrium, as the model bench's rows jitter_5g and jitter_4g69 do, on the sweeps' fits. The replica and bias figures are bounds (design notes, note 8.8).

| Source                          | Budget at 5.0 GHz | tt 5.0 GHz | tt 4.6875 GHz | ss 5.0 GHz | ss 4.6875 GHz | ff 5.0 GHz | ff 4.6875 GHz |
|---------------------------------|---------|---------|---------|---------|---------|---------|---------|
| reference source (assumed)      | 0.15 ps | 0.07 ps | 0.06 ps | 0.06 ps | 0.06 ps | 0.06 ps | 0.06 ps |
| refbuf and injgen edges         | 0.15 ps | 0.06 ps | 0.06 ps | 0.09 ps | 0.08 ps | 0.02 ps | 0.02 ps |
| ring devices                    | 1.2 ps  | 0.70 ps | 0.80 ps | 0.82 ps | 0.91 ps | 0.54 ps | 0.76 ps |
| replica and bias (bound)        | 0.3 ps  | 0.67 ps | 0.69 ps | 0.53 ps | 0.54 ps | 0.79 ps | 0.88 ps |
| charge pump and R1              | 0.3 ps  | 0.26 ps | 0.29 ps | 0.25 ps | 0.32 ps | 0.41 ps | 0.41 ps |
| outbuf                          | 0.1 ps  | 0.04 ps | 0.04 ps | 0.05 ps | 0.06 ps | 0.03 ps | 0.03 ps |
| total                           | 1.3 ps  | 1.00 ps | 1.10 ps | 1.02 ps | 1.11 ps | 1.05 ps | 1.23 ps |
| own (without the reference)     |         | 1.00 ps | 1.10 ps | 1.01 ps | 1.11 ps | 1.04 ps | 1.23 ps |

At tt the fit of 8 is now the sweep's (g'(0) 0.141 against the held fit's 0.214, section 4.2.1), and the total at 5.0 GHz is 1.00 ps against 1.14 ps on the held fit; the ring's and the bias's parts fell, which part of the model gives that was not isolated. The replica and bias bound is still over its 0.3 ps line at every corner, and the charge pump and R1 give 0.26 / 0.25 / 0.41 ps at 5.0 GHz at tt / ss / ff against the architecture's 0.3 ps line (`signoff/pending`, pump_jitter). `doc/phase_noise_tt.png` shows the phase noise at 5.0 GHz by source at tt at the fitted slope, from the CI run of commit 067695a.

At the slope that the loop bench's reference steps show at 7.5 (section 2.1, design notes, note 7.8), the same sources give the figures below, which the loop bench's rows jitter_5g_closed and jitter_4g69_closed hold to 3.5 and 4.0 ps (CI run of commit 3c9a2ee, model estimates on the transistor loop's steps and the loop bench's own fits). ff has none, since its loop does not lock on the fit that the model takes. At ss the injection's slope falls from 0.147 to 0.0026 a pulse, so it no longer high-passes the ring's and the bias's noise, and the total at 5.0 GHz reaches 4.20 ps, over the row's 3.5 ps (note 1.15).

| Source                          | tt 5.0 GHz | tt 4.6875 GHz | ss 5.0 GHz | ss 4.6875 GHz |
|---------------------------------|---------|---------|---------|---------|
| reference source (assumed)      | 0.06 ps | 0.06 ps | 0.03 ps | 0.03 ps |
| refbuf and injgen edges         | 0.05 ps | 0.05 ps | 0.01 ps | 0.00 ps |
| ring devices                    | 0.78 ps | 0.90 ps | 2.70 ps | 2.67 ps |
| replica and bias (bound)        | 0.80 ps | 0.83 ps | 2.96 ps | 2.51 ps |
| charge pump and R1              | 0.31 ps | 0.35 ps | 1.25 ps | 1.35 ps |
| outbuf                          | 0.04 ps | 0.04 ps | 0.06 ps | 0.06 ps |
| total                           | 1.17 ps | 1.27 ps | 4.20 ps | 3.91 ps |

### 2.4 Model against the transistor loop

The loop bench fits the model from its own runs (the sweep's correction and null, the staircase curve of its band scaled through the last free run of the whole top, that free run's path delays for t_align, and the pump and PFD benches) and runs it from the transistor loop's own start. model_error_pct is the largest difference of the phase errors at the injection instants as a share of the initial step. The model runs on through the two reference steps, so the phase error at the end is read after them (CI run of commit 3c9a2ee below).

| Corner | model_error_pct | phase error at the end, model / transistors (cycles) | model t_align | fit |
|--------|-----------------|-----------------------------------------------------|---------------|-----|
| tt     | 7.4             | +0.0549 / +0.0713                                      | -10.9 ps      | sweep (code 7) |
| ss     | 14.7            | +0.0143 / -0.0224                                      | -5.9 ps       | sweep |
| ff     | 15.4            | -0.0133 / -0.0482                                      | +2.8 ps       | sweep |

Three attempts with the swept correction are recorded in the earlier runs (33.0 / 30.6 / 12.2 %, a slow sweep at tt 27.6 %, and 34.5 / 30.6 / 11.8 % in the CI run of commit 6bd79f9). The fourth, with the held runs' fit at tt and the sweep of the same code standing in at ss and ff, met the row at every corner in the CI run of commit 314d28e (18.6 / 8.6 / 15.7 %). In this run (CI of commit 5848665, code 7 at tt, the sweep standing in at every corner) the worst is 16.3 % at ff. The frequency-step comparison is not run: it needs a second closed transistor run a corner (`signoff/pending`, frequency_step).

### 2.5 Open items

These items of the analog design are still open, outside the rows.

| Item                                   | State                                                                 | Design notes |
|----------------------------------------|-----------------------------------------------------------------------|--------------|
| injection slope                        | the loop locks where the correction is flat at ss (section 2.1, the reference steps), and at the steps' slope the jitter at 5.0 GHz is 2.66 ps at ss against 1.00 ps at the model bench's fitted slope (CI run of commit 778c910), and the figures printed as g'(0) are the slopes of the correction's sides; three offsets of the ref2 path's delay copy, a preset on the correction's early side and stronger injection switches are recorded, none meeting 85 % at every corner (`signoff/pending`, injection_slope, step_recovery_plus, step_recovery_minus) | 1.9, 1.12 |
| held fit                               | CI's benches take the sweep's fit at every ratio, since the held runs cost about 300 s of CPU a ratio and the model bench may take 6 minutes a corner; make held runs the model bench on the held fits, which stood at 6.5 and 8 at tt and at 6.5 at ff only (section 4.2.1, `signoff/pending`, held_fit) | 4.18, 6.8, 6.10 |
| codes above 3 at ss and ff             | run from the top, the code rule kept code 4 at ss and 6 at ff, on which the loop bench stopped at ss and did not lock at ff (`signoff/pending`, code_above) | 6.11 |
| lock at ff                             | on the fit that the model takes (the sweep's peak, span 0.91 mV, tolerance 18.7 ps) the ring's phase drifts by 2.62 % of a period over the lock window (CI run of commit 778c910); the preset from the PFD-driven error, a preset moved by +0.002 of a cycle a pulse and 91 periods of settling did not hold it either (`signoff/pending`, lock and lock_peak) | 1.14, 6.10 |
| vtail at the start of a run            | solved in the operating point with its filter in place, not held at its value in oscillation. At tt the operating point's leakage dropped 0.6 mV across a 60 kOhm R1 (about 10 nA), and with vtail held by a source the tails drew 3.6 nA in oscillation (standalone runs), so vtail settles away from its start over microseconds. Across today's 100 kOhm the same 10 nA would give 1.0 to 1.2 mV (the design review's estimate under DR-30). With the bias cell of repeated units on a working tree the injection deck's point at tt put vtail 1.0 mV below the replica diode (standalone, schematic), and starting vtail at the diode there left the ff closed run drifting (`signoff/pending`, vtail_start) | 1.10, 1.13 |
| tail bias                              | vtail spreads by 25.4 / 20.8 / 28.9 mV over ten seeds at tt / ss / ff against the architecture's 10 mV (bias mismatch bench, standalone runs on the tree of commit 037c572, schematic); a cell of repeated units meets it, but on a working tree with it the closed runs at ss and ff lost their lock; parallel units now run as one device in every deck, and the injection-path seeds draw the bias cell and the replica (`signoff/pending`, tail_bias_match) | 1.13, 4.17, 5.7 |
| pump and R1 jitter                     | 0.26 / 0.25 / 0.41 ps at 5.0 GHz at tt / ss / ff against the architecture's 0.3 ps line, over it at ff (section 2.3, CI run of commit 3c9a2ee) | 5.6 |
| cold start against its budget          | 6.05 us against the architecture's 4.81 us, the bias step being 1.54 us (limit 8 us) | 1.10 |
| pump current sigma                     | 14.7 % for the down current at vdd - 0.15 V (ten-seed pump run), against 10 %; the loop bench's seeds give the mean of up and down at 0.35 V with the bias cell drawn (section 2.6) | 5.5, 10.1 |
| pw code 0                              | below half of vdd on the switch gates at ff 125 °C (injgen block bench, before the 2-fin switches), and at ff 125 °C and 0.665 V with the 2-fin switches (make crossings, `signoff/pending`, crossing_code0) | 2.3        |
| mismatch runs                          | the command `python3 -m gumlock.mismatch BENCH` still draws once a device of each subcircuit, so repeated instances of a block get the same draw; the benches' runs draw a placed instance each (`mismatch.uniquify`) | 5.5, 10.1 |
| jitter at doubled wire loads           | at ff the model takes the sweep at 7.5 (g'(0) 0.073), which gives jitter_5g 3.06 ps against 3.5 and the stretch rows missed (section 2.7, `signoff/pending`, wire_double_jitter) | 11.1 |
| CI's CPU                               | 186.1 minutes against 150 with the sampler and the bang-bang pump in every deck and held runs at the sampler's advance in the loop and model benches (CI run of commit 778c910, section 4.7, `signoff/pending`, ci_cpu) | 4.16, 4.17, 4.18 |
| duty cycle of clk_out                  | 1 % from 50 % in lock, and up to 2 % more from the output buffer's mismatch, against the stretch row's 2 % (section 2.6, `signoff/pending`, duty_error) | 10.5 |
| start of the whole top at ss           | the ring's nodeset sits at 0.8 and 0.15 of vdd, since 0.6 V failed a point at ss; some ring band points need a forced start | 4.11, 4.4 |
| edge jitter against its budget         | refbuf and injgen 103 to 313 fs, outbuf 130 to 275 fs a single edge (noise bench, standalone), against 150 and 100 fs | 4.6 of this README |
| injection-phase-error monitor          | the sampler, the bang-bang pump, the hand-over in the logic and the model are built; the slope at the sampler's advance is about 0.1 against 0.2 and the model's dither 2 to 3.6 ps against 0.7 ps, the hand-over run's phase rate agrees with the model within 20 % at tt only, and the closed transistor loop in the monitor's mode is not built (section 4.10, `signoff/pending`) | 14.4, 14.5, 14.17 |

The other block figures are these.

| Figure                                              | Value                                   | Run                                  | Source    |
|-----------------------------------------------------|-----------------------------------------|--------------------------------------|-----------|
| band 0 top, band 15 bottom, tt 125 °C               | 8.016, 2.190 GHz                        | ring_band bench, CI                  | schematic |
| oscillator gain at 4.6875 GHz, two-point secant, tt -40 / 125 °C | 4.31 / 3.43 GHz/V          | ring_band bench, CI                  | schematic |
| vtail settling through the bypass, tt / ss / ff     | 0.91 / 1.40 / 0.54 us to within 0.2 mV, against the 1.54 us bias step | bias block bench (`make blocks`), standalone | schematic |
| vtail step when the bypass opens, tt / ss / ff      | 0.038 / 0.033 / 0.052 mV                | bias block bench, standalone         | schematic |
| t_align of the alignment bench, tt / ss / ff        | -0.73 / -3.24 / +0.59 ps; -0.71 ps at tt with the search runs of 3.4 ns (note 3.6, standalone, ss and ff not run again) | `python3 -m gumlock.block alignment` | schematic |
| pump up and down current at vctrl 0.15 V, 0.35 V, vdd - 0.15 V, tt | 14.20 / 14.24, 13.83 / 13.85, 9.85 / 9.86 uA | pump bench (`make blocks`) | schematic |
| the same, ss                                        | 11.27 / 11.33, 10.42 / 10.42, 6.89 / 6.88 uA | pump bench                      | schematic |
| the same, ff                                        | 18.66 / 18.73, 18.42 / 18.47, 13.92 / 13.95 uA | pump bench                    | schematic |
| pump current sigma, 15 mV a device, ten seeds, tt   | about 7.5 % mid-range, 14.7 % (down) at vdd - 0.15 V | `python3 -m gumlock.mismatch chargepump` | schematic |
| pulse centre of pw codes 0 to 7 at ratio 7.5, tt / ss / ff | 59.0 to 60.5 / 86.6 to 90.0 / 41.1 to 42.1 ps after the reference edge, a spread of 1.44 / 3.46 / 0.99 ps | `make injection` at each corner, standalone runs on the working tree before commit 2f35659 | schematic |
| swept null of pw codes 0 to 7, same runs        | 0.488 to 0.530 / 0.472 to 0.546 / 0.482 to 0.513 of a ring period, a spread of 8.9 / 15.8 / 6.6 ps; a swept null reads off the locked one (design review DR-23) | `make injection`, same runs | schematic |
| serializer clock pin, rising edge, tt / ss / ff     | 0.490 / 0.465 / 0.530 fF (Liberty 0.490 / 0.460 / 0.537 fF) | `make pins`      | schematic |
| logic after Yosys synthesis                         | 1794 generic cells, 353 flip-flops      | `make rtl` (standalone run)          | RTL       |

### 2.6 Spurs, mismatch and duty cycle

The loop bench takes the spurs and the duty cycle of clk_out from its lock window, the last 20 reference periods of the closed run (32 ns, 150 ring periods and 300 edges at 4.6875 GHz), after the code rule's pw code. Every rising and falling edge is fitted at once to a line (the mean period), a parabola (what is left of the settling), an offset of the falling edges (the duty error) and the harmonics of f_ref/2 up to the clock frequency. The window holds a whole number of periods of both spurs, so they leak into each other by nothing but the edge times. A sideband is 20 log10 of half the peak phase deviation (the small-deviation form). What the fit leaves is projected on the window's other lines, 31.25 MHz apart, and the largest is printed as spur_floor_dbc. spur_trend_db is the largest move of either spur when the parabola is left out. The spectrum of the clk_out waveform over the same window (Hann window) is printed beside the fit as a cross-check, and agreed within 2 dB at every corner. The tests hold the fit to known tones within 0.1 dB, to the locked phase of steps of 0.063 rad (-40 dBc at f_ref, the architecture's static spur) within 0.3 dB, and to a side difference of 0.02 rad at f_ref/2.

The injection-path mismatch run follows the closed run at every corner. Seeds 1 to 10 draw a threshold shift of 15 mV sigma for every transistor of the whole offset path, one draw a placed instance (design notes, note 10.1): refdiv2, injgen, the whole ring (the four cells, their band capacitors, the replica, clk_out's and the divider's output buffers and the dummies), the bias cell, the divider, the output buffer's copy in the ref2 path, and in the pump runs the charge pump, its bias cell and the PFD. A group of parallel units takes the mean of its units' draws (note 4.17). Each seed runs the free ring, which gives its frequency and the output buffer's duty cycle, then moves vctrl by the seed's frequency shift at the oscillator's gain, as the tracking loop would, and runs the injection deck with the divider for five pulses from the phase at which the closed loop locked without mismatch. With the fit's g'(0), every pulse gives the null and the side difference of the correction at equal phase of the reference grid, and the divider's edges give the ring edge to fdiv for t_align. The pump bench's 0.35 V point gives the seed's up and down currents, and the PFD-driven pump bench, with ref2 and fdiv aligned, the charge of a ref2 period, so the seed's static PFD error holds the PFD's up and down paths (design review DR-29). Each figure is taken against seed 0, the same runs without mismatch (notes 10.2 to 10.4, 10.6 and 10.8).

The worst seed is added to the lock window's own lines at the worst phase. A side difference D makes the locked phase alternate, and the steps then differ by 2 D / (2 - g'), which puts that difference over pi of peak deviation at f_ref/2. A move dt of the static offset (the PFD error less t_align) moves the steady correction by 2 pi g' dt f_o, and the f_ref line by 2 g' dt f_o of peak deviation. The duty error is the lock window's plus the worst seed's move of the buffer's duty cycle. The seeds' side fit and these sums take one slope, the fit's g'(0), so a seed's move of the correction at the locked phase enters the f_ref line whole (design notes, note 10.8). The table below gives the figures of the CI run of commit 3c9a2ee (schematic), and for comparison the worst seeds of the CI run of commit 8ec7eb0, whose seeds drew ring cell 1 alone of the ring, no divider and no PFD.

| Figure                                            | tt        | ss        | ff        |
|---------------------------------------------------|-----------|-----------|-----------|
| spur at f_ref/2 in the lock window (loop_spur_half_dbc) | -66.9 | -77.6 | -85.7 |
| spur at f_ref in the lock window (loop_spur_ref_dbc) | -41.5 | -56.3 | -70.3 |
| largest other line of the fit's residual (spur_floor_dbc) | -86.3 | -66.1 | -60.9 |
| spur move with the parabola left out (spur_trend_db) | 0.00 | 1.09 | 6.84 |
| duty error in the lock window (loop_duty_error_pct) | 1.03 % | 1.28 % | 0.82 % |
| worst side difference against seed 0 (mismatch_side_rad), seed | 0.0384 rad, 4 | 0.0209 rad, 3 | 0.0215 rad, 10 |
| worst move of the static offset (mismatch_offset_ps), seed | 9.04 ps, 8 | 16.02 ps, 4 | 19.43 ps, 4 |
| the same in the CI run of commit 8ec7eb0          | 4.18 ps, 4 | 11.38 ps, 5 | 3.54 ps, 7 |
| sigma of t_align over the seeds (mismatch_t_align_sigma_ps) | 2.88 ps | 5.19 ps | 6.53 ps |
| sigma of the pump current at 0.35 V (mismatch_pump_sigma_pct) | 5.8 % | 4.9 % | 6.6 % |
| worst move of the buffer's duty cycle (mismatch_duty_pct) | 1.63 % | 1.81 % | 1.38 % |
| spur_half_dbc (row spur_half_ref, -35 dBc) | -43.1 | -48.8 | -48.5 |
| spur_ref_dbc (row spur_ref, -35 dBc) | -37.2 | -40.8 | -37.6 |
| duty_error_pct (stretch row duty_error, 2 %) | 2.66 % | 3.09 % | 2.21 % |

The spur rows are met at every corner, by 2.2 dB at least (spur_ref at tt). With the whole path drawn the worst offset is 1.4 to 5.5 times what ring cell 1 alone gave, and spur_half_ref lost 3 to 13 dB of margin against that run; the seeds' PFD-driven errors alone spread over about 11 ps at tt, so the PFD's up and down paths now set much of the static offset (design notes, note 10.8). At ff the loop is not locked (row lock), and its lock window's lines lie under the fit's floor (spur_trend_db 6.84 dB), so ff's spur figures rest mostly on the seeds. At ss the f_ref/2 line lies below the floor too. The stretch row duty_error is missed at every corner: clk_out's duty cycle in lock is 0.8 to 1.3 % from 50 %, and the worst seed moves the output buffer's by 1.4 to 1.8 % more (design notes, note 10.5, `signoff/pending`, duty_error). The band coverage of the ring band mismatch bench, over the same kind of draws on every transistor of the ring and the bias at tt, is given in the results table (row band_cover_mismatch). Seeds 1 and 7 slow the ring by about 30 % at vctrl 0.15 V there, and the band search takes it back. The bias cell's small amplifier devices are the likely cause, which was not isolated.

### 2.7 Doubled wire loads

Nothing analog is drawn, so doubling every wire load stands in for the layout's parasitics. `make wire_double` ran every bench with wire_scale = 2 at tt (commit 699a31f, whose code is that of commit 8ec7eb0), and ss and ff were run again in the same way at commit 07dee6d, after the mends of design notes 11.1, 4.15 and 1.11. `doc/wire_double.csv` holds every row's figure and margin at 1x (the CI run of commit 8ec7eb0) and 2x, with the move as a share of the 1x margin. All figures are schematic or model figures as in the results table. The rows below moved by more than a tenth of their margin.

| Row                | Point     | 1x            | 2x            | Margin, 1x to 2x   |
|--------------------|-----------|---------------|---------------|--------------------|
| band_cover         | tt -40 °C | 12.91 %       | 11.42 %       | 12.91 to 11.42 %   |
| band_cover         | tt 125 °C | 6.85 %        | 8.06 %        | 6.85 to 8.06 %     |
| band_cover         | ss 125 °C | 3.21 %        | 3.68 %        | 3.21 to 3.68 %     |
| band_cover         | ff -40 °C | 13.07 %       | 15.14 %       | 13.07 to 15.14 %   |
| model_agreement    | tt, ss, ff | 7.5, 11.6, 16.3 % | 3.5, 4.6, 9.1 % | 12.5 to 16.5, 8.4 to 15.4, 3.7 to 10.9 % |
| jitter_5g          | ff        | 1.05 ps       | 3.06 ps       | 2.45 to 0.44 ps    |
| jitter_4g69        | ff        | 1.24 ps       | 2.21 ps       | 2.76 to 1.79 ps    |
| spur_half_ref      | ss        | -53.6 dBc     | -59.4 dBc     | 18.6 to 24.4 dB    |
| spur_ref           | tt        | -39.3 dBc     | -38.7 dBc     | 4.3 to 3.7 dB      |
| spur_ref           | ss        | -43.1 dBc     | -22.8 dBc as printed, -43.6 dBc with t_align unwrapped | 8.1 to -12.2 dB as printed, 8.6 dB unwrapped |
| jitter_5g_stretch (stretch) | ff | 1.05 ps    | 3.06 ps       | 1.95 to -0.06 ps, fails |
| half_integral_gain (stretch) | tt, ss, ff | 3.48, 3.30, 3.00 dB | 3.62, 3.21, 1.73 dB | ff fails |
| duty_error (stretch) | tt, ss, ff | 2.73, 3.33, 2.23 % | 3.27, 3.97, 2.69 % | missed at all |

Every other row moved by less than a tenth of its margin: band_cover at ss -40 °C and ff 125 °C, band_cover_mismatch (7.30 to 6.77 %), the lock rows (locked at 2x at tt, ss and ff), cold_start, jitter_5g and jitter_4g69 at tt and ss, the spur rows at ff and spur_half_ref at tt, and power (1.625 to 1.624 mW). The logic rows do not see wire loads.

`make wire_double` was run again at commit ab3deb9 (standalone). At 2x ff then locked, with jitter_5g 1.87 ps, model_agreement 30.2 % against 20 and half_integral_gain 1.73 dB, but `gumlock.wire_double` refused to build the table from it, since the runs hold the design rows (step_recovery_plus and others) and it reads only the specification's, so the table above still holds the older runs (`signoff/pending`, wire_double_jitter).

At ss the printed spur_ref of -22.8 dBc is a fault of the mismatch run's summary, not of the design: one seed's t_align (less the divider's clock to fdiv, which sits near the end of its one-period range there) wrapped by a ring period, and the summary read a move of 216 ps. The summary now takes each seed within half a period of seed 0 (design notes, note 10.7), and with it the run's printed seeds give a worst move of 12.5 ps and -43.6 dBc (recomputed from that run's log, not run again). At ff the model's row figures come from the sweep, since the held fit of ratio 7.5 gives the model no stable lock there, as at 1x (`signoff/pending`, held_fit), and the sweep's g'(0) of 0.073 gives jitter_5g 3.06 ps and half_integral_gain 1.73 dB (`signoff/pending`, wire_double_jitter).

### 2.8 Crossings

Each block bench and the ring band bench ran once at the four crossings of the ranges (`make crossings`, standalone runs on the working tree before commit 2f35659, schematic). The table `doc/crossings.csv` holds every figure with the command that made it, and a verdict where the block has a target (the targets are typed in `gumlock/crossings.py`, each with its reason).

| Crossing                         | Corner, temperature, supply, passives | Judged figures that work | Least cover margin |
|----------------------------------|---------------------------------------|--------------------------|--------------------|
| slow and cold                    | ss, -40 °C, 0.665 V, 1.2              | 35 of 35                 | 6.17 %             |
| fast and hot at low supply       | ff, 125 °C, 0.665 V, 0.8              | 34 of 35                 | 7.24 %             |
| ss devices, fast passives        | ss, 125 °C, 0.665 V, 0.8              | 35 of 35                 | 1.85 %             |
| ff devices, slow passives        | ff, -40 °C, 0.735 V, 1.2              | 34 of 35, the alignment bench stopped | 26.72 % |

Fast and hot at low supply, pw code 0's pulses stay below half of vdd on the switch gates (peaks 0.244 and 0.323 V against 0.3325 V), as at ff 125 °C before the 2-fin switches. Code 1 reaches 0.85 of vdd, and the code rule keeps codes 3 to 7, so this stays listed (`signoff/pending`, crossing_code0). With ff devices and slow passives the alignment bench stopped, since its band search ran too short for a first band near 3.2 GHz. The search now runs longer (design notes, note 3.6), and the bench then read t_align of -2.71 ps there (standalone run, schematic). Slow and cold, the output buffer's duty cycle at 5.0 GHz was 48.4 % and the bias cell's vctrl settling 1.59 us against the 1.64 us before the first search count, both within their targets. The ring band bench's least margin, 1.85 % with ss devices and fast passives at 125 °C, stays above zero.

## 3. Set-up and commands

The project needs the machine's ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Python 3.11, Icarus Verilog 13, Verilator 5 and Yosys with `read_slang` (`.ci/run` installs Debian's Icarus, Verilator and Yosys when they are missing), OpenROAD and OpenROAD-flow-scripts at `$FLOW_HOME` with its asap7 platform for the logic's flow, and the `signoff` command. The flow's own `make lvs` fails as installed, so it is not used; nothing analog is drawn, and the logic's netlist is the flow's own. cocotb 2.1.0 comes into the project's venv from `requirements.txt`. `signoff` is the project's sign-off, and only a last line of `SIGNOFF PASS` from `signoff run` means signed off. Its verdict now is `SIGNOFF OPEN`, with every unmet row in `signoff/pending`.

Run the main job (venv set-up, then `signoff run signoff/gumlock.toml`, whole):

    make signoff

Pass the tests (venv set-up, then pytest on the measurement, bench, model and logic code, with the RTL's lint, Yosys read and reset test):

    make test

The other targets are listed below. The longer sweeps are run by hand and their results recorded here.

| Target                  | What it runs                                                          |
|-------------------------|-----------------------------------------------------------------------|
| `make sim-loop`         | the loop bench at one corner (`CORNER=tt`), as signoff runs it        |
| `make sim-model`        | the model bench at one corner, as signoff runs it                     |
| `make sim-ring_band`    | the ring band bench at one corner                                     |
| `make model`            | the model bench standalone at `CORNER`                                |
| `make logic`            | the logic bench (cocotb around the model) and the Icarus reset test   |
| `make rtl`              | Verilator lint, Yosys read and synthesis, and the reset test of `rtl/` |
| `make noise`            | the noise estimates at `CORNER` for 4.6875 and 5.0 GHz                |
| `make ring-band-full`   | all sixteen tuning curves at both temperature ends of `CORNER`        |
| `make injection`        | the injection bench alone: every pw code's pulse and swept null at ratio 7.5 at `CORNER` |
| `make cost`             | CPU per simulated ns of the whole top by block group (section 4.4)    |
| `make pins`             | the serializer clock pin model against the kit cell (section 4.5)     |
| `make blocks`           | every block bench at tt, ss and ff                                    |
| `make tables`           | gm/ID and gate-delay tables under `tables/`                           |
| `make tuning-data`      | the staircase runs behind `doc/tuning_tt.csv`, nine vctrl points a band at -40 and 125 °C of tt |
| `make plots`            | `doc/tuning_tt.png` from that file, `doc/lock_tt.png` and `doc/phase_noise_tt.png` from the CI run's folders |
| `make crossings`        | every block bench and the ring band bench at the four crossings of the ranges, writing `doc/crossings.csv` (section 2.8) |
| `make flow`             | the flow bench standalone into `build/flow`: the stock OpenROAD flow on `rtl/`, then timing, routing violations and power (section 4.8) |
| `make layout-plot`      | `doc/layout_logic.png` from the GDS of the flow run in `build/flow` (`FLOW_RUN=` another run folder) |
| `make datasheet`        | `doc/datasheet.md` from the last signoff run (`build/signoff/gumlock`), `signoff/pending`, `doc/wire_double.csv` and `doc/block_power.csv` (section 5) |
| `make block-power`      | every block bench at tt, ss and ff one at a time into `runs/block_power`, then `doc/block_power.csv` of their printed power |
| `make handover`         | one transistor run of the whole top across the monitor's hand-over at tt, ss and ff into `runs/handover`, then `doc/handover.csv` against the model (section 4.10) |
| `make wire_double`      | every bench of `signoff/gumlock.toml` at tt, ss and ff with every wire load doubled, then `doc/wire_double.csv` against a signoff run's figures (section 2.7) |

## 4. Benches

The benches are plain ngspice decks written by the package `gumlock` (`python3 -m gumlock.bench NAME`), and the logic bench a cocotb bench (`python3 -m gumlock.logic_bench`). Under signoff they include `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, and standalone they write the same header from `signoff/gumlock.limits.toml`. The block benches under `benches/blocks/` are run by `make blocks`.

| Bench      | What it runs                                                                                          | Figures                                   |
|------------|-------------------------------------------------------------------------------------------------------|-------------------------------------------|
| ring_band  | bias, replica, ring and its buffers at vctrl 0.15 V and vdd - 0.15 V, at -40 and 125 °C of each corner, for the two end bands and the bands that bracket the four frequencies, each round of the search one staircase run at each vctrl (design notes, note 9.1) | cover_margin_pct, kvco_ghz_per_v, band0_high_ghz, band15_low_ghz, bands_measured |
| ring_band_mismatch | the ring band bench's staircases at tt for seeds 1 to 10, a threshold shift of 15 mV sigma drawn for every transistor of the ring and the bias, each seed starting from the bands of the search without draws | cover_margin_pct (least over the seeds) |
| loop       | its own measurement of the blocks at ratios 7.5 and 8 (as the model bench's, section 4.1), at most two open-loop runs of the whole top, the closed transistor loop at ratio 7.5 with clk_out's spurs and duty cycle over the lock window and a +2 ps and a -2 ps step of the reference phase after it, the model fitted from those runs from the same start and through the same steps, held runs at the sampler's advance at 7.5 and 8, the noise estimates at 4.6875 and 5.0 GHz for the jitter at the lowest of the model's slope, the slope at the advance and the slope that the steps show, then the injection-path mismatch run over ten seeds | locked, power_mw, settle_ns, t_align_ps, pfd_error_ps, pfd_equilibrium_ps, pfd_tolerance_ps, integrator_drift_mv_per_us, integrator_reach_mv, vctrl_span_mv, phase_drift_pct, vctrl_v, loop_cpu_s, model_error_pct, model_t_align_ps, loop_spur_half_dbc, loop_spur_ref_dbc, spur_floor_dbc, spur_trend_db, loop_duty_error_pct, mismatch_side_rad, mismatch_side_seed, mismatch_offset_ps, mismatch_offset_seed, mismatch_t_align_sigma_ps, mismatch_pump_sigma_pct, mismatch_duty_pct, spur_half_dbc, spur_ref_dbc, duty_error_pct, step_recovery_plus_pct, step_recovery_minus_pct, model_step_recovery_plus_pct, model_step_recovery_minus_pct, step_model_gap_pts, closed_slope, closed_slope_scale and its value at 7.5 and 8, jitter_5g_closed_ps, jitter_4g69_closed_ps, band, search_band, pw_code, side_errors, held_fit, bench_cpu_s, bench_wall_s |
| model      | its own measurement of every block that the loop model needs at the corner (staircase tuning curves, the sweep of the injection bench with the divider at ratio 7.5 for the code choice and at 6.5 and 8, the pump and PFD benches, the noise estimates), then the fitted model at the four ratios, the cold start of the RTL around it and the jitter, and the injection-phase-error monitor: the sampler's aperture and the bang-bang current from their block benches, held runs at the sampler's advance at 6.5, 7.5 and 8, and the model's pull-in and dither under the bang-bang pump (section 4.10) | locked_6p5, locked_7, locked_7p5, locked_8, cold_start_us, jitter_5g_ps, jitter_4g69_ps, jitter by source, half_integral_gain_db, pw_code, band at each ratio, search_band, tracking_bandwidth_mhz, t_align and peak at each ratio, null_shift_8, pfd_reset_ps, pfd_error_pulsed_ps, pfd_error_driven_ps, side_errors, pw_code_advance, sampler_aperture_ps, bb_current_ua, monitor_pull_in, monitor_dither, slope_advance, spur_advance and each of them by ratio, bench_cpu_s, bench_wall_s |
| sampler    | the sampler on the ring tap's own slew through 300 Ohm at pw codes 0 to 7 behind the real refbuf, refdiv2 and injgen, ten seeded samplers beside a nominal one, and the injection deck with the switches held off for the kickback (section 4.10) | offset_sigma_ps, offset_worst_ps, aperture_ps, aperture_error_ps, kickback_cycles, power_uw, bench_cpu_s |
| bias_mismatch (standalone, `python3 -m gumlock.bench bias_mismatch`; signoff runs no bench that no row uses, and its vtail row comes with the repeated units) | the bias cell and the replica at DC with the tail bypass open and the four ring tail gates on vtail, seed 0 and seeds 1 to 10 of 15 mV threshold sigma a transistor, one operating point a seed | vtail_nominal_mv, vtail_sigma_mv, vtail_worst_mv, ring_current_sigma_pct, bench_cpu_s |
| logic      | the cocotb bench of the RTL around the model (fourteen cases) and the Icarus reset test, no corners | failures, monitor_flag_us, false_flags, search_fail_reported, reset_unknown_outputs |
| flow       | `flow/run.sh`, the kit's stock OpenROAD flow on `rtl/` through routing and the final stage in its own run folder, one thread, then OpenSTA on the routed netlist and its extracted parasitics once at the slow and once at the fast Liberty set, each with a 5 % derate, and the power at the typical set (section 4.8), no corners | period_ns, setup_slack_ns, hold_slack_ns, route_violations, logic_power_mw, cell_count, bench_cpu_s, bench_wall_s |

### 4.1 Loop bench

The loop bench runs the whole transistor loop in one run at tt, ss and ff. It first measures the blocks in its own folder, as the model bench does (`gumlock.bench.model.characterise`, section 4.2), at ratios 7.5 and 8: the staircases, the pump, PFD reset and PFD-driven pump benches, the sweeps of the code rule, the fits and the cold start of the RTL around the model. No bench reads or writes outside its own folder (design review DR-31). The band is the one that the RTL's search kept in the cold start, which must also be the nearest to 4.6875 GHz at vmid in the staircase, and the pw code the one that the code rule kept at 7.5 and 8. The bench fails when the band differs from either, or when the code rule refuses the code at 7.5. The code rule starts from code 7 at tt and from code 3 at ss and ff and steps down only, so the codes above 3 are not run at ss and ff in CI (`signoff/pending`, code_above). The sweeps count side errors (DR-01). The fit of 8 serves the jitter at 5.0 GHz at the closed loop's slope.

Every whole-top run starts from an operating point solved with vctrl held at its preset by a source in place of the loop filter, so every node that follows vctrl starts where it will stay (DR-16). vtail is solved there with its filter in place (section 2.5). The PFD and the divider are left out of that point and start from zero. The point is solved first with a nodeset on every ring node, at every corner, then with the kick's ring nodes only, then without a nodeset (design notes, note 4.11), and last from the last point of the bench that converged (note 4.15). At most two open-loop free runs of the whole top set vctrl: the first at the sweep's own free-running point moved by the band's gain to 4.6875 GHz plus the share of the static correction that the lock will hold, the second moved again by the first one's error unless that lay within 0.02 %. The second is kept when it lies within 0.1 % of its aim, inside the half lock range that the lock test's span allows at every corner (0.17 % at ff to 0.33 % at tt on the sweep's peak in the CI run of commit 9e56e96), and a free run's frequency is used only when the windows from 5 to 7 ns and from 7 to 9 ns agree within 0.02 % (7 to 9 and 9 to 11 ns at ss, where the ring still slows until about 7 ns). The last free run also gives the ring's edges and the dividers' reset latency, from which the reference delay, the reset release and the enables are chosen, so that the first pulse arrives a quarter of a ring period from the settled null and fdiv lands on a ref2 edge once the ring has moved there. The closed run then covers 31 reference periods of settling, about 1.15 times the slowest settling measured (43.2 ns, 27 periods, at ss in the CI run of commit 5848665), and the 20-period lock window, then the two reference steps, and fails if its first fdiv or ref2 edge is more than 10 ps from the plan. The free runs and the closed run take a 4 ps largest step at tt and ss and 3 ps at ff, where the bench drivers' nodes stop the 4 ps runs, and a run that stops on a timestep too small runs again at 3 ps and then 2 ps.

`locked` is 1 when every check below holds in the 20-period window.

| Check                | Holds when                                                                                          |
|----------------------|-----------------------------------------------------------------------------------------------------|
| ring periods         | the ring holds exactly 15 periods in every ref2 period                                              |
| phase                | the ring's phase at the pulses moves by less than 1 % of a period                                  |
| vctrl                | vctrl stays within the span that keeps the ring inside half its lock range                          |
| integrator           | the slope of the filter's zero node (C1), fitted through its means over each ref2 period, times three R1 x C1 keeps vctrl within that span |
| PFD error            | the mean of fdiv less ref2 lies within the model's equilibrium error (the pump's offset) by at most the tolerance: the error whose closing moves the ring's static phase far enough to shift the correction, at the slope of the fit that the model takes, by half the lock range |

The bench prints the integrator's drift (integrator_drift_mv_per_us), its reach over three R1 x C1 against the span (integrator_reach_mv, vctrl_span_mv), and the PFD error against the model's equilibrium and the tolerance (pfd_error_ps, pfd_equilibrium_ps, pfd_tolerance_ps). t_align_ps is the circular mean of the fit's null less the ring's phase at the pulses in the window; in CI the fit is the sweep's (held_fit 0), whose null it is read against.

The same lock window gives clk_out's spurs and duty cycle, and the injection-path mismatch run over ten seeds follows the closed run, on its band, code and g'(0), from the phase at which it locked. It ran beside the closed run until the closed run was seen to take a quarter more CPU with it there. Section 2.6 gives both methods and the formula that adds the worst seed. The PFD error's mean over each two ref2 periods of the lock window is printed as its trend.

After the lock window the reference phase steps by +2 ps and, 13 reference periods later, back by 2 ps, and the run ends 13 periods after that. The reference source is then a PWL copy of the pulse source with every edge after a step moved by it. A step moves the arrival phase of the next pulse by 2 ps times f_o, 0.0094 of a cycle, and step_recovery_plus_pct and step_recovery_minus_pct give the share of it that the arrival phase has taken back at the thirteenth pulse after the step, against the mean of each side's last pulses before it. A slope g a pulse takes back 1 - (1 - g)^12, so 85 % stands for 0.15 a pulse. The shares are printed only when the loop is locked and the first pulse after each step moved by half to one and a half times the step, since a slipping ring can read any share. The model runs through the same steps from the transistor loop's start, the reference's delay entering its phase error before the same pulses, and model_step_recovery_plus_pct, model_step_recovery_minus_pct and their larger gap (step_model_gap_pts) are printed beside them (design review DR-27, design notes, note 1.12). From a locked loop whose steps gave shares, the lower step's share gives the slope 1 - (1 - share)^(1/12) a pulse (closed_slope). Its ratio to the model's slope at its equilibrium on the bench's own fit, 1 - sqrt((1 - g_even)(1 - g_odd)), at most 1, is closed_slope_scale. The bench then runs the noise estimates of section 4.6 at 4.6875 and 5.0 GHz on its own fits of 7.5 and 8 and prints the model's jitter with the slope at both instants multiplied by that scale (jitter_5g_closed_ps, jitter_4g69_closed_ps, design notes, note 7.8).

### 4.2 Model bench

The model bench fits the sampled loop model (`gumlock.model`, doc/model.rst) at the corner from transistor benches and runs it. Each part is listed below in the order it runs.

| Part                | Runs                                                                                              |
|---------------------|---------------------------------------------------------------------------------------------------|
| tuning curves       | staircase runs of the ring band bench's fixture, which step the band bits every 2 ns at one vctrl: all sixteen bands at vmid, and the bands nearest each ratio at vmid -+ 40 mV, so each of those has a three-point curve |
| band by ratio       | the band whose frequency at vmid lies nearest the ratio's, as the logic's search keeps it          |
| pw code and corrections | one injection run a ratio at 7.5 (alternate sides), 6.5 (alternate) and 8 (same side), the sweep: the ring held 2.3 % fast with the divider on, seven pulses, whose correction is fitted to two harmonics against the arrival phase. The code rule keeps the largest code whose whole correction at the alignment, the pump's offset counted, gives a static f_ref spur estimate of -40 dBc or lower (0.063 rad) at every ratio, starting from code 7 at tt and from code 3 at ss and ff and stepping down only (design notes, note 6.11); ratio 7 lies between 6.5 and 7.5 and takes their coefficients, null, pulse centre and path delays linear in the ring period. The held runs of design review DR-23 (three runs a ratio at vctrl held at detunings of -0.008, +0.008 and +0.016 of a cycle a pulse, each started a quarter period beyond the null, 20 pulses a run, fitted by `gumlock.bench.lockfit`) cost about 300 s of CPU a ratio, which the bench's 6 minutes a corner cannot hold, so CI takes the sweep's fit, and `make held` runs the bench on the held fits (section 4.2.1, design notes, note 4.18) |
| t_align             | from the sweep: reference to ref2, ring edge to divider clock to fdiv, reference to pulse centre, and the sweep's null (design notes, note 7.3) |
| pump                | the pump bench (`benches/blocks/chargepump.sp`): up and down currents, leakage and offset charge at 0.35 V, which give the static PFD error that the fits take; the PFD-driven pump bench (`benches/blocks/pfd_pump.sp`): the charge of a ref2 period with ref2 and fdiv aligned, printed as pfd_error_driven_ps (design notes, notes 5.8 and 10.8) |
| noise               | `gumlock.bench.noise.estimate` at the equilibrium of ratios 7.5 and 8 (section 4.6)               |
| lock at each ratio  | a phase step of a quarter period and frequency steps of -+0.3 % of f_o from the equilibrium, 2000 instants each; a ratio locks when every run ends locked by the transistor loop's test over 20 instants, and fails above T_o/8 of t_align (DR-14) |
| cold start          | cocotb runs the RTL around the model fitted at ratio 7.5 with all sixteen bands, from reset to the lock flag, each step printed against the architecture's budget; the band its search kept (search_band) must be the band taken at 7.5 |
| jitter              | the model's closed-form spectrum by source, integrated from 10 kHz to 100 MHz at 5.0 and 4.6875 GHz; the totals include the assumed reference source, which is also printed apart |

#### 4.2.1 Held fits (make held)

`make held` runs the model bench on the held runs' fits (`--held`) at tt, ss and ff, each corner in its own folder under `runs/held`, and prints each corner's exit status. A ratio whose held runs do not settle, or whose held fit gives the model no stable lock, takes the sweep's fit, as the bench says in its log. The figures below come from standalone runs on the working tree before commit cbfc60c, whose model bench ran as that of commit 3c9a2ee but for the PFD-driven pump bench's step (a figure no row of this table takes), with three ngspice runs side by side (schematic blocks and the model fitted from them). Every model row was met at every corner.

| Figure                                   | tt                  | ss                  | ff                  |
|------------------------------------------|---------------------|---------------------|---------------------|
| held fit stands at 6.5, 7.5, 8           | yes, no (not settled), yes | no, no, no (settled correction against detuning) | yes, no, no (no stable model lock) |
| g'(0) at 6.5, 7, 7.5, 8                  | 0.172, 0.108, 0.127, 0.214 | 0.106, 0.103, 0.102, 0.127 | 0.121, 0.126, 0.142, 0.140 |
| null at 6.5, 7.5, 8 (cycles)             | 0.496, 0.459, 0.465 | 0.499, 0.489, 0.487 | 0.565, 0.514, 0.438 |
| t_align at 6.5, 7.5, 8 (ps)              | -3.2, -10.8, -9.4 | -3.4, -5.2, -5.4 | +16.1, +3.1, -11.9 |
| locked_6p5, locked_7, locked_7p5, locked_8 | 1, 1, 1, 1 | 1, 1, 1, 1 | 1, 1, 1, 1 |
| jitter_5g_ps, jitter_4g69_ps             | 1.14, 1.10 | 1.02, 1.11 | 1.05, 1.23 |
| half_integral_gain_db                    | 3.48 | 3.30 | 3.01 |
| bench_cpu_s                              | 895 | 874 | 1101 |

### 4.3 Logic and its benches

The logic (`rtl/`, doc/logic.rst) clocks from ref2. fdiv clocks only a Gray counter, sampled on the falling edge of ref2, and the watchdog. `make test` lints it with Verilator (`--lint-only -Wall`), reads it into Yosys with `read_slang` and synthesises it, and runs the Icarus reset test, which counts unknown output bits after reset from power-up, after a seeded run, and with the clocks stopped. The logic bench (`make logic`, doc/logic_bench.rst) runs fourteen self-checking cocotb cases around the model, with its fit typed in as the tt corner's rounded schematic figures (`tests/cases/logic_fit_tt.json`).

The registers are 8 bits wide, written on a rising ref2 edge with reg_write high and read combinationally on reg_rdata.

| Address | Name    | Bits  | Reset | Function |
|---------|---------|-------|-------|----------|
| 0       | control | [1:0] | 2     | Ratio code M - 13 (2 is ratio 7.5) |
|         |         | [3:2] | 0     | Steering: 0 auto, 1 alternate, 2 same; 3 is stored and read as auto |
|         |         | [4]   | 0     | hold_band: relock on the same band |
|         |         | [5]   | 0     | Band override enable |
|         |         | [6]   | 0     | Write 1 to restart from the bias step; reads 0 |
|         |         | [7]   | 0     | Monitor mode: 0 hands the loop to the bang-bang pump at injection enable, 1 keeps the charge pump (PFD only) |
| 1       | pw      | [2:0] | 2     | Pulse width code |
| 2       | band    | [3:0] | 0     | Band override value |
| 3       | status  | [0] lock, [1] ref_lost, [2] search_fail, [3] monitor_flag (sticky, write 1 to clear), [7:4] sequencer state | 0 | Read only except bit 3 |
| 4       | result  | [3:0] | 0     | Band chosen by the search |
|         |         | [4]   | 0     | monitor_stuck: the injection-phase-error monitor stayed one-sided for four windows (read only) |
| 5       | monitor | [7:0] | 0     | Signed count error over the last four sub-windows, saturated; 0 outside lock |
| 6       | side a  | [7:0] | 0     | Early decisions of side a in the last complete window of 256 pulses, saturated to 255 (read only) |
| 7       | side b  | [7:0] | 0     | The same for side b (read only) |

Auto steering is alternate at M = 13 and 15 and same at M = 14 and 16.

At tt the code rule starts from code 7, the top code, so CI shows that the code kept there is the largest that meets the static spur rule. At ss and ff it starts from code 3 and does not run the codes above, which would cost three held-run sets a code, so CI shows there only that the code meets the rule (listed in `signoff/pending`, code_above, design notes, note 6.11).

### 4.4 Simulation cost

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

Every deck now writes each group of parallel units of a block of the project's own as one device with the fins summed (design notes, note 4.17). `python3 -m gumlock.bench.deck_cost RUN DECK...` runs decks of a bench's run folder again as they were written and with every own block taken from the run's cells, its units apart, one ngspice at a time, and prints the CPU (user plus system) of each over its simulated time. The table gives it for the decks of the loop and model benches at tt (standalone runs on the working tree before commit cbfc60c, with up to ten other ngspice runs on the machine, so the figures carry some tens of percent of load; the held run's pair ran on an otherwise idle machine, from a held run's deck of a loop bench run before the merge, merged by a script of the same rule that gave the same 464 devices; schematic). The pump bench's deck holds four transients and is not in the table.

| Deck                                                  | Simulated | Units apart | Merged   | Cut  |
|-------------------------------------------------------|-----------|-------------|----------|------|
| staircase, 16 bands at vmid                           | 25.5 ns   | 2.05 s/ns   | 1.34 s/ns | 35 % |
| sweep, injection deck with the divider, 3 ps step     | 14.2 ns   | 4.71 s/ns   | 3.28 s/ns | 30 % |
| held run, injection deck, 4 ps step (make held)       | 35.4 ns   | 2.67 s/ns   | 1.68 s/ns | 37 % |
| free run of the injection deck                        | 6.6 ns    | 2.04 s/ns   | 1.46 s/ns | 28 % |
| free run of the whole top                             | 9.2 ns    | 3.57 s/ns   | 2.71 s/ns | 24 % |
| closed run of the whole top, its first 20 ns          | 20.0 ns   | 3.40 s/ns   | 2.86 s/ns | 16 % |
| mismatch seed's injection run with the divider        | 11.4 ns   | 3.01 s/ns   | 2.10 s/ns | 30 % |
| mismatch seed's free ring                             | 3.0 ns    | 1.19 s/ns   | 0.72 s/ns | 39 % |
| noise estimate: ring with kicks, vctrl held           | 9.4 ns    | 1.61 s/ns   | 1.01 s/ns | 37 % |
| noise estimate: ring with vtail stepped               | 3.2 ns    | 1.47 s/ns   | 0.93 s/ns | 37 % |

### 4.5 Serializer clock load

clk_out drives the input stage of each of the serializer's four clock pins (two inverters sized as the kit cell's clock buffer, the gates it drives and 0.254 fF at the pin) and 4 fF of wire. The pins bench (`make pins`) drives one pin with 20 ps edges and integrates its current over a rising and a falling edge. Its rising-edge capacitance is 0.490 fF at tt, 0.465 fF at ss and 0.530 fF at ff, against 0.490, 0.460 and 0.537 fF in the kit's Liberty for DFFHQNx2_ASAP7_75t_L at its TT, SS and FF corners. The kit's extracted cell on the same bench gives 0.563, 0.537 and 0.603 fF (standalone runs, schematic).

### 4.6 Noise estimates

ngspice has no periodic noise analysis and its devices are silent in transient, so every noise source of the model is an estimate from schematic benches (`gumlock.bench.noise`, `make noise`), and every jitter figure here is a model estimate. The methods are these.

| Source                        | Bench and method |
|-------------------------------|------------------|
| ring devices (ring_white, ring_flicker) | One transient of the ring band bench's fixture with vctrl held and 24 kicks of 1 fC into one ring node, spaced a golden fraction of a period apart, gives the impulse sensitivity function (phase step per kick, fitted to four harmonics: Gamma_rms, Gamma_dc). One cell is then held by sources at 16 phases of the same run, and .noise (default solver, no KLU) gives each device's noise into the held outputs. The cycle means give the 1/f^2 and 1/f^3 parts of the free-running ring's phase noise (Hajimiri-Lee), times four cells. |
| replica and bias (bias_white, bias_flicker) | .noise of vtail behind its filter, bounded from above by the least white plus 1/f that lies on or above the spectrum from 10 kHz to 100 MHz (design notes, note 8.8), times (df/dvtail)^2 from a ring run with vtail held and stepped by 10 mV |
| pump and R1 (pump_white, pump_flicker) | .noise of the pump's output current with the up source on and vctrl held; R1's 4kTR in the model |
| refbuf and injgen (injection_jitter), outbuf (outbuf_jitter) | Each switching node is frozen at its mid-level crossing; its noise current, charged on its capacitance over the ramp before the crossing, divided by the charging current, gives its timing error, added in power over the stages |
| reference | The architecture's assumed source: -130 dBc/Hz at 10 kHz falling at 20 dB a decade to a floor of -150 dBc/Hz at 625 MHz, stated apart from the IP's own jitter |

The kit's model cards have an empty noise section, so BSIM-CMG's defaults apply (showmod: noia 6.25e39, noib 3.125e24, noic 8.75e7, ef 1, em 4.1e7, ntnoi 1, tnoimod 0). On one nmos_lvt (l 40 nm, 10 fins, 71 uA, 5 kOhm load) they give a thermal floor of 13.6 nV/sqrt(Hz) at the drain and a flicker part of slope -1.00 with its corner at 0.95 MHz at tt (0.70 MHz against the floor with the load), and slopes of -1.00 with corners of 1.07 and 0.70 MHz at ss and ff (`python3 -m gumlock.bench.noise --defaults`, standalone runs). Both kinds of device noise are therefore present, at levels the kit does not state.

The estimate takes about 110 s of CPU a corner for both frequencies. Doubling the kick charge at tt moved Gamma_rms by 0.9 %, and a copy of the run without kicks read 4.5 % of the kicks' signal as false phase steps (standalone runs).

### 4.7 CI time

`.ci/run` prints the CPU (user plus system) of every process it ran and its wall time. Its run on a clean clone of commit 778c910 with an empty HOME, on this 8-core machine with the sampler and the bang-bang pump in every ring and whole-top deck, used 186.1 minutes of CPU (184 min 19 s user, 1 min 45 s system) and 45.6 minutes of wall time, over CI's 150 minutes (`signoff/pending`, ci_cpu). A standalone ring band mismatch run ran beside it for its last ten minutes. A second run, on a clean clone of commit 9c96ba1 with the shared lock folder beside it and nothing else on the machine, ended SIGNOFF OPEN with 25 of 35 rows passed, the lock compared and four of four faults caught, and used 196.3 minutes of CPU (194 min 29 s user, 1 min 50 s system) and 47.2 minutes of wall time, with the ring band mismatch bench through its ten seeds. The benches printed the following CPU in that run, in seconds, each bench with its own measurement of the blocks. The ring band benches' figures are the time from the first to the last file written in their run folders, which ran one ngspice at a time.

| Bench              | tt    | ss    | ff    | Sum (min) | CI run of commit 3c9a2ee (s) |
|--------------------|-------|-------|-------|-----------|------------------------------|
| loop               | 1870  | 1710  | 2166  | 95.8      | 1047 / 1001 / 1135 |
| loop, closed run   | 580   | 544   | 751   | 31.3      | 364 / 338 / 451 |
| model              | 914   | 736   | 1009  | 44.3      | 232 / 231 / 237 |
| sampler            | 125   | 133   | 170   | 7.1       | - |
| ring_band, -40 °C  | 54    | 59    | 48    | 2.7       | 35 / 38 / 29 |
| ring_band, 125 °C  | 54    | 53    | 53    | 2.7       | 33 / 34 / 33 |
| ring_band_mismatch | stopped at seed 1 after 119; 564 in the standalone run on the tree of commit 11b42a4 | - | - | 9.4 | 327 |
| flow               | 640   | -     | -     | 10.7      | 448 (CI run of commit af66073) |
| faults: sampler_clock_late | 116 | 116 | 110 | 5.7  | - |
| faults: flow_route_cut_short | 445 | - | - | 7.4      | - |

The loop bench grew by 823 s at tt. Its closed run takes 216 s more with the sampler and the bang-bang pump in the deck, the held runs at the sampler's advance at 7.5 and 8 with their free runs about 230 s, the sampler's block bench for its aperture 38 s, the mismatch seeds about 190 s more with the sampler on cell 1, and the code rule at tt now steps down from code 7 to 6, which adds the sweeps of code 6 (125 s). At ff each held run at the advance stops on a timestep too small at 4 ps and runs again at 3 ps, and both ratios run again at twice the detuning, since their pulses stop short of the aperture. The model bench adds held runs at the advance at 6.5, 7.5 and 8, the bang-bang pump's block bench for its current (70 to 88 s) and the sampler's block bench. On a 2-core machine 186 minutes of CPU needs about 95 minutes of wall time, inside CI's 120. The earlier table and its changes are those of the CI run of commit 3c9a2ee, which used 74.9 minutes of CPU, and the CI run of commit af66073 with the flow bench and three faults used 89.7.

### 4.8 Logic flow

`flow/run.sh` runs the kit's stock OpenROAD flow (`$FLOW_HOME`, platform asap7) on `rtl/` with the settings of `flow/config.mk`: synthesis through slang at the slow corner, repair at the slow and fast corners with a 20 ps hold margin, and the repair after the clock tree in `flow/post_cts.tcl`, which reads `flow/constraint.sdc` again with the tree built. The SDC sets ref2 and fdiv at 3.2 ns, asynchronous, with each crossing's data path bounded to half a period and a written reason for every exception. The flow bench (`python3 -m gumlock.flow`) then times the routed netlist with its extracted parasitics in one OpenSTA session at the slow and one at the fast Liberty set, each with a 5 % derate early and late. In the CI run of commit af66073 it read the figures of the results table, with 448 s of CPU on one thread. The worst setup path is the fdiv to ref2 bound of the lock output. `doc/layout_logic.png` shows the routed logic of that run (`make layout-plot FLOW_RUN=` its folder).

### 4.9 Faults

Four planted slips, each a patch under `tests/faults/` applied by signoff's faults check to a copy, were caught in the CI run of commit 778c910 (447 s of wall time for the faults check).

| Fault                  | Slip                                                    | Caught by                            |
|------------------------|---------------------------------------------------------|--------------------------------------|
| bandcap_msb_on_b2      | the band capacitor's largest switch on band bit 2       | band_cover, -20.7 % at tt 125 °C     |
| sampler_clock_late     | two inverters in the sampler's clock path, 7 to 12 ps later | sampler_aperture, 8.46 / 12.64 / 6.05 ps at tt / ss / ff against 2 |
| search_farther_band    | the band search's last comparison the wrong way round   | logic_bench, 1 failed case           |
| flow_route_cut_short   | detailed routing stopped after its second pass          | route_clean, 31 violations           |

No circuit slip tried moves a row of the model. Four were planted and the model bench run at tt on each (`tests/faults/tried/`, design notes, note 12.2): the injection inputs swapped and the divider clock from cell 4 stop the bench (an unstable equilibrium, and a code rule whose spur estimate refuses the misaligned phase), while a tenth of the pump current and pulses alternating at ratio 8 leave every ratio locked with jitter_5g at 1.13 and 0.83 ps. The model fault stays open (`signoff/pending`, fault_circuit_model).

### 4.10 Injection-phase-error monitor

In lock the tracking loop is closed on where the pulse lands. The sampler on ring cell 1 decides at every pulse whether the pulled output is early or late against the designed advance, and the bang-bang pump turns that decision into a current step on the loop filter's zero node (vzero), so the free-running frequency moves until the pulses land on the sampler's threshold. When injection is enabled in the monitor's mode (control bit 7 low), the logic turns the charge pump off (cp_en) and bb_en on, and on loss of lock the PFD takes over again. The loop bench's transistor loop still runs in the PFD mode with bb_en low, and the closed run in the monitor's mode is not built (`signoff/pending`, monitor_closed_loop).

The sampler (`blocks/sampler.sp`) repeats the outbuf's input units one for one as its preamp, so all eight cell outputs carry the same load, and a double-tail comparator with a stretched evaluation and a NOR latch follows. inj_clk, injgen's replica of the switch-gate drive, clocks it, so its instant follows the switches at every pw code and corner (within 0.72 / 0.86 / 0.69 ps of the switch drive at tt / ss / ff over the codes, standalone sampler bench runs on the working tree of 2026-12-23, schematic). The design aperture is 0.86 ps after inj_clk's mid-swing. The sampler bench drives it with the ring tap's own slew (31.6 mV/ps about 0.262 V at tt) through 300 Ohm and gave the following in the CI run of commit 778c910 (schematic).

| Figure                                   | tt        | ss        | ff        |
|------------------------------------------|-----------|-----------|-----------|
| offset_sigma_ps, ten seeds               | 0.201     | 0.272     | 0.238     |
| offset_worst_ps                          | 0.444     | 0.616     | 0.412     |
| aperture_ps, mean over pw codes 0 to 7   | 0.478     | 1.733     | -0.246    |
| aperture_error_ps, from 0.86 ps          | 0.406     | 0.892     | 1.209     |
| kickback_cycles, injection off           | 0.000137  | 0.000156  | 0.000146  |
| power_uw                                 | 11.8      | 9.7       | 16.3      |

The bang-bang pump (`blocks/bbpump.sp`) takes the sampler's decision through two static resynchronising flops, on the falling and the next rising reference edge, and steers a self-biased current pair into vzero for one reference period. Each side's last decision is held for one ref2 period on early_a and early_b for the logic. With bb_en low both sides dump into their idle diodes. The current follows the measured oscillator gain (6.90 / 5.33 / 8.53 GHz/V, model bench), so that 50 ps is pulled in within 1.6 us at every corner at a slope of 0.2 (1.0 / 1.4 / 0.7 us). The block bench holds vzero at 0.15 V, vdd/2 and vdd - 0.15 V (`python3 -m gumlock.block bbpump`, standalone runs on the working tree of 2026-12-23, schematic).

| Figure                                                | tt                | ss                | ff                |
|-------------------------------------------------------|-------------------|-------------------|-------------------|
| up / down current at vdd/2                            | 266.4 / 268.2 nA  | 299.3 / 301.2 nA  | 262.6 / 265.6 nA  |
| mismatch, 0.15 V to vdd - 0.15 V                      | +2.0 to -3.5 %    | +3.2 to -5.0 %    | +1.9 to -4.8 %    |
| charge per decision at vdd/2                          | 0.43 fC           | 0.48 fC           | 0.42 fC           |
| charge lost after a switch, vdd/2 / range ends        | 0.05 / 0.13 fC    | 0.05 / 0.12 fC    | 0.05 / 0.14 fC    |
| leakage into vzero with bb_en low                     | 0.08 nA or less   | 0.09 nA or less   | 0.08 nA or less   |
| reference edge to pump switch                         | 34 ps             | 46 ps             | 26 ps             |
| power                                                 | 2.1 uW            | 2.1 uW            | 2.5 uW            |

The model bench measures the pulses' geometry in its sweeps, takes the sampler's threshold where a pulse's advance (the pulled output's natural fall less inj_clk's rise) equals the sampler's aperture, and makes held runs whose pulses walk through that threshold, which give the correction and its slope there with no harmonic fit across the flat part (doc/model.rst, sections 12 to 15). The model then runs from the PFD's equilibrium with the sampler, the bang-bang pump into the zero node and the hand-over. The code rule at the advance keeps the largest code whose static correction there gives -40 dBc or lower. In the CI run of commit 778c910 it kept code 7 at tt (the PFD mode keeps 6) and 3 at ss and ff. Ratio 7 lies between 6.5 and 7.5. The figures are below (model on schematic held runs).

| Figure, ratio 6.5 / 7 / 7.5 / 8          | tt                          | ss                          | ff                          |
|------------------------------------------|-----------------------------|-----------------------------|-----------------------------|
| pull-in from the PFD's equilibrium (us)  | 0.40 / 0.45 / 0.48 / 0.48   | 0.72 / 0.73 / 0.61 / 0.69   | 0.62 / 0.50 / 0.39 / 0.44   |
| dither (ps peak to peak)                 | 2.66 / 2.40 / 2.23 / 1.99   | 1.75 / 1.62 / 1.98 / 1.83   | 3.40 / 2.89 / 2.80 / 3.57   |
| slope at the advance                     | 0.101 / 0.106 / 0.111 / 0.112 | 0.110 / 0.106 / 0.103 / 0.098 | 0.095 / 0.104 / 0.112 / 0.096 |
| static f_ref spur at the advance (dBc)   | -52.4 / -53.6 / -54.9 / -55.3 | -51.5 / -52.5 / -53.4 / -55.0 | -55.2 / -54.6 / -54.2 / -56.0 |
| sampler aperture, bang-bang current      | 0.085 ps, 0.267 uA          | 1.525 ps, 0.300 uA          | -0.465 ps, 0.264 uA         |

The pull-in and the spur meet their budgets, while the slope at the advance is about 0.1 against 0.2 and the dither 2 to 3.6 ps against 0.7 ps (`signoff/pending`, slope_advance and monitor_dither, design notes, notes 14.4 and 14.5). The sampler decides within 1.5 ps of the switches' turn-on, at the foot of the correction's rise. Held runs walked past the threshold reach a slope of 0.2 about 6 ps later at tt and 5.5 ps later at ff, at -43.8 and -43.9 dBc, and at no advance within -40 dBc at ss at code 3. The model's own lock test also fails at ff and at tt ratio 6.5, where the phase moves by 0.010 to 0.018 of a cycle over the window against 0.01.

The jitter rows take the lowest of the model's slope, the slope at the advance and the slope that the loop bench's reference steps show. In the CI run of commit 778c910 the steps set it at tt and ss (0.102 and 0.021 a pulse against 0.111 and 0.103 at the advance at 7.5).

One transistor run of the whole top across the hand-over was made at each corner (`make handover`, `doc/handover.csv`, standalone runs on the working tree of 2026-12-23 on commit 4009721 with uncommitted changes, so the table names no clean commit and waits for a run again, schematic). Each starts from the model's PFD equilibrium at ratio 7.5 with the loop bench's band and code, runs 8 pulses in PFD mode, then turns cp_en off and bb_en on and runs through the model's pull-in. The whole top cost 3.9 to 6.0 s of CPU a simulated ns, and each run about 2500 s.

| Figure                                              | tt              | ss              | ff              |
|-----------------------------------------------------|-----------------|-----------------|-----------------|
| zero node's slew, transistors / model (mV/us)       | -4.29 / -4.45   | -4.10 / -4.17   | -5.23 / -5.50   |
| phase rate over the first 100 ns, transistors / model (ps/us) | -33.0 / -38.7 | -49.2 / -30.8 | -25.5 / -79.6 |
| difference                                          | +14.6 %         | -59.5 %         | +68.0 %         |
| first decision across the threshold, transistors / model (ns) | 395 / 487 | 373 / 564 | 485 / 366 |
| early share a / b at the end, transistors / model   | 0.35, 0.30 / 0.45, 0.45 | 0.20, 0.15 / 0.25, 0.20 | 0.10, 0.15 / 0.65, 0.65 |

Every run reached the sampler's threshold. The zero node slews as the model's bang-bang current over C1 predicts within 6 %, but the phase's rate agrees within 20 % at tt only. The transistor phase meets the monitor 7.6 / 4.3 / 23.4 ps from the model's start and still moving, since the 8 pulses in PFD mode do not settle it, and at ff the threshold was crossed 9 ns before the run's end (`signoff/pending`, handover_rate, design notes, note 14.17).

## 5. Documents

`doc/tuning_tt.png` shows the tuning curves of the sixteen bands and their local gain, nine vctrl points a band, at both temperature ends of tt (staircase runs of 2 ns a band, `make tuning-data` at commit a176119, then `make plots`), `doc/lock_tt.png` the ring's phase at the pulses, vctrl and the ring periods counted in each ref2 period over the closed run at tt, and `doc/phase_noise_tt.png` the phase noise at 5.0 GHz by source at tt (both from the CI run of commit af66073, `python3 -m gumlock.plots lock|phase_noise FOLDER RUN` on that run's folders). `doc/layout_logic.png` shows the routed logic of the flow bench in the same CI run. `doc/model.rst` gives the loop model's equations, `doc/logic.rst` the logic's design and register map, and `doc/logic_bench.rst` the logic bench's cases. `doc/datasheet.md` is generated by `python3 -m gumlock.datasheet` (as `make datasheet`) from the run folder of the CI run of commit af66073, before the monitor's blocks and rows, and is not yet regenerated, and `doc/block_power.csv` by `make block-power` at commit d7c1c33. `doc/design_review.rst` holds the design review findings DR-01 to DR-35 (DR-23, DR-27, DR-28, DR-30 and DR-32 to DR-35 open) and the test that covers each. `doc/crossings.csv` (from `make crossings`), `doc/wire_double.csv` (from `make wire_double`) and `doc/handover.csv` (from `make handover`, section 4.10) are generated tables, each naming its generator and runs in its first line. `doc/design_notes.rst` keeps each design failure met so far with its cause and fix. `behavioural/README.rst` describes the behavioural loop deck, a design aid that makes no row's figure.
