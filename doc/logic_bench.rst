.. ----------------------------------------------------------------------------
.. logic_bench.rst    cocotb bench of the logic around the loop model
.. ----------------------------------------------------------------------------

Logic bench
===========

The logic bench simulates the RTL (``rtl/``, top ``gumlock_logic``) in
Icarus Verilog under cocotb, with its loops closed around the event form of
the loop model (``gumlock.model.Loop``). The cases are self-checking, and
the command ``python3 -m gumlock.logic_bench`` runs them together with the
Icarus reset test and prints the logic rows' figures.

1. Coupling
-----------

One coroutine (``tb/model_driver.py``) steps the model once per injection
instant, every 1.6 ns. Before each step it reads the RTL's outputs and sets
the model's band, preset, cp_en, bb_en and inj_en from them. The fdiv edges
that the step returns are driven on the RTL's fdiv input, each high for
1.6 ns, and ref2 is driven at the model's own ref2 edge times with a 50 %
duty cycle, so the PFD error seen by the model and the edges seen by the RTL
are the same. Every driven edge trails the model's time by 100 ps, so that
an fdiv edge moved early by jitter still lies after the step that computed
it. pw, bias_en, tail_bypass and monitor_stuck have no counterpart in the
model.

The sampler's decisions are driven as the bang-bang pump's flops hand them
on. The decision of an even instant, the pulse at the reference edge where
ref2 rises, goes to ``early_a`` 200 ps after the following falling ref2 edge,
and the decision of an odd instant goes to ``early_b`` 200 ps after the
following rising edge. Both are thus settled at the next rising edge, which
samples the previous ref2 period's pair. The model keeps a side's last
decision while injection is off. The model's phase also counts the whole
ring cycles slipped during the search, about 4400 at a cold start, and the
model's sampler compares that count with its threshold, so it decides late
at every pulse. The driver's loop therefore hands the model's sampler the
phase within one ring cycle, as the transistor sampler sees it. A case may
also hold either decision input at a level against the model.

A fit with the sampler and the bang-bang pump (``sampler_theta`` and
``i_bb``) runs in the monitor's mode, the register's reset value, unless a
case asks for the PFD-only mode. A fit without them runs in the PFD-only
mode, which the driver writes after the release, and a case fails at once
when bb_en rises on such a fit.

The model runs at the fit's ratio. A case fails at once when the RTL's ratio
code disagrees with the fit, or when steer_alt disagrees with the fit's
steering while cp_en or inj_en is high. The register port rests at the
status address, so the sequencer state in status bits [7:4] is read at every
step, and writes and reads are made from one ref2 falling edge to the next.
A read takes reg_rdata at the second falling edge. The
cold-start case also samples the band search's step counter inside the RTL
(``u_band_search.step``), whose value 4 marks the recount of band b, and
the side-count case samples the monitor's window counter
(``u_inj_monitor.cycle``), whose return from 255 to 0 marks a window's end.

The bench has no corners. Its fit (``tests/cases/logic_fit_tt.json``) is
typed in: the loop's rounded schematic figures at tt from the model's test
fit, and sixteen band curves that put 4.6875 GHz in band 6 near 0.355 V.
Its sampler threshold lies 0.06 of a cycle (12.8 ps) ahead of the null,
where the typed-in correction is +0.0038 of a cycle a pulse at a slope of
0.059, on its early side. Its side offset is 0.5 ps and its bang-bang pump
0.25 uA.
A case that needs another ring scales every curve in the test. Each case
starts with eight ref2 cycles of reset and a fresh model at vmid. The jitter
of the first case comes from a seeded generator.

2. Cases
--------

The cases run in one cocotb run on one build, in the order of the table
below. Their limits are counted in ref2 cycles of 3.2 ns. A case that fails
stays in the bench and is counted in ``failures``.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Case
     - Run
     - Passes when
   * - ``lock_aligned_edges``
     - Cold start in the PFD-only mode with every driven fdiv edge moved by
       a uniform random offset of up to ±20 ps (DR-03). The PFD aligns fdiv
       with ref2, the case's hazard, while the monitor moves the edges
       about 18 ps apart with this fit.
     - Lock within 8 us, and the model's fdiv edges lie within 20 ps of
       ref2 over the 128 edges before lock.
   * - ``cold_start_steps``
     - Cold start at ratio 7.5. Each step's time is taken from the entry
       into its state and printed against the cold-start budget (DR-04),
       and so is the time for which tail_bypass was high.
     - Lock within 8 us of the release, and tail_bypass on its rule (DR-20).
   * - ``search_too_slow``
     - Every band's curve scaled by 0.58, so band 0 counts about 58 at
       vmid (DR-05).
     - search_fail rises within 1200 ref2 cycles, and over 1000 cycles more
       cp_en and inj_en never rise and preset never falls.
   * - ``search_too_fast``
     - Every curve scaled by 2.2, so band 15 counts about 70 at vmid (DR-05).
     - As ``search_too_slow``.
   * - ``search_nearest_band``
     - Two cold starts, with the curves as typed in (band b + 1 nearer the
       target) and scaled by 0.96 (band b nearer) (DR-06).
     - In each, the band at lock is the one whose frequency at vmid is
       nearest r f_ref, and vctrl at lock lies within half the smaller band
       step to a neighbour, as vctrl at the band's gain.
   * - ``monitor_quiet_100us``
     - Cold start, then 31 250 ref2 cycles (100 us) in lock. A flag is
       cleared as soon as it rises, so that each one counts (DR-07).
     - No monitor flag raised in lock, lock never drops, monitor_stuck
       never rises, and tail_bypass on its rule from the reset to the end
       of the run.
   * - ``monitor_flag_0p1pct``
     - Cold start and 4160 cycles in lock to arm the monitor, then a stuck
       loop, in which the model's two pumps and injection are held off and
       every band runs at (1 + 0.001) r f_ref. A second run moves it to
       (1 − 0.001) r f_ref (DR-07).
     - The sticky flag rises within 30 us of the move in both runs.
   * - ``monitor_0p5pct_fast``
     - As ``monitor_flag_0p1pct`` at +0.5 %, run on until lock returns and
       for 256 cycles after it (DR-15).
     - The flag rises within 30 us and is still set at the end.
   * - ``monitor_0p5pct_slow``
     - The same at −0.5 % (DR-15).
     - As ``monitor_0p5pct_fast``.
   * - ``reference_stops``
     - Cold start and 64 cycles in lock, then ref2 stops low. After twelve
       fdiv cycles it runs again for 64 cycles (DR-08).
     - bb_en is high before ref2 stops (DR-40). Twelve fdiv cycles after
       the last ref2 edge, ref_lost is high and lock, cp_en, bb_en and
       inj_en are low. ref_lost is low again 64 cycles after ref2 returns.
   * - ``monitor_hand_over``
     - Cold start in the monitor's mode and 512 cycles in lock, then the
       side counts and the result register read through the port. A second
       cold start runs in the PFD-only mode (DR-32).
     - At the first injection enable cp_en falls and bb_en rises on the
       same sample, after the PFD closed the loop. The model's phase reaches
       the sampler's threshold before lock, and its mean over the last 512
       cycles lies within 0.01 of a cycle of the threshold. bb_en stays
       high, cp_en low and lock high, both side counts lie strictly between
       0 and 255, and result bit 4 is low. In the PFD-only run bb_en never
       rises and cp_en stays high through injection and lock.
   * - ``monitor_relock``
     - Cold start and 256 cycles in lock in the monitor's mode, then every
       band's frequency moved by +2 % of r f_ref, more than the bang-bang
       pump follows within a window.
     - Lock drops within 2048 cycles, and bb_en falls on the same sample.
       cp_en rises after the loss, bb_en rises again after it, lock returns
       within 4000 cycles, and 256 cycles later bb_en is high and cp_en low.
   * - ``monitor_cannot_settle``
     - Two cold starts in the monitor's mode. In the first the model's side
       offset is 20 ps, so the two sides' thresholds lie 0.19 of a cycle
       apart on either side of the PFD's phase and the bang-bang pump's
       steps cancel (DR-33). In the second both decision inputs are held
       early against the model.
     - In each run monitor_stuck rises 1024 to 1032 cycles after bb_en,
       result bit 4 is set, lock never drops, and the side counts read 0
       and 255 in the first run and 255 and 255 in the second.
   * - ``monitor_side_counts``
     - Cold start in the monitor's mode, then four windows in lock, each
       followed by reads of both side counts. The window ends are taken from
       the RTL's window counter.
     - Every reading lies within 25 to 75 % of 256, and each equals the
       count of the model's decisions that the RTL sampled in the window
       it closed last, saturated at 255 (DR-40).

While ref2 is stopped the model's PFD still compares against its own ref2
edges, and the model's sampler still decides. This lasts only until the
RTL's cp_en, bb_en and inj_en fall, a few fdiv cycles later.

tail_bypass is on its rule when, at every step at which a sample of
bias_en, tail_bypass or the status register's state changed, it is high
exactly while bias_en is high and the state is bias. It is thus low under
reset, high through the whole bias step, and low from the first cycle of
the search on and in lock. Both outputs are registered on the same edge as
the state, so a sample taken between ref2 edges sees them agree. A step
that breaks the rule fails the case, and the miss gives the time of the
first such step from the release. The check stops the case when the run
holds no sample of one of the three or never leaves the bias step.

3. Figures
----------

The command prints the figures below as ``name = number`` lines, and every
other line with a leading ``#``: each case's verdict (pass or miss), its
times, and each check it missed.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Figure
     - Meaning
   * - failures
     - Cases that failed, out of fourteen.
   * - monitor_flag_us
     - Flag delay of ``monitor_flag_0p1pct``, the longer of its two runs.
   * - false_flags
     - Monitor flags raised in lock in ``monitor_quiet_100us``, a flag set
       on the edge where lock drops included.
   * - search_fail_reported
     - 1 when both ``search_too_slow`` and ``search_too_fast`` raised
       search_fail, else 0.
   * - reset_unknown_outputs
     - The count printed by the Icarus reset test (``tb/reset_test.sv``).

The command exits non-zero, with the reason on stderr, when a tool or input
is missing, when the cocotb run or the reset test does not run to its end,
or when a figure cannot be formed, for example a flag that never rose within
its 40 us run. A case that runs and fails is not an exit error.

4. Running
----------

From the repository's root::

    python3 -m gumlock.logic_bench

Under signoff the bench works in ``SIGNOFF_DIR``, and standalone in
``runs/logic_bench/``, where the cocotb build, its logs (``build.log``,
``sim.log``), the results and one JSON record per case are kept. The model
bench calls ``gumlock.logic_bench.cold_start(fit, folder)``, which runs
``cold_start_steps`` on the fit at its corner and returns the total and the
step times. It raises ``LogicBenchError`` when the fit lacks a band's curve,
when the run fails, when lock is not reached within 4000 ref2 cycles, or
when a check other than the 8 us total fails, the tail bypass's included.
The run's mode follows the fit as in section 1. The sequencer's steps last
the same in both modes, so a fit without the sampler gives the cold start
of the PFD-only mode, which is also that of the monitor's mode whenever the
bang-bang pump holds lock through the windows before the flag.

cocotb rewrites the assertions of every module imported under it unless
told otherwise, which costs about 5 s on the model's scipy imports, so only
the cases' own module is rewritten. The measurements that the command and
the cases share (step times, the tail bypass's rule and high time, flag
delays, the worst of two runs, flags in lock, edge offsets, the nearest band
and its half step, falls, window ends, side counts and their readings, and
the first phase at the threshold) have known-answer tests in
``tests/test_logic_bench.py``, which also runs ``cold_start`` on the
typed-in fit, with and without its sampler.

5. Results
----------

The command was run on the RTL and the model as they stand beside this
document (standalone run). It took 39.7 s of CPU, of which the cocotb run
took 39.1 s, and gave the verdicts below.

.. list-table::
   :header-rows: 1
   :widths: 24 10 66

   * - Case
     - Verdict
     - Times and checks
   * - ``lock_aligned_edges``
     - pass
     - Lock at 6.05 us with fdiv within 0.2 ps of ref2 and jittered by up
       to 20 ps.
   * - ``cold_start_steps``
     - pass
     - 6.05 us to lock against the 4.81 us budget. Bias 1.54 us against
       0.31 us budgeted, for the charge of the tail bias filter. Search
       trials 1.23 us, recount 0.61 us, closure and pull-in 0.51 us, windows
       before injection 0.41 us, injection settling 0.10 us and windows
       before lock 1.64 us, each as budgeted. tail_bypass high for 1.53 us,
       on its rule.
   * - ``search_too_slow``
     - pass
     - Band 0 counts 58.4 at vmid, search_fail at 3.39 us, loop never closed,
       ref_lost never raised.
   * - ``search_too_fast``
     - pass
     - Band 15 counts 69.9 at vmid, search_fail at 3.08 us, loop never
       closed.
   * - ``search_nearest_band``
     - pass
     - Band 6 chosen and nearest, vctrl +4.6 mV from vmid at lock. With the
       curves scaled by 0.96, band 5 chosen and nearest, -17.7 mV. The half
       step is 23.1 mV in both.
   * - ``monitor_quiet_100us``
     - pass
     - No flag, no lock drop and no rise of monitor_stuck in 100 us of
       lock, tail_bypass on its rule.
   * - ``monitor_flag_0p1pct``
     - pass
     - Flag 9.63 us after the move at +0.1 % and at -0.1 %, lock held.
   * - ``monitor_0p5pct_fast``
     - pass
     - Flag 3.07 us after the move, set by the first lock drop, still set
       after the relock 4.20 us later.
   * - ``monitor_0p5pct_slow``
     - pass
     - Flag 2.25 us after the move, set by the lock drop, still set after
       the relock 4.20 us later.
   * - ``reference_stops``
     - pass
     - bb_en high in lock. ref_lost 12 fdiv cycles after the last ref2 edge,
       with lock, cp_en, bb_en and inj_en low. ref_lost was low again 64
       cycles after ref2 returned.
   * - ``monitor_hand_over``
     - pass
     - cp_en fell and bb_en rose with inj_en. The model's phase reached the
       threshold 0.09 us after the hand-over, lock at 6.05 us, and its mean
       over the last 512 cycles was -0.0605 of a cycle against -0.0600. The
       side counts read 114 and 138, and result bit 4 was low. In the
       PFD-only mode, lock at 6.05 us with cp_en held and bb_en low.
   * - ``monitor_relock``
     - pass
     - Lock lost 0.82 us after the +2 % jump, with bb_en. The PFD closed the
       loop 1.85 us after the loss, the monitor took it over 2.77 us after
       it, and lock returned 4.51 us after it.
   * - ``monitor_cannot_settle``
     - pass
     - With a 20 ps side offset, monitor_stuck 1027 cycles after the
       hand-over, side counts 0 and 255. With both decisions held early,
       1027 cycles, 255 and 255. Lock held in both.
   * - ``monitor_side_counts``
     - pass
     - Side a read 115, 114, 114 and 114 and side b 142, 138, 138 and 138,
       each equal to the model's count of its window.

The figures were failures = 0, monitor_flag_us = 9.63, false_flags = 0,
search_fail_reported = 1 and reset_unknown_outputs = 0.

The first run of the bench, on the first cut of the watchdog, missed
``lock_aligned_edges`` and ``search_too_slow``. The watchdog's toggle flop
changed on the rising edge of ref2, which fdiv samples at nearly the same
instant in lock, and during the search a band whose fdiv ran near ref2 / 2
aliased with it. The watchdog now samples a Gray count on the falling edge
of ref2 (design notes, note 7.1).

The first run of ``monitor_hand_over`` missed, since lock never came: the
fine windows counted 254, 252, 250 and 248. The model's phase still held the ring cycles slipped in the search,
about 4400, and its sampler compared that count with a threshold of -0.06,
so every decision was late and the bang-bang pump ran the ring slow. The
driver now hands the model's sampler the phase within one ring cycle.
