.. ----------------------------------------------------------------------------
.. design_notes.rst    design failures met, with cause and fix
.. ----------------------------------------------------------------------------

Design notes
============

Each failure met while the first cut was built is kept here with its cause
and its fix. All runs named are schematic simulations.

1. Ring
-------

1.1 Tuning range of the first delay cell
    The first cell had a tail in saturation and pMOS diode loads as strong as
    its latch. At 0.7 V the tail sat in triode, vctrl moved the frequency by
    only 5 % over 0.15 to 0.55 V, and the heaviest band stopped oscillating.
    The load is now a latch with light diodes, so the outputs swing close to
    rail to rail, and the frequency is set mostly by a lightly starved tail
    in parallel with vctrl's control devices (ratio of about 1.37 over the
    vctrl range at tt, ring_band bench).

1.2 Injection far too strong
    With four 4-fin switches a side, code 0 of the pulse width already gave
    0.11 rad of varying correction and code 4 gave 0.41 rad at tt, against
    the 0.05 to 0.09 rad that keeps the f_ref spur low (injection bench, band
    6). The switches are now four 1-fin devices a side.

1.3 Correction with a mean
    A pulse that pulls one output down retards the ring at most arrival
    phases, so the correction has a mean besides its varying part. The mean acts as a fixed shift of the
    free-running frequency. The injection bench reports the varying part as
    the peak and its falling zero as the null, and the loop bench presets the
    ring that much faster.

1.4 vtail moves once the ring starts
    The tail devices' gate capacitance rectifies the tail node's swing and
    pumps several uA into the replica's diode node, so vtail settles about
    8 mV higher in oscillation than at the operating point. With the first
    filter (2 kOhm, 10 pF) this took tens of ns, and the free-running period
    fell by 0.1 ps a ns for the whole of a 10 ns run, which spoiled the
    vctrl preset. The filter capacitor is now 1 pF, so vtail settles within
    a few ns, and the benches place their first pulse 6.4 to 8 ns into the
    run.

1.5 Ring faster once the loop is enabled
    In the standalone two-run form at tt (divider tap on cell 3, pw code 2)
    the ten transistor cycles held exactly 15 ring periods in every ref2
    period, but the ring's phase at the pulses moved away from the null by
    about 0.03 of a period a pulse. The ring ran about 0.4 % faster than in
    the open-loop runs that set vctrl. These notes first blamed the charge
    pump for loading the bias cell's pbias node. That cannot happen, since
    the pump's sources run into its dummy node whether cp_en is high or low.
    The cause was the start of every whole-top run (design review DR-16).
    Its operating point was solved with cp_en and preset low, so vctrl
    floated near 13 mV, and .ic then set vctrl to its preset while vtail
    kept its value from the floating operating point. vtail relaxed through
    the replica's filter for several ns, so the free runs that set the
    preset read the ring slow. Two free runs of the whole top at tt, band 6,
    vctrl 0.3858 V, first-cut blocks, 12 ns each, show it (standalone runs
    of this commit's loop deck on the first-cut netlists).

    ==================  ===========  ===========  ===========  ===========
    Start               2 to 4 ns    4 to 6 ns    6 to 9 ns    9 to 12 ns
    ==================  ===========  ===========  ===========  ===========
    vctrl floating      4.64590 GHz  4.67022 GHz  4.69004 GHz  4.70343 GHz
    vctrl held          4.72099 GHz  4.71945 GHz  4.71945 GHz  4.71978 GHz
    ==================  ===========  ===========  ===========  ===========

    The window from 6 to 9 ns that set the preset read 0.63 % slow. Every
    whole-top run now starts from an operating point solved with vctrl held
    at its preset by a source in place of the loop filter, and runs its
    transient without rshunt. A free run's frequency is used only when two successive windows agree
    within 0.02 %. The held start's first window, 2 to 4 ns, is still
    0.033 % fast, so the windows began at 3 ns (later at 5 ns, note 1.7).

1.6 First pulse and the reset release
    The first version of this note said that the divider gives its first
    fdiv edge about 15 ring periods after the reset release, and that the
    release must be free to move over a whole ref2 period. The open-loop
    runs of the loop bench show otherwise: fdiv rises on the first divider
    clock after the release (latency one clock at tt, printed by the loop
    bench), and ref2 on one of the first two rising reference edges after
    it. Since one rst_n releases both dividers, moving the release moves
    fdiv's first edge by ring periods and ref2's only by whole reference
    periods, so the release alone cannot line fdiv up with ref2. The loop
    bench therefore chooses, over the ring edges that the first pulse can
    follow, its side and the releases midway between divider clocks, the
    plan that places fdiv nearest a ref2 edge once the ring has moved by the
    phase step, with the release at least 40 ps from a reference edge (150
    ps at first, which left too few releases). ref2 must already toggle at
    the first pulse, or the side latch steers every pulse to inj_a, and the
    charge pump is enabled 0.3 ns after the PFD has seen its first ref2 and
    fdiv edges, since until then it holds up or dn high. The closed run
    fails if its first fdiv or ref2 edge lands more than 10 ps from the plan
    The CI run of the loop bench (commit 8a22bc6) places the first pulse at
    7.37 ns at tt, 4.79 ns at ss and 5.14 ns at ff, against 8 ns before
    DR-16 was mended. The plan keeps the earliest pulse only among equal
    errors (to 0.1 ps), so a small change of the netlist can move it by a
    reference period.

1.7 Free run still settling at ss
    With the held start the ring at tt settled within 2 ns, and the free
    runs first compared the windows from 3 to 5 ns and from 5 to 7 ns. In a
    standalone run of the loop bench at ss (125 C, 0.665 V, schematic) the
    first free run read 4.7341 GHz and then 4.7322 GHz in those windows,
    0.04 % apart, and failed the 0.02 % test. Its frequency in half-ns
    windows fell from 4.7453 GHz at 1 ns to 4.7319 GHz at 7 ns, with a time
    constant of about 1.5 ns, while vctrl stayed within 0.03 mV. The likely
    cause is the rise of vtail in oscillation of note 1.4, slower at ss
    through the replica's filter (res_scale and cap_scale of 1.2), which no
    operating point can hold. vtail is not recorded in these runs, so the
    cause is not shown. The free runs now run to 9.2 ns and compare the
    windows from 5 to 7 ns and from 7 to 9 ns. The closed run's plan uses
    the free run's ring edges, which the closed run repeats up to its first
    pulse, so the remaining drift does not move the plan.

1.8 No release lines fdiv up with ref2 at ss
    At ss the timing plan found no release that placed fdiv within half a
    ring period of a ref2 edge, and the best left it 185 ps off (standalone
    run of the loop bench at ss, schematic). Since the plan places the first
    pulse by the ring's edges, the reference edges keep one phase against
    the divider clocks, and the PFD error that a release can give is fixed
    modulo the ring period (about 25 ps at ss). Reaching that value needs a
    release closer to the next reference edge than a release midway between
    clocks allows. The plan now also tries a release 40 ps before each
    reference edge that lies at least 50 ps from both neighbouring divider
    clocks, and at ss it then plans a PFD error of 20.1 ps (CI run of commit
    8a22bc6). The closed run still fails if its first fdiv or ref2 edge
    lands more than 10 ps from the plan.

1.9 Correction flat about its null (design review DR-21)
    Held runs at tt (band 5, code 3, ratio 7.5, standalone runs, schematic)
    show a correction that stays within 0.0005 of a cycle from an arrival
    phase of about 0.37 to 0.46, rises to +0.0076 at 0.311 and +0.028 at
    0.25, and falls to -0.0037 at 0.530 and -0.020 at 0.602, with four
    4-fin switches a side in these runs (the design keeps four 2-fin ones). A pulse that lands while its output is already
    low changes almost nothing, so the null lies on a flat part. A run at
    zero detuning crept across it at about 0.0003 of a cycle a pulse and
    did not settle in 20 pulses, and with four 2-fin switches the same run
    still moved by 0.003 a pulse after 21 pulses. The slopes of 0.17 to
    0.25 that the sides give are reached only where the correction is
    already 0.005 to 0.01 of a cycle (-46 to -40 dBc of static spur), about
    8 ps of alignment wide. The held runs therefore sit at detunings on
    both sides of the flat part (section 4.2 of the README), and their
    decays give a slope of the sides rather than of the flat part itself.

1.10 Tail bias filter slower than the bias step
    The first tail filter (60 kOhm, 50 pF) took 1.72, 2.66 and 1.02 us to
    settle within 0.2 mV through its bypass at tt, ss and ff (bias block
    bench, standalone runs), against a bias step planned at 1.23 us. The
    bias branch gives 47 uA at tt and 35 uA at ss, not the 50 uA assumed,
    and the switch's 16 fins measured 2.8 kOhm while vtail was still low.
    With 64 fins the settling fell only to 1.49, 2.29 and 0.88 us, since
    the branch current sets it. The capacitor was then cut to 30 pF with
    100 kOhm, the same 53 kHz pole. The bias step lasts
    480 ref2 cycles (1.54 us) against 1.40, 0.91 and 0.54 us of settling at
    ss, tt and ff (bias block bench, standalone runs), and the cold start
    grows to 6.05 us (logic bench).

1.11 No release at 40 ps from the reference edge
    At ss with every wire load doubled (band 1, a standalone run of the
    loop bench on the chain of make wire_double at commit 2f35659, once the
    operating point of note 4.15 had converged) the timing plan again found
    no release within half a ring period, the best leaving fdiv 189 ps off
    (note 1.8). The release
    that lines fdiv up must lie before a reference edge that comes 71 ps
    after a divider clock, so 40 ps before that edge is only 31 ps after
    the clock, against the 50 ps the plan keeps. Where no plan is found,
    the plan is now made again with the release 30 ps and then 20 ps
    before the reference edges. At 30 ps it plans a PFD error of 14.2 ps on
    that run's free run (offline, on the run's waveforms, schematic). At
    the corners' own wire loads the 40 ps plan is found first, as before.

1.12 Locked phase in the flat part of the correction (design review DR-27)
    The loop bench now ends its closed run with a +2 ps and then a -2 ps
    step of the reference phase and reads the share of each that the
    arrival phase has taken back after 12 pulses. With the delay copy as
    it stands (Cdl1 of 1 fF) it read 84.2 / 88.3 % at tt (code 7), 37.5 /
    25.8 % at ss and 104.6 / 81.8 % at ff (code 3), against 85 % for a
    slope of 0.15 a pulse (standalone loop bench runs at each corner,
    schematic, with the mismatch runs cut to one or two seeds). At ss the
    loop sits in the flat part. The model's shares were 95.4 / 84.3,
    77.6 / 61.7 and 123.0 / 61.0 %, more than 10 points off at ss and ff.

    Three attempts at a designed offset in refdiv2's delay copy were run
    the same way. Cdl1 moves ref2's rising edge by 11.8, 21 and 6.5 ps a
    fF at tt, ss and ff (refdiv2 block bench, standalone runs).

    1. Cdl1 of 0.4 fF puts the lock later, on the side where the pulse
       lands as the pulled output rises. There the slope comes only with a
       large static correction, and the code rule refused codes 7 and 6
       at tt (-35.7 and -37.6 dBc at 7.5) and kept code 5, with which the
       steps read 87.9 / 95.4 %. It refused codes 3 to 1 at ss (down to
       code 0, whose closed run was not made) and kept code 3 at ff, where
       the steps read 96.8 / 77.9 %.
    2. Cdl1 of 1.8 fF puts the lock earlier, on the side where the pulse
       lands ahead of the pulled output's fall. At ss the steps read
       66.9 / 84.9 % (loop t_align +30.8 ps, lock window f_ref line
       -44.0 dBc). At tt the same capacitor moves the lock into the flat
       part (loop t_align -1.3 ps), and the steps read 46.2 / 58.6 %. At
       ff the loop did not lock with it (PFD error -110 ps over the lock
       window, loop t_align -88.8 ps).
    3. Cdl1 of 2.6 fF at ss read 77.8 / 89.4 % (loop t_align +35.8 ps,
       -39.5 dBc in the lock window, code 3 kept at -43.2 dBc).
    4. The closed run's preset took a static correction on the early side
       in place of the fitted one, with the delay copy unchanged
       (standalone loop bench runs without the mismatch runs, on a working
       tree with the bias cell of repeated units, the units merged and the
       PFD-driven pump charge, note 1.13, schematic).
       At tt (code 7) +0.004 of a cycle a pulse put the lock at t_align
       +18.7 ps, and the steps read 74.0 / 71.2 % with the f_ref line at
       -52.0 dBc. The ring's phase still drifted by 0.020 of a period over
       the lock window, so the run was not judged locked. At ss (code 3)
       +0.007 put the lock at +35.3 ps, and the steps read 76.9 / 86.9 %
       with the f_ref line at -40.6 dBc. At ff (code 3) +0.006 put it at
       +49.4 ps, the PFD error rose from +25.9 to +40.7 ps over the
       window, and the first pulse after the +2 ps step moved by 35 % of
       it. An offset alone, at the static corrections the spur rows can
       take, thus gives about 0.1 a pulse at tt and ss. The tracking loop
       would hold these locks only with about 25, 36 and 36 ps more delay
       in the copy (the PFD errors less the model's equilibrium).
    5. Stronger injection switches, six and eight 2-fin units a side in
       every cell in place of four, were run at tt the same way with the
       preset at +0.002 and +0.004 of a cycle a pulse (standalone loop
       bench runs without the mismatch runs, on the working tree of the
       fourth attempt, schematic). They slow every
       band by 0.18 and 0.36 %. With eight units the code rule refused code
       7 (-38.9 dBc at ratio 8) and kept code 6. Only six units at +0.004
       locked, at t_align +24.6 ps, and read 73.0 / 89.9 % with the f_ref
       line at -47.1 dBc. Every run at +0.002 drifted by 1.3 to 2.0 % of a
       period over the lock window, and eight units at +0.004 by 1.3 %,
       where four units at +0.004 had read 74.0 / 71.2 %. The +2 ps step
       stays near 73 % however strong the switches.

    Held runs on the early side at small detunings (injection deck, 20
    pulses, standalone runs, schematic) map where the slope lies. At tt
    (code 7) the run settled at an arrival phase of 0.376 with a
    correction of +0.0032 of a cycle and a decay slope of 0.21, and at
    0.358 with +0.0064 and 0.26. At ss (code 3) it settled at 0.345 with
    +0.0058 and at 0.331 with +0.0083, and at ff (code 3) at 0.310 with
    +0.0017 and 0.11 and at 0.283 with +0.0043 and 0.18. On the late side
    the chain's held runs reached a slope of about 0.25 only at -0.015 of
    a cycle (tt, 0.557), which the code rule does not allow. A slope of
    0.2 on the early side costs about +0.006 of a cycle, -44 dBc, but lies
    32, 38 and 49 ps of ref2 delay beyond today's equilibrium at tt, ss
    and ff. That puts t_align against the null at about 21, 33 and 52 ps,
    so at ss and ff beyond the T_o/8 of 26.7 ps at which the model's lock
    test fails (DR-14), and no single capacitor gives the three offsets, since the
    capacitor's delay falls at ff where the most is needed. The band code
    tells the corners apart (bands 0 to 3 at ss, 4 to 7 at tt and 10 to
    14 at ff), so a trim keyed by the band bits could set each offset.
    Neither the trim nor a measure of t_align that DR-14's bound can take
    at a designed offset is built, so the delay copy is unchanged and the
    rows step_recovery_plus and step_recovery_minus stay open.

    In the CI run of commit 067695a, with the delay copy unchanged, the
    steps read 84.8 / 86.5 % at tt, 43.0 / 18.9 % at ss and 77.7 / 34.7 %
    at ff, and the model's shares differ by 9.7, 39.4 and 29.8 points. At
    ff that run's preset put the lock 0.4 ps from the null, where the CI
    run of commit 24de3b8 had it 9.0 ps off and read 104.6 / 78.9 %.

    The closed run also ends away from its equilibrium. The preset puts
    the free-running ring where the fitted correction says the lock will
    hold it, and the ring then locks where the real correction matches
    that detuning. The tracking loop moves it from there at a pace that
    needs microseconds (PFD errors of +8.5 ps at ss and -23.6 ps at ff
    against about -0.6 and -0.1 ps in the model's equilibrium), so the
    steps are read where the preset, not the delay copy, put the lock.

1.13 Closed runs at ss and ff that lost their lock
    A working tree built the bias cell from repeated units (note 5.7), ran
    parallel units as one device a level, started vtail at the replica
    diode's level rather than where the operating point's node shunts
    leave it (about 1 mV lower), and took the static PFD error from the
    PFD-driven pump bench (note 5.8). CI on a clean clone of that tree
    (commit aaa8f10, which did not land and is not in the repository)
    found the closed runs at ss and ff out of lock. The ring's phase
    drifted by 4.4 and 6.3 % of a period over the lock window, against
    1 %, and the PFD error rose by
    about 8 and 11 ps. At tt the loop locked and the steps read 76.0 /
    52.5 %. Standalone loop bench runs without the mismatch runs
    (schematic) then took the changes apart. The table gives the phase
    drift over the lock window.

    ===============================================  ==========  ==========
    Tree                                             ss          ff
    ===============================================  ==========  ==========
    as in CI, pulsed PFD error                       1.77 %      6.35 %
    former bias cell, pulsed PFD error               0.83 %      9.28 %
    as in CI, 91 periods of settling                 0.20 %      0.87 %
    former bias cell, units merged, vtail as solved  0.90 %      0.04 %
    former bias cell, units apart, vtail at diode    not run     9.78 %
    ===============================================  ==========  ==========

    With 91 periods of settling the ss run locked at t_align +22.5 ps with
    the PFD error steady at +28 ps, and the ff run stopped drifting at
    t_align +48.6 ps, but its PFD error of +33.6 ps lay 35 ps from the
    model's equilibrium, beyond the tolerance of 23.7 ps. Starting vtail
    at the diode moved the code that the code rule keeps at ff from 3 to
    2 with the former bias cell, its units merged or apart, and the ring
    then drifted at ff. Without that start, the former cell with its units
    merged locked at ss and ff, with the steps at 47.6 / 3.1 % and 100.8 /
    74.3 %. Where the closed run ends thus rests on where the preset puts
    the ring in the flat part of the correction (note 1.12), and small
    moves of the chain turn a lock into a slow drift. None of
    these changes is in the product until the lock sits on a slope.

1.14 No lock at ff on the fit that the model takes (design review DR-28)
    The loop bench took the held runs' fit of 7.5 at ff for its preset,
    its lock test's span, the PFD error's tolerance and its slope, while
    the model refuses that fit and takes the sweep's. The loop bench now
    takes the runs that the model's fit takes at every corner, which
    changes ff alone (the sweep stands in at tt and ss already). At ff the
    sweep's peak of 0.157 rad gives a span of 0.92 mV and a tolerance of
    18.5 ps, against 4.76 mV and 67.4 ps from the held fit. The closed run
    then does not hold its phase (loop bench runs at ff, schematic: the
    first in the CI run of commit 9e56e96, the others standalone on a
    working tree that differs from that commit in the change named and in
    what the jitter function prints). The table gives the ring's phase
    drift over the lock window, limit 1 %, and the PFD error's mean over
    the first and the last two ref2 periods of it.

    ===========================================  ==========  =================
    Run                                          Drift       PFD error (ps)
    ===========================================  ==========  =================
    31 periods of settling                       2.52 %      +2.18 to +6.95
    preset from the PFD-driven error (+1.36 ps)  2.06 %      +0.20 to +4.08
    preset moved by +0.002 of a cycle a pulse    3.12 %      +8.71 to +13.75
    91 periods of settling                       1.20 %      +4.44 to +1.83
    ===========================================  ==========  =================

    Every run stayed within the tolerance, and the integrator's reach
    within the span, but the phase crept. The +2 ps step's first pulse
    moved by 78, 81, 59 and 127 % of the step, and after 91 periods the
    +2 ps step ran away (-124.8 %), so no step share was read. The preset
    itself lands 0.016 to 0.022 % from its aim, 0.0012 to 0.0016 of a
    cycle a pulse, which is as large as the moves tried. The ring locks
    where the real correction meets the preset's detuning, which at ff
    with the sweep's fit lies 7.1 ps from the null (t_align), where the
    correction is flat (note 1.9), and the tracking loop then carries it
    across that part (notes 1.12 and 1.13). The row lock thus stays open
    at ff until the loop locks on a slope of the correction, the task that
    the architecture now gives to the injection-phase-error monitor. Codes
    5 and 6 at ff are not run again, since the lock is not yet on a slope.

1.15 The steps at ss with the units merged (design review DR-27)
    With parallel units as one device (note 4.17) the closed run at ss
    locked 1.6 ps further from the null, at t_align +3.3 ps against +1.7
    ps, with a phase drift of 0.90 % against 0.64 % (limit 1 %), and its
    steps recovered 47.6 and 3.1 % of +2 and -2 ps in 12 pulses against
    43.0 and 18.9 %. The lower step's slope fell from 0.017 to 0.0026 a
    pulse, and jitter_5g_closed rose from 2.86 to 4.20 ps (limit 3.5 ps),
    jitter_4g69_closed from 2.86 to 3.91 ps (limit 4.0 ps). The same bench
    with every unit apart gave the figures of the CI run of commit 9e56e96
    to the digits printed (loop bench runs at ss, standalone, schematic,
    on the working tree before commit cbfc60c, one with the merge turned
    off). A held run's edges move by under 0.001 ps with the merge, so the
    loop at ss ends where a small move of the blocks puts it in the flat
    part of the correction, as in note 1.13, and the steps there read the
    flat part's slope. The row jitter_5g_closed stays open at ss with
    step_recovery_plus and step_recovery_minus, whose attempts are those
    of notes 1.12 and 1.14 (eight runs that did not put the lock on a
    slope), until the injection-phase-error monitor holds the lock where
    the correction has slope.

2. Injection generator
----------------------

2.1 Pulses too narrow under the ring's switch load
    Loaded with the first ring's larger switches, the pulse of code 0 peaked
    at 0.17 V and code 7 was 29 ps wide. A longer fixed delay in the end line
    gives 15 to 59 ps over the eight codes at tt with that load.

2.2 Kit flip-flops set the injection generator's cost
    The first injgen latched steer_alt and inj_en in two DFFHQNx1 and built
    its gates from kit cells: 108 devices, 72 of them inside kit cells with
    their extracted networks. TSPC flops clocked by ref_n and hand-written
    gates leave 74 devices, and the block bench (benches/blocks/injgen.sp,
    tt, standalone, schematic) fell from 104 s to 33 s of CPU. The pulse
    centre stays within 0.21 ps over the codes at tt.

2.3 Code 0 too weak when fast and hot
    At ff 125 C the narrowest pulse, code 0, does not reach half of vdd on
    the switch gates (injgen block bench, weak_pulses), and at ss the widths
    run from 27 to 96 ps over the codes. The loop bench chooses code 2 at
    tt, code 1 at ss and code 5 at ff (standalone runs, schematic), so code
    0 is not needed at the three corners and is left as it is. The width
    table has to start one step wider if a crossing of the corners ever
    needs code 0 when fast and hot.

3. Reference path, divider and PFD
----------------------------------

3.1 fdiv and ref2 paths unmatched (design review DR-17)
    fdiv passed about fourteen gate stages (outbuf, TSPC prescaler, count
    clock, counter flop, buffers) and ref2 one kit flip-flop and two
    inverters, so the unmatched delay was nulled only at tt by the choice of
    tap. The alignment bench (benches/blocks/alignment.sp, standalone,
    schematic) measured t_align at -8.2 ps at tt, -53.1 ps at ss and +22.1
    ps at ff, so at ss the drift was larger than the review's estimate of
    -30 ps. ref now reaches refdiv2 through a copy of the divider's outbuf,
    and ref2 passes static copies of the divider's prescaler stage, count
    clock buffer and counter stage, and a copy of injgen's end line for the
    pulse centre's lag. The same bench then gives +0.69 ps at tt, -1.05 ps
    at ss, +1.54 ps at ff, +0.86 and -2.12 ps at tt -40 and 125 C, +0.54 ps
    at ss -40 C and -1.06 ps at ff 125 C. Cdl1 in refdiv2 trims t_align by
    about 15 ps a fF at tt. After the idle loads of note 4.5 were added, the
    same bench gives -0.73 ps at tt, -3.24 ps at ss and +0.59 ps at ff.

3.2 TSPC toggle flop loses its state when hot
    A TSPC form of refdiv2's toggle flop lost its dynamic node within the
    800 ps half period of the reference when hot, so the flop is static
    master and slave latches, reset through the master's feedback and the
    slave's output, so that release makes no edge.

3.3 Operating points of the alignment bench
    The operating point of the alignment bench's whole deck failed at some
    corners. Every block but the ring and its bias now takes a supply that
    rises only after the operating point, and the ring starts from a set
    state, which also kicks it. At ff the run then stopped on a collapsed
    time step at the kit reference buffer's parasitic network, until abstol
    and vntol were relaxed in that bench (note 4.5 meets the same node in
    the loop bench).

3.4 Kit flip-flops in the PFD and refdiv2 (design review DR-19)
    The PFD held two DFFASRHQNx1 and kit gates, 106 devices with their
    extracted networks. Hand-written resettable edge stages with a delayed
    reset leave 50 devices (PFD block bench, standalone, schematic): offset
    below 0.003 ps, shortest up and dn pulse 37.5 to 65 ps over the
    corners, up to dn skew below 0.9 ps, and an offset sigma of 2.0 ps under
    15 mV of threshold mismatch a device. The divider's decode and refdiv2
    lost their kit gates too (divider 139 to 115 devices, refdiv2 78 to 58,
    plus 60 in the outbuf copy of note 3.1).

3.5 PFD operating point metastable
    The PFD's reset loop has an operating point only at a metastable
    midpoint, if the solver finds one at all. Every whole-top run solves its
    operating point with the PFD left out and its outputs held low (up, dn)
    and high (up_n, dn_n), and the PFD starts from zero. Its first reference
    cycle settles it, before the charge pump is enabled.

3.6 Alignment bench too short for a slow first band
    The alignment bench's band search times five rising ring edges from
    1.6 ns, in runs of 2.8 ns, from a first band chosen by the supply. At
    ff devices with passives at 1.2 (-40 C, 0.735 V, make crossings) that
    band ran near 3.2 GHz, every search run held too few edges and the
    bench stopped. The search runs now last 3.4 ns, which holds five edges
    down to about 2.8 GHz. At that crossing the bench then read t_align of
    -2.71 ps (standalone run, schematic).

4. Simulation
-------------

4.1 Operating point of the whole top
    The operating point of a deck holding the ring, its buffers and the kit
    flip-flops ends in NaN under gmin and source stepping, and no option
    (gmin, stepping counts, nodesets) mended it. Every deck now carries a
    1 GOhm shunt on each node (rshunt), and a deck with kit flip-flops starts
    with uic from the operating point of its analog part, solved with the
    flip-flop instances left out. The logic left out settles within a few
    gate delays.

4.2 Run time
    A maximum step of 1 ps made the whole top four times slower than 3 ps
    (807 s against 178 s of CPU for 4 ns), and KLU took another third off.
    KLU also failed operating points that the default solver finds (the ring
    band deck at tt), so it is used only in the runs that start with uic.
    The kit cells carry their extracted parasitics, so a deck with every
    block costs about 30 s of CPU a nanosecond, which sets the form of the
    loop bench (see the README).

4.3 Light fixtures
    The ring band and injection benches load the buffers with the pin
    capacitance of their next stages (four DFFHQNx2 clock pins at 0.49 fF
    from the kit's Liberty, about 2 fF for the divider's clock input)
    instead of the cells, which halves their run time. The loop bench kept
    the real cells at first, and it now loads clk_out with the input stage of
    the four clock pins (note 4.9).

4.4 Operating point of the ring band deck
    The ring band deck forced the ring's first outputs apart with .ic in its
    operating point. At ss -40 C the operating point of band 10 failed (gmin
    and source stepping, then timestep too small at the bias cell's enable
    inverter), so that end of ss gave no figure. Driving the bias enable
    through a real edge did not serve, because the bias cell takes far
    longer than the 4 ns run to start (pbias moved by about 8 mV a ns in a
    standalone run at tt, band 6). Every point now solves the ring's own
    operating point with no .ic, and one 40 ps pulse on the first cell's
    injection switch starts the ring. Band 10 at ss -40 C then runs at
    2.1355 and 2.9744 GHz at the two ends of the vctrl range (standalone
    run, schematic), within 0.02 % from 2 ns on. That start in turn failed
    at tt -40 C for band 9 at vctrl 0.55 V (make ring-band-full), where gmin
    and source stepping found no operating point of the free ring. A band
    whose own operating point fails now runs once more from the forced one,
    and the log names it. Band 9 at tt -40 C then runs at 3.2396 and 4.8371
    GHz at the two ends of the vctrl range (standalone run, schematic).

4.5 Timestep too small at ff -40 C
    The injection runs of the loop bench at ff (-40 C, codes 2 and 4,
    alternate sides) stopped with the time step collapsed to 4e-24 s, 72 to
    80 ps after a rising reference edge, naming a node of the kit reference
    buffer. Relaxed abstol and vntol, larger and smaller gmin, no KLU,
    rshunt, a 200 Ohm source resistance, 25 ps reference edges, trtol of 1,
    Gear integration, reltol of 5e-4 or 1e-4, itl4 of 50 and of 100, initial
    conditions on the buffer's internal nodes, and the kit buffer's
    schematic netlist or a hand-written driver in its place all stopped at
    the same instant or at a later edge, and a 2 ps largest step passed one
    run and stopped in another. Taking out either the outbuf copy or refdiv2
    let the run pass, and so did taking out refdiv2's idle inverter on its
    clock input alone. That inverter and two more in refdiv2 copy the gate
    load of the divider's clocked stages, and their outputs carried only
    0.15 fF, so their edges were the fastest in the deck. Each now carries 1
    fF (scaled by cap_scale) for the nodes behind the gates it stands for,
    besides its 0.15 fF of wire, and the three failing runs then passed at 3
    ps (standalone reruns of the loop bench's decks at ff). A whole-top run
    that still stops on a timestep too small runs once more with a 2 ps
    largest step, and the bench's log names it.

4.6 Supplies started at zero
    To give KLU initial conditions it can take (note 4.7), the .ic lines of
    nodes that a source drives were first dropped, supplies among them.
    With uic a node without an initial condition starts at 0 V, so every
    capacitor on the supply charged at the first step and the run began far
    from its operating point. Only nodes that one source alone touches lose
    their .ic line now.

4.7 KLU and a node that one source alone touches
    With KLU, a run whose .ic names a node that only a voltage source
    touches (a hold source whose load was taken out, in the cost runs)
    failed to start. Such nodes get no .ic line, and the cost bench takes
    out a block's hold sources with it.

4.8 Kit nodes without initial conditions
    The operating point's printout names the kit cells' internal nodes with
    a '%' in them, which the parser's pattern left out, so those nodes
    started at 0 V under uic. The pattern now takes every name up to the
    equals sign.

4.9 Serializer load and its pin capacitance (design review DR-19)
    The serializer's four DFFHQNx2 with their extracted networks cost about
    3 s of CPU a ns. clk_out is now loaded by the input stage of each clock
    pin, two inverters sized as the cell's clock buffer, with 0.254 fF at
    the pin for its wiring. The pins bench (make pins, standalone,
    schematic) integrates the current into one pin over a rising and a
    falling edge: the model's rising-edge charge gives 0.490, 0.465 and
    0.530 fF at tt, ss and ff, against the kit Liberty's 0.490, 0.460 and
    0.537 fF (0.236 fF without the added capacitor), and the kit's extracted
    cell gives 0.563, 0.537 and 0.603 fF on the same bench.

4.10 Ring cells without a load
    Cells 1 and 2 carry an outbuf whose output drives nothing, only so that
    the Moebius loop stays symmetric. They now carry outdummy: the outbuf's
    input pair and tails, as merged devices, with the comparator gates that
    hang on the pair's outputs, so the cell sees the same gate and Miller
    load: the ring band deck at tt, band 6, ran within 0.006 % of the
    frequencies with whole outbufs, and its CPU fell from 79.5 s to 49.1 s
    (standalone runs, schematic). outdummy makes the solver warn of a
    singular matrix during gmin stepping, but the operating point converges.

4.11 Whole-top operating point at ss
    The operating point of the whole top at ss (125 C, 0.665 V) failed under
    gmin and source stepping (standalone run of the loop bench, first free
    run). With the divider taken out, source stepping converged: with the
    ring at its metastable midpoint the divider's clock sits at mid-rail,
    and its TSPC stages fight. The divider is now left out of every whole-
    top operating point, with fdiv held low, and starts from zero in reset.
    It leaves reset on ring clocks in the free runs and in the closed run
    alike, so the latency that the free runs measure still holds. The next
    ss run then failed the operating point of its second free run, which a
    nodeset on p1 and n1 of the ring mended, and with that nodeset on every
    point the first free run failed in turn. The start first tried the plain
    operating point, then the nodeset on p1 and n1, then a nodeset on all
    eight ring nodes. In the CI run of commit 59c5be3 the failed attempts at
    ss took 170 to 230 s of wall time each, against about 16 s for a point
    that converges, so the loop bench at ss took 3012 s of CPU and CI 156.6
    minutes, over the 150 allowed. The nodeset on all eight ring nodes
    converged for the twelve operating points of the first three free runs
    and the closed run of that CI run at tt, ss and ff (standalone reruns of
    their decks), to the same point as the plain one within 20 uV at the
    four points compared, so it is now tried first, and the bench's log
    names every retry. The gate loads of outdummy and of the serializer
    pins, MOS devices with drain, source and bulk tied, also made the solver
    warn of a singular matrix, which alone did not fail the point.

4.12 CI over its CPU with the model bench
    With the model bench at three corners the CI run of commit 6bd79f9 used
    187.1 minutes of CPU against the 150 aimed at. Each corner's model
    bench took 13 to 15 minutes, but the loop bench's CPU also grew by about
    a quarter over its run alone (1871 s against 1468 s at ss) while the
    machine ran every bench side by side. The loop
    bench now takes a 4 ps largest step at tt and ss, both benches keep the
    corner's recorded pw code without running the code above it, and each
    bench runs one ngspice at a time in CI. The run of commit bafcc78 then
    used 182.7 minutes, so one ngspice a bench did not lower the CPU, and
    the overrun stays open.

4.13 Ring nodeset above the high level at ss
    The nodeset on all eight ring nodes held the high nodes at 0.6 V, the
    kick's level. At ss (0.665 V) and vctrl 0.370 V the whole top's point
    then failed under gmin and source stepping, and the start fell back to
    the nodeset on p1 and n1, which converged to the same point. With the
    nodeset at 0.8 and 0.15 of vdd the point converged without stepping at
    tt, ss and ff, within 30 uV of the earlier points (standalone operating
    points of the loop bench's first free run, schematic), so the nodeset
    now takes those shares of the corner's supply.

4.14 Free run at ss still slowing
    At ss the first free run of the whole top read 4.6733 GHz from 5 to
    7 ns and 4.6723 GHz from 7 to 9 ns, 0.0218 % apart against 0.02 %, and
    the loop bench stopped. The same run carried on to 13 ns read
    4.67188 GHz from 7 to 11 ns and from 9 to 13 ns alike (standalone,
    schematic). Free runs at ss now last 11.2 ns and read the windows from
    7 to 9 and from 9 to 11 ns.

4.15 Whole-top operating point at ss with doubled wire loads
    At ss with every wire load doubled (make wire_double at commit
    2f35659) the loop bench's second free run, at vctrl 0.350 V, found no
    operating point under any of the ring's three guesses, where the first
    run's at 0.344 V had converged. The last point that converged is now
    tried as a fourth nodeset. On that run's chain it converged, and the
    free run read +0.004 % from its aim (standalone run, schematic). The
    ring's own guesses still come first, so the runs at the corners' own
    wire loads are unchanged.

4.16 CI over its CPU with the reference steps
    The reference steps lengthened the closed run from 54 to 80 reference
    periods, and CI on a clean clone then used 156.0 minutes of CPU against
    150, the loop bench taking 2609 / 2193 / 3029 s at tt / ss / ff and its
    closed runs 580 / 537 / 734 s (CI run of commit 24de3b8, with the
    mismatch runs already moved after the closed run). Three cuts of what
    runs followed. A held run now starts from the operating point of the
    free run that set its vctrl, since both decks start with inj_en and the
    reference low (the point had been solved twice; a held run at tt read
    the same settled phase, correction and slope as before, standalone).
    Staircases step every 1.5 ns on tt and ff devices, which at tt read
    within 0.06 % of single-band runs (note 9.1), and every 2 ns on ss
    devices, where a band at 1.5 GHz held a single edge in 1.08 ns. The
    closed
    run settles for 31 reference periods, 1.15 times the 27 that ss
    needed.

4.17 Parallel units as one device
    The blocks repeat matching units of one size on the same four nets
    (the ring cell's injection switches, the output buffers' input pairs,
    the pump's, the PFD's and the bias cell's units). Every deck now
    writes each such group of a block of the project's own as one device
    with the fins summed (spice.merge_units), and a drawn group takes the
    fin-weighted mean of its units' threshold shifts, which is a draw of
    sigma over the square root of the group's size. A held run of ratio
    7.5 at tt (code 7, 35.4 ns, the deck of a loop bench run) then gave
    the same 167 rising edges of cell 3 within 0.0003 ps and took 59.3 s
    of CPU against 94.3 s, and the output buffer's edges agree within
    0.04 ps, and a seed's move of them within 0.05 ps of a move of 0.6 to
    0.8 ps (standalone runs and a test of the kit's models at tt,
    schematic). The noise bench's cell deck names each device, so its
    units stay apart. The README gives the CPU a simulated ns of each deck
    with its units apart and merged (section 4.4).

4.18 Held runs that the model bench's CPU cannot hold (design review DR-23, DR-31)
    With no chain shared, the model and loop benches each measure the
    blocks in their own folder. The held fit of a ratio needs three held
    runs of 20 pulses (60 pulses, as DR-23 asks), each at a detuning set
    by free runs of the same deck, and the sweep. With the units merged
    the model bench on the held fits took 895 / 874 / 1101 s of CPU at tt
    / ss / ff (make held, standalone runs with three ngspice runs side by
    side, schematic), where the limit for the model bench with its
    characterisation is 6 minutes a corner, so that the faults can rerun
    it. 60 pulses of the injection deck at 1.67 s of CPU a simulated ns
    already take 160 s a ratio, 480 s for the three. In those runs the held fit stood at
    ratios 6.5 and 8 at tt and at 6.5 at ff only; the sweep stood in at
    7.5 at every corner (held runs not settled at tt, settled correction
    against detuning at ss, no stable model lock at ff: notes 6.8 and
    6.10), as it did in the CI runs since commit 5848665, so the loop
    bench locked on the sweep's fit at every corner. CI's benches now take
    the sweep's fit at every ratio, and make held runs the model bench on
    the held fits (the README records its figures). On the sweeps the
    model bench took 243 / 248 / 253 s (standalone, beside five other
    benches), and 232 / 231 / 237 s in the CI run of commit 3c9a2ee, and
    every model row held; at tt the fits of 6.5 and 8 have
    g'(0) of 0.072 and 0.141 against the held fits' 0.172 and 0.214, and
    jitter_5g is 1.00 ps against 1.14 ps. The held runs wait for a locked
    phase where the correction has slope, where they settle in fewer
    pulses. The loop bench measures 7.5 and 8 alone, and in the first CI
    run of the change (commit cbfc60c) the model bench's staircase, asked
    for the ratios' bands only, no longer read ratio 7's band, and the
    bench stopped at every corner; it reads it again where 6.5 and 7.5 are
    measured, and a test holds the bands that each bench reads.

4.19 Mismatch staircases without an operating point
    In the CI run of commit 778c910 seed 1 of the ring band mismatch bench
    found no operating point for its ring at tt, from the ring's own start
    or from the forced one (0.6 and 0.1 V on cell 1), at vctrl 0.55 V for
    bands 2 and 3, which stopped the bench, and a run again with a KLU try
    added stopped at seed 8. The failing decks converged with the sampler
    replaced by an output dummy, or with only its evaluation stretch taken
    out. The stretch is a loop of four inverters and a release device,
    which also holds a point at mid-rail, and the seeds' draws moved the
    solver there. A forced start now holds that loop where it idles with
    its clock low (stretch_n high), and both failing decks then converged
    (one-off runs of those decks). The bench then ran through its ten
    seeds, least margin 7.24 % at seed 5 (standalone run on the tree of
    commit 11b42a4, schematic). A stretch whose idle state is its only DC
    point is not drawn yet.

5. Bias and charge pump
-----------------------

5.1 Mirrors cannot meet 5 %
    The output conductance of ASAP7 LVT devices is high and barely improves
    with length. A plain 20 uA mirror loses 12 to 16 % at 0.15 V and gains 5
    to 7 % at vdd - 0.15 V, and a cascode does not fit the headroom. The
    charge pump steers each current between vctrl and a dummy node held at
    vctrl by a servo amplifier. Its up and down currents still differ by up
    to 9 % at 0.35 V at tt, because the servo's mirror outputs sit at another
    drain voltage than their diodes.

5.2 Preset moved the bias currents
    With the current reference taken from vmid, charging the loop filter
    pulled vmid down and moved the bias currents by up to 5 %. The reference
    now has a divider of its own.

5.3 Bias not off
    With en low, the amplifier's floating input still drew 20 uA. A
    pull-down on that input stops it.

5.4 vmid cannot preset the filter in 300 ns
    R1 C1 alone is a 200 ns time constant, so vmid cannot settle the filter
    to millivolts within 300 ns whatever its source impedance. The start-up
    sequence must allow about 1 us, or preset C1 directly.

5.5 Pump current spread by a third under mismatch (design review DR-18)
    Every mirror unit of the first pump and bias was a single device in weak
    or moderate inversion, so 15 mV of threshold mismatch a device spread
    the pump current by about a third. The pump's mirrors and its down
    source are now repeated units at a higher current density. Ten seeds of
    delvtrand at 15 mV (gumlock.mismatch on the pump bench, tt, standalone,
    schematic) give a sigma of about 7.5 % for the up and down currents in
    the middle of the vctrl range and an offset sigma of 1.3 ps, but 14.7 %
    for the down current at vdd - 0.15 V. The 10 % target is missed at the
    top of the range and stays open. The bias cell's branch for the ring's
    tail is unchanged and spreads by 16.2 %, which moves the free-running
    frequency and is taken back by the loop. gumlock.mismatch draws once a
    device of each subcircuit, so repeated instances of a block get the same
    draw. The benches it serves so far hold one instance of the block
    measured.

5.6 Tracking bandwidth at the local oscillator gain
    The first tracking-loop design took the oscillator gain as the two-point
    secant over the vctrl range (3.3 to 4.7 GHz/V), and 14 uA gives about 3
    MHz at that gain. The tuning curve is S-shaped: at tt, band 6, its slope
    runs 0.73, 3.75, 6.58, 7.59, 7.55, 7.17, 6.18 and 3.90 GHz/V between
    nine points of the range (ring only, standalone, schematic), and whole-
    top free runs at the operating point confirm about 7.5 GHz/V. At that
    gain 14 uA gives about 4.8 MHz of tracking bandwidth with about 60
    degrees of phase margin, and 3 MHz would take about 8.5 uA (hand
    estimates from the filter and the gain), where the pump's mirror units
    lose the current density that note 5.5 needs. The pump stays at 14 uA
    for now and the bandwidth stays open, to be set when the loop model fits
    the gain at the operating point.

5.7 Tail bias of single devices (design review DR-30, open)
    With its amplifier devices, the replica's diode and the mirrors drawn
    once each, the bias cell's vtail spreads by 25.4 / 20.8 / 28.9 mV over
    ten seeds at tt / ss / ff (bias mismatch bench, DC, with the four ring
    tail gates now on vtail, standalone runs on the tree of commit
    037c572, schematic), against the
    architecture's 10 mV. The seeds draw 15 mV a device whatever its fin
    count, so only more devices lower the spread. A cell rebuilt from
    1-fin units in series levels (123 units in all) gave 3.1 / 2.3 /
    4.1 mV on the same seeds, 7.2 mV at tt and 8.5 mV at ff over 200
    seeds, and kept vtail within 3 mV at every corner (the same DC bench
    and the bias block bench on a working copy with that cell, standalone,
    schematic; the cell is not committed). The units raised the whole
    top's CPU per simulated ns by about 14 % (the mean of seven open-loop
    runs at tt with 1 and 5 ns stops on a loaded machine, where single
    runs spread from 4.0 to 6.1 s a ns, schematic), and a cut to 82 units by about 9 %
    with 9.6 mV over 200 seeds at ff. CI's CPU holds neither, so the cell
    is unchanged until repeated units can run as one device of their fin
    count in nominal runs.

    Such a merge was then tried on a working tree: every deck wrote each
    group of parallel units of an own block (same terminals, model and
    length) as one device with the fins summed, and a drawn group took the
    fin-weighted mean of its units' shifts. A device of n fins gave the
    same current and gate and drain capacitance as n 1-fin devices
    (ngspice DC and AC decks on the kit's models, tt), and the unit cell's
    vtail read 497.351 mV with its units apart and 497.352 mV merged (bias
    mismatch bench at tt). Merged, the unit cell gave 3.18 / 2.34 / 4.14
    mV over ten seeds and 7.26 / 5.42 / 8.54 mV over 200 at tt / ss / ff,
    and the whole top's open-loop runs at tt took 2.75 s of CPU a
    simulated ns against 3.41 s for the committed tree, since the pump,
    the PFD, the output buffers and the injection switches hold units too
    (standalone runs, schematic). CI on that tree (commit aaa8f10) ran in
    101.7 minutes of CPU, but its closed runs at ss and ff lost their lock
    (note 1.13), so neither the cell nor the merge is in the product yet.

    The DC bench needed one change of its own. At ff two of 200 seeds
    ended gmin and source stepping on a singular matrix at the tail gates'
    internal nodes, and every seed now starts from seed 0's operating
    point, which converged both.

5.8 Static PFD error from the pulsed pump (design review DR-28)
    The loop's static PFD error is taken from the pump bench's lone pulses
    and the reset width of the PFD bench, with the pulses' overlap taken
    out of the offset charge. With the PFD driving the pump from aligned
    ref2 and fdiv edges (benches/blocks/pfd_pump.sp) the charge of a ref2
    period is -0.0293 / -0.0334 / +0.0251 fC at tt / ss / ff, a static
    error of -2.11 / -3.20 / +1.36 ps against +0.66 / +0.63 / +0.14 ps
    from the pulsed figures (model bench, CI run of commit df655e9,
    schematic), which the model bench prints as pfd_error_driven_ps and
    pfd_error_pulsed_ps. A working tree with the bias cell of repeated
    units read the same errors within 0.01 ps (standalone runs). The chain keeps the
    pulsed estimate for the preset until the lock sits on a slope of the
    correction, since the closed runs at ss and ff lock or drift with
    small moves of the preset (note 1.13). At ff the detector's operating
    point failed with NaN even with a nodeset, and its idle state is held
    for the point. The charge of the third ref2 period still differed from
    the later ones by up to a factor of two, so the fifth and sixth are
    read.

6. Measurement
--------------

6.1 Drift biased the correction
    The injection bench first measured each pulse's step against one
    free-running period taken before the pulses. A slow drift of that
    period added to every step and showed as a mean correction of -0.054
    rad for code 2 at tt, against -0.020 rad when each interval between
    pulses gets a line of its own (same run). The bench now fits a line to
    the edge times of each interval.

6.2 Phase at an odd ratio
    At M = 15 the ring turns 7.5 times a reference period, so its phase at
    successive injection instants steps by half a period. The lock test
    first compared raw phases and called a good lock unlocked. It now takes
    out the expected half-period step before unwrapping.

6.3 gm/ID in weak inversion
    A 25 mV difference of the drain current overstated gm/ID in weak
    inversion by about 16 %. The tables take the slope of ln(ID) on a 5 mV
    grid.

6.4 Behavioural divider edge a step late
    The digital bridge of the behavioural deck sees the divider's edge at the
    next time point, which acts as a t_align of half a step. A comparator
    that leads by half a step and a 0.5 ps maximum step fix it.

6.5 t_align from the PFD error takes microseconds
    t_align was first to be read as the PFD's error in lock. With the
    injection holding the ring's phase, the tracking loop's integrator nulls
    the PFD error only over microseconds, so the closed run's 20 locked
    periods show the error it started with rather than the one it settles
    to. The loop bench therefore takes t_align from the ring's arrival
    phases at the pulses in the lock window, as the circular mean of the
    null less the phase, which is the alignment the PFD must hold the ring
    to (gumlock.measure.alignment, with tests of a known offset, both signs,
    and the wrap).

6.6 Side errors counted against a late ref2
    The injection runs count a side error where a pulse fires on the side
    other than the one intended, and the intended side was inj_a at each
    reference edge with a ref2 rising edge within 150 ps of it. With the
    ref2 path's copies of the fdiv path's stages, ref2 rises 164 ps after
    ref at tt and 223 ps at ss (alignment bench), so the first tt run of the
    closed loop counted 15 side errors where every pulse fired on its side.
    The intended side now follows the ref2 rising edge within half a
    reference period after each reference edge (tests with ref2 220 ps and
    0.49 of a period late, and in both phases), and the same tt waves give
    no side error.

6.7 First pulse on the other side
    The held runs aim their first pulse by the reference's delay, from the
    ring's edges and the side read in a free run of the same deck. With the
    reference source's first edge at 0.4 ns, 0.1 ns after the reset release,
    refdiv2 toggled on it in some runs and not in others, so the first pulse
    fell on the other side and half a period from its aim (standalone runs
    at tt). The first edge now comes at 0.65 ns and the first pulse at
    2.4 ns.

6.8 Detuning of the staircase against the injection deck
    vctrl for a held run was first read from the staircase's curve of the
    band. At tt the injection deck's ring then ran 0.27 % fast, 0.02 of a
    cycle a pulse (model bench at tt, standalone), because the two decks
    start the ring and load its buffers differently. One free run of the
    injection deck at the lock frequency now measures that offset for the
    three runs, and each run's own free run moves vctrl again until its
    detuning is within 0.002 of a cycle a pulse of the one wanted. The
    detuning of each run is taken from its free run, and the settled
    correction must cancel it within 0.0025 of a cycle, the free run's own
    window agreement at ratio 8.

6.9 Held runs aimed from a fixed null
    The held runs first aimed their first pulse from a null typed in from
    tt (0.41). In a CI run of the loop bench (commit ed9d3da, not landed)
    the run at -0.008 of a cycle a pulse failed at every corner: at ff the
    flat part lay about half a period from that guess, so the run crept
    0.004 a pulse for 20 pulses; at ss the pull-in started 0.03 from its
    settled phase and gave four pulses for the decay fit against five
    needed; at tt the last five pulses still drifted by 0.0021 against
    0.002. The runs are now aimed from a sweep of the same code, which also
    gives the path delays of t_align, the decay fit takes three pulses, and
    a tail still creeping by up to 0.004 is extrapolated. Where the held
    runs still give no fit, the sweep's fit stands in and the benches print
    held_fit as 0.

6.10 Held fit without a stable model lock at ff
    In the next CI run (commit 8ff280f, not landed) the held runs settled
    at tt and ff, and at ss the free runs' detuning disagreed with the
    settled correction by 0.0034 of a cycle against 0.0025 allowed, so the
    sweep stood in there. At ff the held fit's two harmonics put their own
    zero at 0.28 against a settled null of 0.567, with a peak of 0.82 rad:
    the held runs sample only the curve's two sides, and the harmonics
    bridge the flat part between them with a swing the ring does not have.
    At the ff alignment (+14.3 ps) the model then had no stable equilibrium
    (spectral radius 1.31), the model bench stopped, and the loop bench's
    comparison slipped (178.6 %). The model bench now tries the model's
    linearised lock on each held fit and takes the sweep's fit where it has
    none, and prints held_fit for each ratio.

6.11 Code rule from the top code
    Run from code 7 (standalone runs of the loop and model benches side by
    side on the working tree before commit 5848665, with the 1.5 ns
    staircases and the rule still judging the held fit, schematic), the
    code rule kept code 7 at tt, code 6 at ff, where code 7 gave -39.1 dBc
    at ratio 8 on the sweep's fit, and code 4 at ss, where codes 7, 6 and 5
    gave -32.3, -35.9 and -39.5 dBc at their worst ratio. Every ratio at ss
    took the sweep's fit, since the held runs' free runs disagreed with
    their settled correction by about 0.0035 of a cycle a pulse (note 6.8).

    At tt, code 7 locked the loop bench within 19.2 ns, against 62.4 ns for
    code 3 in a standalone run of the same working tree, with the PFD error
    at -3.8 ps against -0.7 ps in the model's equilibrium and
    model_error_pct 7.4 %. The model bench gave 1.14 and 1.10 ps of jitter
    at 5.0 and 4.6875 GHz, against 2.00 and 2.41 ps for code 3 in the CI
    run of commit 314d28e. The CI run of commit 5848665 gave 19.2 ns, 7.5 %
    and 1.15 and 1.10 ps.

    At ff, codes 6 and 5 did not lock (the same standalone runs). The ring
    reached the null within about 15 ns, then drifted below it at a falling
    rate while the integrator raised vctrl by 1.5 to 1.7 mV/us, and it
    ended 0.21 and 0.23 of a cycle from the null with the PFD error at +31
    and +34 ps and the phase moving 3.1 and 2.5 % of a period in the
    window. Code 3 locked there within 28.8 ns. At ss, code 4 stopped the
    loop bench at its first free run, whose two windows disagreed by
    0.0203 % against 0.02 % (note 4.14 moved those windows later since;
    code 4 was not run again).

    The cause at ff is not found. The rule now starts from code 7 at tt and
    from code 3 at ss and ff, and the codes above 3 stay open there.

    At ff the rule then refused code 3 once the staircases moved to 2 ns
    steps (note 9.1, standalone run): the held fit at 7.5 gave -37.1 dBc,
    against -46.9 dBc on the 1.5 ns staircases, since its two harmonics
    swing far from the ring's correction between the sides that the held
    runs sample (note 6.10), and the model takes the sweep's fit there
    anyway. Code 2 did not lock in that run: its phase still crept by
    0.0015 of a cycle a pulse at the end. The rule now judges at each ratio
    the correction that the model takes, the sweep's where the held fit
    gives the model no stable lock, and keeps code 3 at ff, which locked
    within 27.2 ns in the CI run of commit 5848665.

7. Logic and model
------------------

7.1 Watchdog raised ref_lost in lock and during the search
    The first watchdog sampled a toggle flop of ref2 with fdiv and raised
    ref_lost after eight fdiv edges without a change. In lock fdiv rises
    with ref2, so with 20 ps of jitter the sampled toggle stood still for
    eight edges about once in 256 cycles and restarted the sequence
    (logic bench case lock_aligned_edges). During the search a band whose
    fdiv ran near ref2 / 2 aliased with the toggle the same way, so a ring
    too slow for every band was never reported (case search_too_slow). The
    watchdog now samples a three-bit Gray count clocked on the falling edge
    of ref2, which changes half a period away from fdiv in lock and can
    stand still over eight fdiv edges only below ref2 / 8. Both cases pass
    (standalone logic bench runs before and after).

7.2 Swept correction against the locked loop
    The model's correction is fitted from runs in which the ring slips 0.17
    of a period a pulse, so the pulses sweep its phase. The transistor loop
    at tt settles 0.062 of a period past that fit's null (CI run of commit
    8a22bc6), and the corrections read pulse by pulse from its closed run
    give -0.0011 of a period at an arrival phase of 0.55 in lock, where the
    fit gives -0.0060. A sweep in the other direction gives the same null
    (0.488 against 0.497), and a slow sweep of 0.04 of a period a pulse
    gives 0.541, near the locked loop's (standalone runs at tt, band 6,
    code 2). The ring's response to a pulse therefore depends on where the
    pulses before it fell, which the model's memoryless correction cannot
    hold. The row model_agreement stays open (section 2 of the README).

7.3 fdiv delay near one ring period
    t_align needs the delay from a ring edge to fdiv, which at tt is 212 ps
    against a 213 ps ring period. Taken from the latest ring edge before
    fdiv it read 2 ps in one run and 212 ps in another, and in the injection
    runs, where the ring runs 2.3 % off the lock period, a whole period of
    the wrong length entered t_align. The delay is now taken in two parts
    that are each shorter than a period, ring crossing to divider clock and
    divider clock to fdiv, and a falling crossing adds half of the lock
    period (gumlock.bench.fits.fdiv_delay, with tests).

7.4 Null at phase zero
    The injection bench looked for the correction's falling zero on a grid
    from 0 to 1. A null at exactly 0 left a rounding residue of 3e-18 at the
    wrap and raised "no stable zero" (found by the model's tests). The grid
    now starts off a round phase and runs past 1.

7.5 The search keeps another band than the loop bench
    The loop bench takes the band that holds 4.6875 GHz nearest the middle
    of its vctrl range (band 6 at tt), while the search keeps the band
    nearest at vmid (band 5 at tt, 3 % fast there). The same pw code gives a
    stronger correction on the lighter band, 0.096 rad at code 2 against
    0.073 rad on band 6, so the model bench chooses its own code on the
    search's band (code 1 at tt).

7.6 Staircase at ss
    At ss band 10 at vmid runs near 2.2 GHz and gave two ring edges in a
    step read from its second half, which the staircase first refused. A
    step is now read over its whole periods from 0.4 ns after the switch.

7.7 Bias noise sets the jitter (open)
    The noise estimates give 6.20 ps at 4.6875 GHz and 3.83 ps at 5.0 GHz
    at tt, of which the replica and bias give 5.97 and 3.57 ps (standalone
    model bench run). About three quarters of vtail's noise at 1 MHz comes
    from the bias reference (the vdd/2 divider, Mref and the amplifier) and
    a fifth from the replica's 3-fin diode, and the 72-fin tails of every
    cell mirror it. A first fix took the ring branch's gates from pbias
    through 50 kOhm and 2 pF (1.6 MHz, below the injection's corner) and
    made the branch and the replica four times as wide at four times the
    current, with vtail and the band curves where they were (band 5 at vmid
    4.8310 against 4.8272 GHz, staircase at tt). The model bench then gave
    2.14 / 3.04 ps at tt, 2.57 / 2.12 ps at ss and 3.12 / 3.43 ps at ff at
    5.0 / 4.6875 GHz, within both rows (CI run of commit 56a2e9a). The same
    run failed the loop bench: the free runs at tt and ss moved by 0.020
    and 0.028 % between their two windows against the 0.02 % allowed, the
    injection weakened by about a fifth at tt (peak 0.061 against 0.074 rad
    at code 1, same vctrl and deck, standalone runs), so the codes rose,
    and ff did not lock (t_align -35.8 ps). The ring branch also settled to
    1 % only 0.72 us after enable, past the 0.31 us bias step (bias bench
    at tt, standalone). The change was taken back, so
    the rows jitter_5g and jitter_4g69 stay open. A filter that keeps the
    bias's settling within the free runs' windows, or a quieter reference,
    is the next attempt. The tail filter at vtail itself of note 1.10 meets both rows at
    every corner (CI run of commit 314d28e, README, section 2.3).

7.8 Jitter rows on a slope the closed loop does not show (design review DR-27)
    The model bench's jitter rows take the fitted correction's slope at
    the model's equilibrium, while the loop bench's reference steps show a
    lower one where the transistor loop locks. At 7.5 the model's
    linearised slope on the loop bench's own fit is 0.187 a pulse at tt
    and 0.147 at ss, and the lower step (84.85 % and 18.88 % back in 12
    pulses) gives 1 - (1 - share)^(1/12), 0.146 and 0.017 (CI run of
    commit 9e56e96, schematic). The model bench runs no closed transistor
    loop, and no bench reads another's figures (design review DR-31),
    so the loop bench runs the
    noise estimates itself and takes the model's slope down by the ratio
    of the lower step's slope to the model's, 0.778 at tt and 0.118 at ss,
    at both instants on the fits of 7.5 and 8. It prints
    jitter_5g_closed_ps and jitter_4g69_closed_ps: 1.32 / 1.27 ps at tt
    and 2.86 / 2.86 ps at ss, against 1.14 / 1.10 and 1.02 / 1.11 ps at
    the fitted slope (model estimates, the model bench of the same CI
    run). At ss the ring's part rises from 0.82 to 1.95 ps and the bias
    part from 0.53 to 1.92 ps at 5.0 GHz, since the weak injection no
    longer high-passes them. The rows jitter_5g_closed and
    jitter_4g69_closed hold these figures to 3.5 and 4.0 ps. The slope
    read from a share counts the whole recovery as the injection's, the
    tracking loop's part included. Where the loop does not lock, or a
    step's first pulse moves by less than half or more than one and a half
    times the step, no share is read and no figure is printed. The model
    bench's rows keep the fitted slope.

7.9 Watchdog Gray code decoded before its crossing
    The watchdog's three-bit Gray count of ref2 was the XOR of a binary
    count, so the first fdiv flop could sample the glitch of an XOR whose
    two inputs changed together. A wrong sample reads as a change and only
    restarts the quiet count while ref2 runs, but the crossing must carry
    a code that moves one bit at a time. The Gray code is now a register
    of its own on the falling edge of ref2, as the fdiv counter's already
    was. It was found in a reading of the RTL while its flow was set up,
    and the logic bench and the reset test pass with it (standalone runs).

8. Noise estimates
------------------

8.1 Phase steps lost in the settling of vtail
    The free ring's period wanders by about 0.15 ps over 4 ns while vtail
    and the bias settle. A cubic drift in time left 0.25e-3 of a cycle of
    false advance per kick in a copy of the run without kicks. A spline
    with a knot every three kick intervals, and kicks of 1 fC, bring it to
    0.14e-3 of a cycle, 4.5 % of the signal (standalone runs at tt).

8.2 Kicks in pairs
    With the ring 0.17 % slow, the golden step of 0.618 of a period became
    0.6153, near 8/13, so the 24 kicks fell in 13 pairs. A run now fails
    when neighbouring arrival phases are more than 0.15 of a cycle apart.

8.3 vtail's noise referred through vctrl
    Referring vtail's noise through dvtail/dvctrl and the whole local gain
    counted all of the gain as vtail's. vtail carries only 11 to 22 % of it
    (8.95 GHz/V against 6.38 GHz/V for vctrl at tt), so that referral
    overstated the bias noise by 16 to 19 dB. A ring run now steps vtail
    itself.

8.4 Operating points of the noise decks
    Gmin stepping failed on the ring fixture's operating point after about
    7 s, where source stepping alone took 0.6 s, so the ring and frozen-path
    decks skip gmin stepping. The frozen injection path took 21.8 s with
    the kit buffer and the outbuf copy. ref_in and ref are held there, so
    both are left out and it takes 4.7 s.

8.5 Resistive nodes in the edge jitter
    Noise integrated on a bare capacitance gave 389 fs on the outbuf's
    amp_n, whose time constant is 4.6 ps. The node's conductance, from a
    second frozen point 5 mV higher, now bleeds the charge, which gives
    178 fs.

8.6 Plot names
    ngspice numbers new plots with one counter shared by every kind of
    analysis, so "noise1" did not exist after three operating points. The
    decks track the names in creation order, and a wrong name fails the run.

8.7 No pulse on the first reference edge
    The flops' state from the operating point held select_a low. The path
    run now starts with ref high, so the flops sample on a falling edge
    before the rising edge fires.

8.8 Bias noise past the filter's pole
    The model takes the bias source as white plus 1/f noise on vtail. With
    vtail behind its 53 kHz pole that fit came out with negative white
    noise. The source is now the smallest white plus 1/f that lies on or
    above the .noise spectrum from 10 kHz to 100 MHz, so it overstates the
    noise above the pole (0.83 ps against about 0.13 ps for the spectrum's
    own shape, on the typed-in tt fit of the tests). The bias figures of the
    jitter budget are therefore bounds.

9. Bench run time
-----------------

9.1 Ring band bench in staircase rounds
    Each band of the cover search ran on its own, two points of 2.5 ns with
    an operating point each. Each round of the search now runs as one
    staircase at each end of the vctrl range, every band held for 2 ns and
    read from 0.4 ns after its switch, with the bands in ascending order.
    The CPU, the cover margin and the largest shift of a band edge against
    its own run are given below (standalone runs, schematic, two ngspice at
    a time). Both forms measured the same bands at every point.

    ==========  ===========  ===========  ===========  ===========  ========
    Point       CPU, own     CPU,         Margin,      Margin,      Largest
                runs         staircase    own runs     staircase    shift
    ==========  ===========  ===========  ===========  ===========  ========
    tt -40 C    147.0 s      78.8 s       12.877 %     12.906 %     0.038 %
    tt 125 C    74.6 s       72.4 s       6.863 %      6.854 %      0.095 %
    ss -40 C    109.7 s      72.9 s       6.208 %      6.173 %      0.066 %
    ss 125 C    63.1 s       61.4 s       3.152 %      3.211 %      0.181 %
    ff -40 C    100.8 s      66.7 s       13.074 %     13.074 %     0.021 %
    ff 125 C    114.6 s      70.0 s       10.451 %     10.434 %     0.033 %
    ==========  ===========  ===========  ===========  ===========  ========

    The staircase reads the bands slower than their own runs, by up to
    0.18 % at ss 125 C (bands 2 and 3), because it reads them later in the
    run and the ring is still settling from its start. Runs of bands 2 and
    3 of their own at ss 125 C, held for 10 ns, slowed by 0.16 to 0.22 %
    between the windows from 1.2 to 2.5 ns and from 8 to 10 ns, and over a
    window near the staircase's own they agreed with it within 0.02 %.
    Neither form reads the settled ring at ss 125 C, and the own runs read
    it about 0.2 % faster than the window from 8 to 10 ns. The sixteen-band
    staircase at that point reads band 1 later than the search does and
    gives a margin of 3.33 %.

    A 1.5 ns step took 14 % less CPU at the other five points, but held a
    single edge of band 15 at ss -40 C. The staircase read each step up to
    the next switch, inside the 20 ps ramp of the next band's bits, which
    read band 7 at tt -40 C 0.53 % fast, and now stops at the start of that
    ramp. With that stop the model bench's 1.5 ns staircase at vmid held a
    single edge of band 13 at ss (1.8 GHz) and the bench stopped, so every
    staircase now holds each band for 2 ns.

9.2 Netlist text that followed the string hash
    The two benches' shared chain, since removed (design review DR-31,
    note 4.18), was kept under a key that held the corner's netlist. The kit cells behind the bench drivers were gathered
    from a set of names, so their order in the netlist followed Python's
    string hash and changed from one process to the next, and the model and
    loop benches of one corner computed different keys and ran the chain
    twice. The names are now sorted before they are followed, and a test
    writes the kit cells under three hash seeds.

10. Mismatch runs
-----------------

10.1 Repeated instances drew the same shift
    gumlock.mismatch wrote one delvtrand into each subcircuit's text, so
    the four ring cells, the band capacitors and the buffers of one seed
    all moved alike. mismatch.uniquify now gives each target instance, and
    every level on its path, a copy of its own, and draws each transistor
    from the seed, the target's role and the device's path below it. The
    same role draws the same shift in every deck, so the pump bench and the
    whole top agree on a seed.

10.2 Seeds out of lock at the loop's vctrl
    The first injection-path runs held every seed at the vctrl for zero
    detuning without mismatch. The draws on cell 1 and its buffers moved the
    free ring by -1.6 % to +2.5 % at tt, far past the lock range, so seeds
    2, 5 and 7 slipped through the pulses and seeds 1 and 8 sat on the
    correction's peak. The fit then left up to 0.058 of a cycle, and the
    nulls lay up to half a cycle apart (standalone run on the chain of the
    CI run of commit 5848665, schematic). Each seed now has a free ring run
    of its own first, and vctrl moves by its frequency shift at the chain's
    oscillator gain, as the tracking loop would. The fits then leave 0.0001
    to 0.0006 of a cycle.

    The chain's held run, moved to the lock frequency by the staircase's
    gain, put the injection deck's ring 0.31 % slow at tt. Two free runs of
    the injection deck now set the vctrl that the seeds start from (the
    second read -0.015 %).

10.3 Slope of a short pull-in
    A line through the correction of each seed's pull-in (sixteen pulses
    from 0.06 of a cycle off) read g' of 0.137 and 0.247 for seeds 0 and 1,
    and their nulls 0.08 of a cycle apart. The correction is flat about its
    null (note 1.9), so a short pull-in does not fix the slope. The slope is
    now the chain's g'(0), every pulse starts from on the null without
    mismatch, and each pulse gives the null and the side difference.

10.4 Operating point of a shifted ring
    With cell 1 shifted, the whole ring's nodeset failed at tt (seed 1) and
    the next guess took about 60 s. Every seed now starts from the states of
    the runs without mismatch, which the ring leaves behind within the
    first nanosecond.

10.5 Output buffer's duty cycle under mismatch (open)
    clk_out's duty cycle in lock is 51.03 % at tt over the lock window of
    the loop bench, and the ten injection-path seeds move the output
    buffer's duty cycle by up to 1.70 % more (seed 4), which gives 2.73 %
    against the 2 % of the stretch row duty_error (standalone loop run on
    the chain of the CI run of commit 5848665, schematic). The buffer's
    input pairs are nine 1-fin units a side (design review DR-10), and the
    buffer alone reads 48.4 % at 5.0 GHz at ss -40 C (make crossings). Which
    of its devices sets the seeds' spread was not isolated. The row is
    printed and gates nothing, and stays open in ``signoff/pending``.

10.6 Pump bench of a seed at ff
    In the CI run of commit 2f35659 the loop bench stopped at ff, because
    the pump bench of seed 2 ended in NaN in its tri-state run, after the
    three vctrl points. Run again on its own, seed 7 stopped at the
    0.35 V point on a timestep too small at the bench's 10 ps largest step
    (both near the bias cell's enable node). The seeds' pump run now holds
    only the operating point and the 0.35 V point that the loop takes, at a
    2 ps largest step, for seed 0 as for the others. Seeds 2 and 7 then ran
    at ff (standalone runs, schematic).

10.7 t_align wrapped by a ring period
    The mismatch run's t_align leaves out the divider's clock to fdiv and
    is wrapped into one ring period. At ss with every wire load doubled it
    lay near the end of that range, one seed's wrapped to the other end,
    and the summary read a move of 216 ps and a spur_ref of -22.8 dBc
    (make wire_double, ss at commit 07dee6d). The summary now takes every
    seed within half a period of seed 0 before it picks the worst. From
    that run's printed seeds it gives 12.5 ps and -43.6 dBc. At the
    corners' own wire loads the seeds lay within 5 ps of seed 0 and are
    unchanged.

10.8 The whole offset path in the seeds (design review DR-29)
    The seeds now draw the whole ring, the bias cell, the divider and the
    PFD besides the blocks of note 10.1, the seed's injection run carries
    the divider, and its pump figure is the PFD-driven pump bench's charge
    of a ref2 period over the pump bench's currents. Three failures came
    first (loop bench runs, standalone, on the working tree before commit
    cbfc60c, schematic).

    At ff the PFD-driven bench of seed 1 stopped at 0.34 ns on a timestep
    too small at its 5 ps largest step. Run at other steps, the charge of
    a ref2 period did not hold still: with no draw it read -0.029, -0.007,
    +0.010 and +0.008 fC at 5, 3, 1 and 0.5 ps at tt, -0.033, +0.007 and
    +0.003 fC at 5, 3 and 1 ps at ss, and +0.025, +0.005 and +0.003 fC at
    ff, where 2 ps stopped on a timestep too small for seed 0 and seed 1
    alike. The charge is a small difference of the up and down charges,
    and 0.04 fC is 2.8 ps of PFD error at tt, so pfd_error_driven_ps of
    the earlier CI runs (-2.11 / -3.20 / +1.36 ps) was the 5 ps step's
    error more than the PFD's. The bench now runs at 3 ps, within 0.02 fC
    of 1 ps at every corner, and a seed's deck that stops there runs again
    at 1 ps; seed 1's move against seed 0 at ff read -0.065 fC at 3 ps and
    -0.061 fC at 1 ps. The model bench then prints -0.51 / +0.67 / +0.30 ps
    (standalone model bench runs on commit 3c9a2ee's code).

    With the slope that the steps show in the seeds' side fit (0.0026 a
    pulse at ss) the side fit's null, its level over the slope, scattered
    over the whole period, seed 0's at 0.9985 of a cycle, and the worst
    move of the static offset read 96.5 ps, spur_ref -26.5 dBc at ss. The
    spur sums take the fit's g'(0), so the side fit now takes it too: a
    seed's move of the correction at the locked phase then enters the f_ref
    line whole whatever the slope taken, and a move of the path delays at
    the fit's slope.

    With the PFD drawn, the seeds' PFD-driven errors spread from -6.6 to
    +4.7 ps about seed 0's -0.5 ps at tt (the seeds' decks of a loop bench
    run at tt, run again at 3 ps, standalone), and the worst move of the static offset rose to 9.0 / 16.0 / 19.4 ps at tt / ss /
    ff against 4.2 / 11.4 / 3.5 ps with ring cell 1 alone drawn (CI run of
    commit cbfc60c against that of commit 8ec7eb0). spur_ref reads -37.2
    / -40.8 / -37.6 dBc, still met, by 2.2 dB at tt.


11. Doubled wire loads
----------------------

11.1 Free runs of the injection deck still settling (open)
    With every wire load doubled (make wire_double at commit 699a31f) two
    free runs of the injection deck read windows from 3.4 to 4.9 ns and
    from 4.9 to 6.4 ns further apart than the 0.03 % they must agree
    within: the held runs' free run of ratio 7.5 at ff (-0.0304 %) and the
    mismatch run's first free run at ss (-0.0341 %). At ff the swept
    correction then stood in for the held fit. Its null lies 0.17 of a
    cycle from the held runs' null at 1x and its g'(0) is 0.073, so t_align
    read -38.5 ps, model_agreement 28.4 % against 20 % and jitter_5g 3.06
    ps. At ss the loop bench stopped after its closed run had locked. The
    ring is slower to settle with the doubled loads, as at ss at 1x (note
    4.14). A free run whose windows disagree now runs again two reference
    periods longer and is read 3.2 ns later. At the corners' own wire loads
    every free run agreed at the first try in CI, so those runs are
    unchanged. Run again at commit 07dee6d, ss and ff locked at 2x with
    model_agreement of 4.6 and 9.1 %. At ff the held fit of ratio 7.5 then
    stood but gave the model no stable lock, as at 1x (note 6.10), and
    the sweep's g'(0) of 0.073 gives jitter_5g 3.06 ps, which stays open.

12. Faults
----------

12.1 Ring band bench stopped on a gap in the bands
    With the band capacitor's largest switch planted on band bit 2, bands
    4 to 7 switch both large capacitors and no band lies between 5.0 and
    about 4 GHz. The ring band bench measured cover margins of -19.7 to
    -5.6 % at tt 125 °C and then stopped, since it asked for the
    oscillator gain at 4.6875 GHz, which no band held. A stopped bench is
    not a failed row. The bench now prints the cover margin first and
    leaves the gain out only where the margin is already negative, and it
    still stops on a missing gain with a margin of zero or more. The
    planted fault then read -10.5 % at ss -40 °C and -0.27 % at ss 125 °C
    (signoff sim at tt and ss on a copy of commit c4e0ea5's tree, the ss
    run with the bench of commit fba6715, schematic).

12.2 Slips that do not move a row of the model (open)
    Four circuit slips were planted in turn and the model bench run at tt
    on each (standalone runs on copies of the tree between commits c4e0ea5
    and ab3deb9, whose model bench did not change; patches kept under
    tests/faults/tried/). None fails a model row.

    * Ring cell 1's injection inputs swapped. The nulls moved by half a
      period (0.97 to 0.92 of a cycle), t_align read 82 to 117 ps and the
      bench stopped on the model's unstable equilibrium (spectral radius
      1.013 at ratio 7.5) after 20.4 minutes, the code rule having stepped
      from code 7 to code 1.
    * The divider's clock taken from cell 4 in place of cell 3. fdiv came
      an eighth of a period later and t_align read -34.0 to -45.6 ps, past
      the lock check's eighth of a period, but the static spur estimate at
      that phase read -27.8 to -30.6 dBc at code 7 and -28.9 to -32.2 dBc
      at code 6, so the code rule steps down code by code toward a refusal
      that stops the bench before the lock check runs. The run was stopped
      at code 5.
    * The pump master's resistor at ten times its value. The pump current
      fell to about 1.4 uA, the tracking bandwidth to 0.56 MHz at 31 deg,
      and every ratio still locked, with jitter_5g 1.13 ps and jitter_4g69
      1.24 ps against 1.00 and 1.10 ps, since the injection holds the phase
      in the lock check's steps.
    * The side flop fed from inj_en in place of steer_alt, so the pulses
      alternate sides at ratio 8 too. The bench counted 4 side errors at
      ratio 8, whose sweep read g'(0) 0.239, and jitter_5g fell to 0.83 ps.

    The model's lock check fails on an alignment past an eighth of a ring
    period, which the code rule's spur estimate refuses first, and the
    injection holds lock and jitter whatever the tracking loop does. A
    jitter_5g over 3.5 ps at tt needs the injection's slope below about a
    twentieth of its value (the budget at tt's fit of 8 read 3.02 ps at a
    tenth and 3.57 ps at a twentieth), which no single slip tried gives.
    The fault stays open (signoff/pending, fault_circuit_model).

12.3 Logic slip that stopped the logic bench
    The frequency monitor's last sub-window cycle written as 1024, which
    is 0 in ten bits, made the monitor flag in lock, and the logic bench
    stopped on a flag delay of monitor_flag_0p1pct that could not be formed
    (both runs lost lock or flagged before the frequency moved). A stopped
    bench is no catch. The configured logic fault is the band search's
    last comparison written the wrong way round: the bench kept band 5
    where band 6 was nearest and counted one failed case (signoff sim on
    a copy of the tree of commit c4e0ea5). The first slip is kept under
    tests/faults/tried/.

13. Logic flow
--------------

13.1 Flow scripts without PyYAML
    The flow's helper scripts run python3 from PATH and need PyYAML, which
    the project's venv lacks, so the flow stopped under make and signoff.
    flow/run.sh now links python3 to the machine's tool Python
    (PYTHON_EXE) in the run's own bin folder. /usr/bin is not put first,
    since it holds another klayout.

13.2 Reset port without an input delay
    With only a false path on rst_n, OpenSTA's constraint check reported
    the port as lacking an input delay. It now has an input delay of 0, a
    bound of half a period on its data path and no hold check. The flow
    bench fails on any warning of the constraint check.

13.3 Drivers without parasitics
    The parasitics report lists about 50 drivers with no parasitics: the
    unused outputs of half adders, the clock tree's dummy loads and the
    unused reg_wdata[7]. None has a load, so the bench fails only on a
    loaded net without parasitics.

13.4 Fast and slow Liberty of different releases
    The kit's fast simple-cell Liberty is a link to a newer release whose
    XOR, XNOR and half-adder arcs the slow one lacks, which gives warnings
    in the flow's two-corner sessions. The bench times each corner in a
    session of its own, so its figures do not depend on it.

13.5 Empty router report when clean
    The detailed router's DRC report is empty when the routing is clean.
    The bench reads the router's count from its metrics and requires the
    report to list the same number of markers.

14. Injection-phase-error monitor
---------------------------------

14.1 Sampler decisions on the unwrapped phase
    The model's sampler first compared the ring's phase from the null with
    the threshold as it stood, so a phase that had slipped by a whole
    cycle read as early for ever and the bang-bang pump ran the zero node
    to a rail. The decision now takes the distance to the threshold
    wrapped into half a cycle either side, as the transistor sampler sees
    it. A test runs the model's sampler across one ring cycle
    (``test_model_sampler_decides_within_one_ring_cycle``).

14.2 Icarus and a function's bit-select in always_comb
    Icarus Verilog 13 stopped with a "sorry" on a bit-select of a function's
    result inside an always_comb block of the monitor's side counts. The
    selects moved to continuous assignments, which Verilator, Yosys and
    Icarus all accept.

14.3 Reset test stream shifted by the new inputs
    The reset test drives its inputs from one seeded random stream, so the
    two new decision inputs (early_a, early_b) shifted every later draw and
    changed the seeded run's stimulus. Each input now takes a stream of its
    own, so a new input leaves the others' stimulus as it was.

14.4 Slope at the sampler's advance (design review DR-32, open)
    The held runs at the advance give a slope of 0.101 / 0.097 / 0.094 at
    tt / ss / ff, lowest over the ratios, against the architecture's 0.2
    (model bench, standalone runs on the working tree of 2026-12-23, model
    on schematic held runs). The sampler decides within 1.5 ps of the
    switches' turn-on, which is the foot of the correction's rise. Three
    attempts are recorded. The model first took the harmonic fit's value
    at the threshold, and the slope read 0.087 at tt. It then took the
    held runs' own value and slope there, with the code rule at the
    advance started from the top code, and read 0.101. Held runs walked
    past the threshold then showed where the slope reaches 0.2: at an
    advance of about 6 ps at tt (7.5, code 7, -43.8 dBc) and 5.5 ps at ff
    (7.5, code 3, -43.9 dBc), but at no advance up to 19 ps at ss within
    -40 dBc at code 3 (one-off runs, schematic). A later sampler instant
    at tt and ff, and a higher code at ss, wait for the closed transistor
    loop in the monitor's mode, which shows the slope where the loop
    really locks.

14.5 Dither of the bang-bang pump (open)
    The model's dither is 2.69 / 1.99 / 3.61 ps peak to peak at tt / ss /
    ff against 0.7 ps (same runs). A decision moves the zero node by
    0.43 fC / 60 pF, and with a slope of 0.1 the injection holds the phase
    at twice the detuning that a slope of 0.2 would. At a slope of 0.2 the
    model gives 1.03 ps at 0.267 uA and 0.55 ps at 0.15 uA, with pull-ins
    of 0.72 and 1.29 us, so the pump current is left at 0.27 uA until the
    slope is settled.

14.6 Harmonic fit at the sampler's threshold
    The model first ran the monitor on the harmonic fit's value and slope
    at the threshold. The fit bridges the flat part, so it gave 0.0068 of
    a cycle where the held runs read 0.0017 (tt, ratio 8), and at ff (7.5)
    a negative slope. The model now takes the value and slope at the
    threshold from the held runs there.

14.7 Held runs at the advance that stopped short
    At ff the pulses of the held runs at 7.5 and 8 walked too slowly and
    stopped 1.5 and 4.1 ps short of the aperture. A run that stops short
    is made again at twice the detuning.

14.8 Block bench readers with a default
    The model bench's readers of the sampler's aperture and the bang-bang
    current fell back to design values when their block bench was missing,
    and the pump bench's level loop had changed its form, so the cut to one
    level silently ran all three. Both readers now fail on a missing bench,
    a failure it prints or a loop line they do not know.

14.9 Sampler test ramp at half the tap's slew
    The sampler bench's differential ramp reached its swing in swing / slew
    instead of swing / (2 slew), so it crossed at half the tap's slew and
    doubled every time-referred offset. The formula is mended, and a
    known-answer test checks the ramp's points.

14.10 Sampler bench over its CPU
    The first complete run at tt took 192 s of CPU. The kit buffer that
    drove the reference carried its extracted network, which made each
    aperture run three times slower, and every run solved an operating
    point by source stepping. A four-fin inverter now drives the
    reference in those decks and one operating point serves every run,
    about 110 s a corner.

14.11 Sampler searches that reported their window's edge
    The aperture search's first step landed 9 to 15 ps late, since the
    source resistance delays the crossing at the pins, and a decision
    beyond the bracket marked that end as checked, so a one-sided search
    could return its window's edge. The pins' lag is now measured first,
    a search that never brackets fails, and a bracket may open beyond its
    first window. The threshold moves by a few hundredths of a ps from run
    to run with the kickback, so contradictions of 0.1 ps or less are read
    as the threshold's position.

14.12 Kickback's peak missed
    Five pulses at the reference period landed at phases too far apart,
    and the kickback read 0.000071 of a cycle against 0.000142 near phase
    0.06. Ten pulses at twice the reference rate now land about 0.045 of a
    cycle apart, and the count of fired pulses is checked.

14.13 Slow decision at ss with the input at the threshold
    At ss, 125 ps after the clock edge, the hold latch's output stood at
    0.40 V of 0.665 V with the input at the threshold. The bench reads the
    decision 212 ps after the edge, and the bang-bang pump's two
    resynchronising flops take it 700 ps after.

14.14 Planted clock delay that stopped the sampler bench
    With the planted two-inverter delay in the sampler's clock, the search
    of eleven samplers ran out of steps and the bench stopped, which the
    faults check does not count as a catch. The nominal sampler is now
    searched alone over a wide window and the seeds about it.

14.15 Bang-bang pump bench without an operating point at ff
    The kit buffer on ref_in together with the outbuf copy, with the node
    shunts lifted, gave a NaN operating point at ff, -40 C, under every
    gmin, source stepping and shunt setting tried. A 200 Ohm source now
    drives ref_in, and the point converges at every corner with the
    default tolerances.

14.16 Charge lost at a pump switch (open)
    Each side's idle current flows into a diode that holds its drain at
    0.25 V (up) or 0.45 V (down) at tt. Switching toward a zero node far
    from that level loses up to 0.14 fC, a third of a decision, at the
    ends of vzero's range, and about 0.05 fC at mid-range (block bench,
    standalone runs, schematic). It shifts the balance of early and late
    decisions near the range's ends. An idle drain that follows vzero
    would remove it and is not built.

14.17 Hand-over run off the transistors' equilibrium (open)
    The hand-over run places its first pulse at the model's PFD
    equilibrium and hands over after 8 pulses in PFD mode. The transistor
    phase drifts over those pulses by 598, 184 and 2218 ps/us at tt, ss
    and ff, so it meets the monitor 7.6, 4.3 and 23.4 ps from the model's
    start, and the phase's rate over the first 100 ns agrees within 20 %
    at tt only, while the zero node's slew agrees within 6 % at every
    corner (``make handover``, standalone runs, schematic). A longer PFD
    prefix, or the loop bench's settled state as the start, is not yet
    tried.

14.18 Timing plan at ss without a 40 ps release
    The hand-over run's timing plan at ss found no reset release with 40
    or 30 ps of clearance (fdiv landed 189 ps from ref2) and took its 20 ps
    fallback, which gave a plan, but the expected PFD error of that plan
    was not written to the log.
