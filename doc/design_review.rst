.. ----------------------------------------------------------------------------
.. design_review.rst    findings against the plan and their tests
.. ----------------------------------------------------------------------------

Design review
=============

1. Findings
-----------

The plan was reviewed before design work by reviewers who had no part in it,
working concrete cases at the worst corner. A second reading of the plan and
the specification added three cases (DR-13 to DR-15), and a review of the
landed netlists and benches four more (DR-16 to DR-19), and a review of the
loop at every corner seven more (DR-20 to DR-26), and a review of the
spurs, mismatch and wire loads five more (DR-27 to DR-31), and a review of
the injection's locked phase four more (DR-32 to DR-35). Each finding is listed
below with the test or run that covers it. A test named here that does not
exist yet is held open in ``signoff/pending`` under the name given.

.. list-table::
   :header-rows: 1
   :widths: 8 34 9 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-01
     - refdiv2 toggles on the edge that fires the pulse, so short codes land
       on the previous side, T_o/2 from the PFD's lock point.
     - critical
     - injgen latches ref2 on the falling reference edge and steers with
       that copy.
     - The loop bench's injection runs (real refbuf, refdiv2 and injgen)
       count side errors for every code they measure, and its closed run
       at 7.5 locks at tt, ss and ff in CI (``side_errors``, row lock).
   * - DR-02
     - A band plan of 3.3 to 6.6 GHz cannot cover 4.06 and 5.0 GHz at ff and
       ss.
     - critical
     - 16 bands from 2.20 GHz (band 15, vctrl 0.15 V) to 8.18 GHz (band 0,
       vctrl 0.55 V) at tt 125 °C; gain 3.7 to 4.7 GHz/V at tt, above
       the plan's 2.8 GHz/V (CI run, ring_band, schematic).
     - ``ring_band`` at both temperature ends of every corner (row
       band_cover), ``ring_band_mismatch`` over ten seeds at tt (row
       band_cover_mismatch), and the ring band bench at the four crossings
       (``make crossings``, ``doc/crossings.csv``).
   * - DR-03
     - Exact-count windows sampled on the aligned edge stall lock detection.
     - major
     - Falling-edge sampling, one count of tolerance, 64- and 256-cycle
       windows.
     - Logic bench case ``lock_aligned_edges`` (fdiv within 20 ps of ref2,
       seeded jitter of 20 ps either way) and row cold_start (model bench,
       cold start of the RTL around the model at tt, ss and ff).
   * - DR-04
     - The cold-start budget left out the bias, pull-in and pre-injection
       windows.
     - major
     - Budget summed step by step, 4.81 us.
     - Logic bench case ``cold_start_steps`` (step times printed) and row
       cold_start, whose model bench prints each step against its budget at
       tt, ss and ff.
   * - DR-05
     - A ring too slow for every band is never reported.
     - major
     - Bands b and b+1 counted again with end tests, and two failed
       closures on one band report failure.
     - Logic bench cases ``search_too_slow`` and ``search_too_fast`` (row
       search_fail).
   * - DR-06
     - The search can leave vctrl a whole band step from vmid.
     - major
     - Keep the nearer of b and b+1.
     - Logic bench case ``search_nearest_band``. The loop bench prints the
       band it uses, and the model bench the band that the search keeps at
       each ratio.
   * - DR-07
     - The monitor still holds the search error at lock and flags in lock.
     - major
     - Clear the sums when lock is declared or lost, arm after four in-lock
       sub-windows.
     - Logic bench cases ``monitor_quiet_100us`` and ``monitor_flag_0p1pct``
       (rows monitor_quiet and monitor_flag).
   * - DR-08
     - With ref2 as the only clock, a lost reference freezes the logic with
       lock high.
     - major
     - Watchdog clocked by fdiv, refdiv2 reset from the pin only.
     - Logic bench case ``reference_stops`` and the Icarus reset test (row
       reset_known). The same bench found the watchdog's first cut raising
       ref_lost in lock and during the search (design notes, note 7.1).
   * - DR-09
     - The loop bench with characterisation overruns its time-out.
     - major
     - vctrl preset to the equilibrium, only the needed benches, the whole
       bench timed before the fallback is chosen.
     - The loop bench searches the band and bisects the pw code instead of
       sweeping them, and prints ``loop_cpu_s``, ``bench_cpu_s`` and
       ``bench_wall_s`` at tt, ss and ff in CI; its minutes in
       ``signoff/gumlock.toml`` come from those runs (README, section 4).
   * - DR-10
     - Outbuf offset breaks the duty-cycle budget.
     - major
     - Input pair of nine or more repeated devices a side.
     - The loop bench prints duty_error_pct at every corner: clk_out's duty
       cycle in the lock window plus the worst of ten injection-path seeds
       on the output buffers. The stretch row is missed (design notes,
       note 10.5, ``signoff/pending``, duty_error).
   * - DR-11
     - The alignment budget left out the pulse centre and the charge pump
       offset.
     - minor
     - Pulse centred on a fixed delay for every code, charge pump offset
       counted in t_align.
     - ``make injection`` prints the pulse centre and the swept null of
       every code at ratio 7.5, run at tt, ss and ff (README, section 2.5);
       the loop bench prints ``t_align_ps``, and its mismatch run the
       spread of t_align with the pump's static PFD error.
   * - DR-12
     - The tracking loop erodes the half-integral gain to 1.5 to 2.4 dB.
     - minor
     - The figure is printed and the stretch row is not counted on.
     - Stretch row half_integral_gain, printed by the model bench at tt,
       ss and ff.
   * - DR-13
     - At an even ratio, same-side steering read as "inj_a when the latched
       copy is high" fires the side opposite to the one used at the ref2
       rising edge, so t_align is T_o/2 and ratios 7 and 8 cannot lock.
     - critical
     - Same-side mode fires inj_a, the side that alternate mode fires at
       the ref2 rising edge (latched copy low). The rule is written beside
       the steering logic in injgen.
     - The model bench's injection run at ratio 8 in same-side mode at tt,
       ss and ff, whose null it prints against ratio 7.5's
       (``null_shift_8``), and the model's lock at ratios 7 and 8 (rows
       lock_7, lock_8).
   * - DR-14
     - Nothing measures t_align, so the model's lock rows could pass at an
       alignment (ss, ratio 8) that has no equilibrium.
     - major
     - The loop bench measures t_align in lock on transistors; the model is
       to take t_align from transistor benches at every corner and ratio
       and to fail lock above T_o/8.
     - ``t_align_ps`` of the loop bench at tt, ss and ff in CI. The model
       bench takes t_align at each ratio from its injection runs (path
       delays and the null), and the model's lock verdict fails above
       T_o/8 (``gumlock.model.lock_verdict``, with a test).
   * - DR-15
     - A steady 0.5 % error makes windows read 1, 1, 1, 2, so lock is
       declared and lost in turn and the monitor, cleared each time, never
       arms.
     - major
     - The monitor's sticky flag is set when a count error drops lock, and
       relock does not clear it. The monitor is tested at 0.1 % and 0.5 %
       of both signs.
     - Logic bench cases ``monitor_0p5pct_fast`` and
       ``monitor_0p5pct_slow``.
   * - DR-16
     - Every whole-top run started from an operating point with vctrl
       floating, so vtail relaxed for several ns, the free runs read the
       ring slow, and the closed run's ring ran about 0.4 % fast, outside
       the injection's lock range.
     - critical
     - The operating point holds vctrl at its preset by a source in place
       of the loop filter; no rshunt in transient runs; a free run's
       frequency is used only when two successive windows agree within
       0.02 %.
     - The free run from both starts, recorded once in the design notes
       (note 1.5); the loop bench's free runs check their windows, and its
       closed run locks at tt, ss and ff in CI (rows lock_typical, lock).
   * - DR-17
     - t_align is not delay-matched: about 85 ps of unmatched delay in the
       fdiv path, nulled only at tt, drifts by tens of ps over the corners.
     - major
     - The ref2 path carries copies of the fdiv path's stages (outbuf,
       prescaler stage, count clock buffer, counter stage) and of the pulse
       centre's lag; leakage and pump mismatch are counted in t_align.
     - The alignment block bench at tt, ss, ff and the temperature ends
       (design notes, note 3.1); ``t_align_ps`` of the loop bench at tt, ss
       and ff in CI; the model bench's t_align at each ratio from its
       injection runs, printed at tt, ss and ff.
   * - DR-18
     - Single-device mirror units in weak inversion spread the pump current
       by about a third under 15 mV of mismatch a device.
     - major
     - Repeated mirror units at higher current density, pump current sigma
       below 10 %.
     - The pump bench over ten seeds (``python3 -m gumlock.mismatch
       chargepump``): about 7.5 % in mid-range, 14.7 % for the down current
       at vdd - 0.15 V, which stays open (design notes, note 5.5). The
       loop bench's injection-path mismatch run prints the pump current's
       spread and the spread of t_align at every corner, and adds the worst
       seed to the spur rows (README, section 2.6).
   * - DR-19
     - The kit cells' parasitic networks set the simulation cost, so the
       closed loop cannot run in CI.
     - major
     - Hand-written flip-flops and gates inside refdiv2, pfd, injgen and
       chargepump; kit cells only as the reference driver; the serializer's
       clock load as the input stage of its pins.
     - ``make cost`` before and after (README, section 4); ``loop_cpu_s``
       of the loop bench at tt, ss and ff in CI.
   * - DR-20
     - vtail is the replica's diode behind an 80 MHz filter, so the bias
       and replica noise reach every tail across the jitter band and set
       both jitter rows (3.0 to 6.0 ps from this source alone).
     - critical
     - The replica's vctrl share is removed, so vctrl tunes only through
       the cells' control devices. vtail sits behind 100 kOhm and 30 pF
       (53 kHz), the largest capacitor that the bias branch charges within
       the bias step, bypassed by a pMOS switch while the sequencer's new
       output tail_bypass is high (480 ref2 cycles).
     - The model bench prints vtail's noise at 1, 3 and 10 MHz and the
       jitter by source at tt, ss and ff in CI; the bias block bench prints
       vtail's settling at each corner (``make blocks``); the logic bench
       checks tail_bypass through the bias step and in lock.
   * - DR-21
     - The chosen codes give a per-pulse slope of 0.014 to 0.079, an
       injection corner of 1.4 to 8.2 MHz, on top of the tracking loop's.
     - critical
     - Four 2-fin injection switches a side, and the code rule of the
       static spur: the largest code whose whole correction at the
       alignment gives -40 dBc or less (0.063 rad).
     - The model bench prints g'(0), the injection corner and the static
       spur estimate at 6.5, 7, 7.5 and 8 at tt, ss and ff in CI. The
       correction is flat about its null (design notes, note 1.9), so
       g'(0) stays below 0.15 (``signoff/pending``, injection_slope). The
       spur rows, with the side difference of the mismatch run added, are
       met at every corner (README, section 2.6).
   * - DR-22
     - The filter and pump were sized for 3.3 to 4.7 GHz/V, while the gain
       at the operating point is 5.3 to 9.9 GHz/V, so the tracking
       bandwidth is 3.2 to 6.9 MHz.
     - major
     - The replica share is gone, and the filter is sized from the gain
       measured at the operating point (R1 3.2 kOhm, C1 60 pF, C2 4 pF).
     - The model bench's ``tracking_bandwidth_mhz`` and
       ``tracking_phase_margin_deg`` at tt, ss and ff in CI, and the pump
       and R1 jitter printed against its 0.3 ps budget line.
   * - DR-23
     - The correction is fitted from a sweep of 0.17 of a period a pulse,
       whose null and slope miss those of lock.
     - major
     - The correction is fitted from three runs at held detunings, each
       started a quarter period off the null (``gumlock.bench.held``,
       ``gumlock.bench.lockfit``). Those runs cost about 300 s of CPU a
       ratio, which the model bench's 6 minutes a corner cannot hold, so
       CI's benches take the sweep's fit, and ``make held`` runs the model
       bench on the held fits (design notes, note 4.18).
     - Open (``signoff/pending``, held_fit). The fit's tests on synthetic
       pulse trains (``tests/test_lockfit.py``); the model bench's null and
       g'(0) at each ratio on the held fits in ``make held``, recorded in
       the README; the loop bench's ``model_error_pct``.
   * - DR-24
     - The lock check ends before the tracking loop's integrator settles.
     - major
     - The closed run records the filter's zero node. ``locked`` also
       requires that the zero node's slope over the window, times three
       R1 x C1, keeps vctrl within the lock test's span, and that the PFD
       error lies within a stated tolerance of the model's equilibrium
       (the error whose closing moves the correction by half the lock range
       at g'(0)). t_align is read against the held runs' settled null, or
       the sweep's where the held runs do not settle (``signoff/pending``,
       held_fit).
     - ``tests/test_measure.py`` (a settled case, a drifting zero node of
       either sign, PFD errors far from the equilibrium, the error's sense,
       garbled inputs) and ``tests/test_bench_measure.py`` (the tolerance);
       the loop bench's ``locked``, ``integrator_drift_mv_per_us`` and
       ``pfd_error_ps`` against ``pfd_equilibrium_ps`` at every corner in CI.
   * - DR-25
     - A typed-in 80 ps stands for the PFD's reset pulse, and the filter's
       values are typed into the fit.
     - major
     - The PFD's reset width is measured at the corner
       (``benches/blocks/pfd_reset.sp``) and the filter's values are read
       from ``blocks/loopfilter.sp``; a missing figure fails the fit.
     - ``tests/test_fits.py``; the model bench's ``pfd_reset_ps`` at tt, ss
       and ff in CI.
   * - DR-26
     - The loop bench locks a band and code that the product's search and
       code rule would not choose, and repeats the characterisation.
     - major
     - Each bench measures the blocks in its own folder
       (``gumlock.bench.model.characterise``): the staircases, the pump and
       PFD reset benches, the sweeps of the code rule, the fits and the
       cold start around the RTL; the shared chain of the first fix is gone
       (DR-31). The loop bench fails unless its band is the one the RTL's
       search kept and the nearest at vmid, and unless the code rule
       accepts its code. It runs at most two free runs of the whole top
       before the closed run.
     - ``tests/test_bench_folders.py`` (each bench characterises in its own
       folder, the band check); both benches print ``band``,
       ``search_band`` and ``pw_code`` in CI; CI's CPU by bench and corner
       in the README.
   * - DR-27
     - The correction is flat about its null, and the delay-matched ref2
       path puts the locked phase there. At ss the review's closed transistor
       run (schematic) with a +2 ps step of the reference recovered 41 % of
       the step in 24 pulses, where the model's g'(0) of 0.098 gives 92 %,
       so the jitter rows rest on a slope that the closed loop does not
       have.
     - critical
     - The test is built: the loop bench ends its closed run with a +2 ps
       and a -2 ps step of the reference and prints the shares recovered in
       12 pulses on the transistors and in the model. The designed offset
       is not built. Three offsets of the delay copy are recorded (design
       notes, note 1.12), a fourth run set the preset on the early side of
       the correction, and a fifth added stronger injection switches to it
       at tt. None met 85 % at every corner. The loop bench takes the
       model's slope down to the lower step's and prints the jitter at 5.0
       and 4.6875 GHz there (design notes, note 7.8), while the model
       bench's jitter rows keep the fitted slope.
     - Open (``signoff/pending``, step_recovery_plus, step_recovery_minus,
       step_model_agreement, jitter_5g_closed, jitter_4g69_closed,
       jitter_closed_slope and injection_slope). The rows
       step_recovery_plus, step_recovery_minus, step_model_agreement,
       jitter_5g_closed and jitter_4g69_closed of the loop bench at every
       corner; ``tests/test_bench_measure.py`` and ``tests/test_model.py``
       (the slope of a share, the lower step in both orders, the model at
       a lower slope).
   * - DR-28
     - At ff the lock test's span, the PFD error's tolerance and the preset
       come from the held fit's peak of 1.06 rad, while the model refuses
       that fit and takes the sweep's 0.156 rad. On the sweep's peak the
       PFD error of -23.6 ps fails a tolerance of 12.7 ps (CI run of commit
       5848665, schematic).
     - major
     - The loop bench takes its preset, span, tolerance and slope from the
       fit that the model locks on, and prints the PFD error's mean over
       each two ref2 periods of the lock window. The model bench prints the
       static PFD error with the PFD driving the pump beside the pulsed
       estimate (design notes, note 5.8). On the model's fit the ff loop
       does not hold its phase, with the preset from the PFD-driven error,
       with the preset moved by +0.002 of a cycle a pulse, or after 91
       periods of settling (design notes, note 1.14). The span from the
       measured lock range and a closed run until the PFD error settles
       are not built.
     - Open (``signoff/pending``, lock and lock_peak). The loop bench's
       ``locked`` at ff under the tolerance of the model's fit, with the
       PFD error's trend over the last windows printed.
   * - DR-29
     - The spur rows' mismatch draws neither ring cells 2 to 4, the divider
       nor the PFD, and drives the pump with ideal pulses.
     - major
     - The seeds draw every device of the whole ring (the four cells, their
       band capacitors, the replica, the output buffers and dummies), the
       bias cell, the divider, refdiv2, injgen, the ref2 path's buffer copy,
       the PFD and the pump. The seed's injection run carries the divider,
       its pump run is the PFD-driven bench, and its first pulse lands at
       the phase where the closed loop locked, with the slope that the
       loop's steps show there (design notes, note 10.8).
     - ``tests/test_mismatch_path.py`` (every block drawn in each seed's
       decks, the PFD-driven error of a seed, a stopped run again at a finer
       step); the loop bench's ``mismatch_offset_ps``, ``spur_ref_dbc`` and
       ``spur_half_dbc`` at every corner in CI.
   * - DR-30
     - The ring's tail current hangs on single bias devices. In the
       review's DC deck at tt (schematic) a 15 mV shift of one device moved
       vtail by up to 14.3 mV, about 30 mV sigma in all.
     - major
     - The bias block bench hangs the four tail gates on vtail, and the
       bias mismatch bench prints vtail's ten-seed sigma against 10 mV at
       every corner (25.4 / 20.8 / 28.9 mV today). A cell of repeated units
       met it but added about 14 % to the whole top's CPU. Parallel units
       now run as one device in every deck (design notes, note 4.17), and
       the injection-path seeds draw the bias cell and the replica (DR-29).
       The cell of repeated units is not built in, since CI on a working
       tree with it found the closed runs at ss and ff out of lock (notes
       1.13 and 5.7).
     - Open (``signoff/pending``, tail_bias_match and vtail_start). The
       bias mismatch bench's ``vtail_sigma_mv`` at every corner.
   * - DR-31
     - The model and loop benches share a pickled chain under a file lock,
       where benches must share no results and write no cache.
     - major
     - Each bench runs, in its own folder, the block runs that its own
       figures need (``gumlock.bench.shared`` removed): the model bench at
       6.5, 7.5 and 8, the loop bench at 7.5 for its code and 8 for the
       jitter at 5.0 GHz. Parallel units run as one device (design notes,
       note 4.17), and the held runs left CI (note 4.18), so that both fit
       the CPU.
     - ``tests/test_bench_folders.py`` (no shared store, each bench's
       characterisation in its own folder, a run's files in its folder);
       ``tests/test_units.py`` (units merged against apart on the kit's
       models); CI's CPU table by bench and corner in the README.
   * - DR-32
     - No delay in the ref2 path can hold the locked phase on the
       correction's slope. The window with a slope of 0.15 or more is about
       ±4 ps, the offset needed differs by 17 ps across the corners, and a
       delay trim dithers the phase by its own step.
     - critical
     - The injection-phase-error monitor closes the tracking loop on where
       the pulse lands once injection is on. A sampler on ring cell 1
       decides at every pulse, a bang-bang pump of about 0.27 uA moves the
       filter's zero node, and the logic hands the loop from the PFD to the
       pump at injection enable and back on loss of lock.
     - The sampler bench's rows at tt, ss and ff and the planted sampler
       clock delay (``sampler_clock_late``) in CI; the model bench's
       ``monitor_pull_in``, ``monitor_dither``, ``slope_advance`` and
       ``spur_advance`` at every corner and ratio in CI; the logic bench's
       cases monitor_hand_over, monitor_relock, monitor_cannot_settle and
       monitor_side_counts. Open (``signoff/pending``): slope_advance and
       monitor_dither miss, and the closed transistor loop in the monitor's
       mode with its reference steps is not built (monitor_closed_loop).
   * - DR-33
     - A sampler clocked from the pulse's leading edge moves with the pw
       code and the corner, its offset changes sign from side to side, its
       kickback is a static correction at f_ref, and its decision can be
       metastable at the loop's equilibrium.
     - major
     - The sampler is clocked by inj_clk, injgen's replica of the
       switch-gate drive, behind a preamp of the outbuf's repeated input
       units, and every cell output carries the same input load. The
       logic counts each side's decisions apart, and two resynchronising
       flops in the bang-bang pump take each decision before it steers the
       pump or reaches the logic.
     - The sampler bench (``python3 -m gumlock.bench sampler``) at tt, ss
       and ff in CI: offset_sigma_ps over ten seeds, aperture_error_ps over
       pw codes 0 to 7, kickback_cycles on the injection deck with the
       switches held off; ``tests/test_sampler.py``. Open: the crossings of
       the sampler and bang-bang pump benches (crossings_monitor).
   * - DR-34
     - The jitter rows took the slope of the fitted correction at the
       model's own equilibrium, which the closed loop's reference steps do
       not show.
     - major
     - The jitter rows take the lowest of the model's slope, the slope at
       the sampler's advance from the loop bench's own held runs there,
       and the slope that the loop bench's reference steps show.
     - ``tests/test_loop_slope.py`` (both orders of the lower slope); the
       loop bench's ``jitter_5g_closed_ps`` and ``jitter_4g69_closed_ps``
       in CI. Open: the difference of the model's and the transistors'
       locked phases in ps (locked_phase_difference).
   * - DR-35
     - The lock check cannot fail at ff, and the closed run's lock and spur
       figures follow its preset.
     - major
     - In the monitor's mode the closed run starts from the model's
       equilibrium at the advance and is judged on exact counts, the phase
       drift, each side's share of early decisions and the zero node's
       drift.
     - Open (monitor_closed_loop, preset_independence): the closed
       transistor loop in the monitor's mode and the ff runs with the
       preset moved by ±0.002 of a cycle a pulse are not built.
