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
    transient without rshunt. A free run's frequency is used only when the
    windows from 3 to 5 ns and from 5 to 7 ns agree within 0.02 %. The held
    start's first window, 2 to 4 ns, is still 0.033 % fast, so the windows
    begin at 3 ns.

1.6 Earliest first pulse
    With a consistent start the ring settles within about 3 ns, but the
    divider gives its first fdiv edge about 15 ring periods (3.2 ns) after
    the reset release, and the release must be free to move over a whole
    ref2 period to line fdiv up with ref2. Until its first fdiv edge the
    PFD holds up high, so a charge pump enabled before then charges the
    filter by about 70 mV through R1. The loop bench therefore enables
    injection before the first pulse near 3 ns and the charge pump 0.3 ns
    after the first fdiv edge, which the open-loop run predicts.

2. Injection generator
----------------------

2.1 Pulses too narrow under the ring's switch load
    Loaded with the first ring's larger switches, the pulse of code 0 peaked
    at 0.17 V and code 7 was 29 ps wide. A longer fixed delay in the end line
    gives 15 to 59 ps over the eight codes at tt with that load.

3. Simulation
-------------

3.1 Operating point of the whole top
    The operating point of a deck holding the ring, its buffers and the kit
    flip-flops ends in NaN under gmin and source stepping, and no option
    (gmin, stepping counts, nodesets) mended it. Every deck now carries a
    1 GOhm shunt on each node (rshunt), and a deck with kit flip-flops starts
    with uic from the operating point of its analog part, solved with the
    flip-flop instances left out. The logic left out settles within a few
    gate delays.

3.2 Run time
    A maximum step of 1 ps made the whole top four times slower than 3 ps
    (807 s against 178 s of CPU for 4 ns), and KLU took another third off.
    KLU also failed operating points that the default solver finds (the ring
    band deck at tt), so it is used only in the runs that start with uic.
    The kit cells carry their extracted parasitics, so a deck with every
    block costs about 30 s of CPU a nanosecond, which sets the form of the
    loop bench (see the README).

3.3 Light fixtures
    The ring band and injection benches load the buffers with the pin
    capacitance of their next stages (four DFFHQNx2 clock pins at 0.49 fF
    from the kit's Liberty, about 2 fF for the divider's clock input)
    instead of the cells, which halves their run time. The loop bench keeps
    the real cells.

4. Bias and charge pump
-----------------------

4.1 Mirrors cannot meet 5 %
    The output conductance of ASAP7 LVT devices is high and barely improves
    with length. A plain 20 uA mirror loses 12 to 16 % at 0.15 V and gains 5
    to 7 % at vdd - 0.15 V, and a cascode does not fit the headroom. The
    charge pump steers each current between vctrl and a dummy node held at
    vctrl by a servo amplifier. Its up and down currents still differ by up
    to 9 % at 0.35 V at tt, because the servo's mirror outputs sit at another
    drain voltage than their diodes.

4.2 Preset moved the bias currents
    With the current reference taken from vmid, charging the loop filter
    pulled vmid down and moved the bias currents by up to 5 %. The reference
    now has a divider of its own.

4.3 Bias not off
    With en low, the amplifier's floating input still drew 20 uA. A
    pull-down on that input stops it.

4.4 vmid cannot preset the filter in 300 ns
    R1 C1 alone is a 200 ns time constant, so vmid cannot settle the filter
    to millivolts within 300 ns whatever its source impedance. The start-up
    sequence must allow about 1 us, or preset C1 directly.

3.4 Operating point of the ring band deck at ss -40 C
    The ring band deck forced the ring's first outputs apart with .ic in
    its operating point. At ss -40 C the operating point of band 10 failed
    (gmin and source stepping, then timestep too small at the bias cell's
    enable inverter), so that end of ss gave no figure. Driving the bias
    enable through a real edge did not serve, because the bias cell takes
    far longer than the 4 ns run to start (pbias moved by about 8 mV a ns
    in a standalone run at tt, band 6). Every point now solves the ring's
    own operating point with no .ic, and one 40 ps pulse on the first
    cell's injection switch starts the ring. Band 10 at ss -40 C then runs
    at 2.1355 and 2.9744 GHz at the two ends of the vctrl range (standalone
    run, schematic), within 0.02 % from 2 ns on.

5. Measurement
--------------

5.0 Drift biased the correction
    The injection bench first measured each pulse's step against one
    free-running period taken before the pulses. A slow drift of that
    period added to every step and showed as a mean correction of -0.054
    rad for code 2 at tt, against -0.020 rad when each interval between
    pulses gets a line of its own (same run). The bench now fits a line to
    the edge times of each interval.

5.1 Phase at an odd ratio
    At M = 15 the ring turns 7.5 times a reference period, so its phase at
    successive injection instants steps by half a period. The lock test
    first compared raw phases and called a good lock unlocked. It now takes
    out the expected half-period step before unwrapping.

5.2 gm/ID in weak inversion
    A 25 mV difference of the drain current overstated gm/ID in weak
    inversion by about 16 %. The tables take the slope of ln(ID) on a 5 mV
    grid.

5.3 Behavioural divider edge a step late
    The digital bridge of the behavioural deck sees the divider's edge at the
    next time point, which acts as a t_align of half a step. A comparator
    that leads by half a step and a 0.5 ps maximum step fix it.
