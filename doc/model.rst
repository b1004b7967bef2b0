.. ----------------------------------------------------------------------------
.. model.rst    equations of the sampled z-domain loop model
.. ----------------------------------------------------------------------------

Loop model
==========

The model (``gumlock.model``) steps the loop once per injection instant,
T_inj = 1 / f_ref = 1.6 ns, as the architecture's section 5 sets out. Its
parameters are fitted at one corner and one ratio from the block benches.
A linearised form of the same equations gives the output phase noise in
closed form, and the time-domain model with seeded noise checks it. Every
noise figure is an estimate.

1. Parameters
-------------

A fit holds the figures below. Resistors and capacitors are already scaled
to the corner. A missing, non-finite or inconsistent field raises
``ModelError`` with the field's name.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Field
     - Unit
     - Meaning
   * - ratio_m, steering
     -
     - Divider ratio M (13 to 16, r = M / 2) and side steering, alternate
       at odd M and same at even M.
   * - band, tunings
     - Hz
     - Free-running frequency f_free(vctrl) of each band. Two points are
       joined by a line, three by a parabola, more by a monotone cubic
       (PCHIP), and the curve runs on straight beyond its end points.
   * - corrections
     - cycles
     - Per-pulse advance of the ring phase against arrival phase, mean and
       two harmonics, for side a and, when alternate, side b.
   * - i_up, i_dn, pfd_reset
     - A, s
     - Pump currents at the lock vctrl, and the width of the PFD's reset
       pulse with aligned inputs, measured at the corner by the PFD reset
       bench.
   * - leakage
     - A
     - Current into vctrl with the pump idle.
   * - r1, c1, c2
     - Ohm, F
     - R1 in series with C1, and C2, from vctrl to ground, read from the
       loop filter block's netlist and scaled for the corner.
   * - t_align, divider_latency
     - s
     - Alignment error (architecture, section 3) and ring edge to fdiv
       edge, which delays ref2 alike.
   * - vmid, vdd, temperature
     - V, C
     - Preset level, supply, and the temperature of R1's noise.

The correction's null is the arrival phase at which the ring settles at
zero detuning, and t_align is measured from it. Where the held runs of the
benches give it (the settled phases against their detunings), the fit
carries it as the correction's settled null, since the fitted two harmonics
only bridge the flat part of the correction about the null (design notes,
note 1.9). Otherwise it is the arrival phase where the whole fitted
correction, its mean included, falls through zero with the steepest slope,
and a correction whose mean lies beyond its swing has no null and is refused.
Its slope g'(0) is the fall of the advance per cycle of arrival phase at the
null, and its peak is the largest excursion of the varying part in radians.

The fit fails when the reset width is missing, not finite, or outside 5 to
400 ps, and when R1, C1 or C2 is missing from the loop filter's netlist,
does not parse, or lacks its scale factor. The pump bench's stimulus
overlaps up and down for 80 ps. That overlap is not the PFD's reset pulse,
and only its share of the bench's offset charge is taken out before the
rest joins the leakage.

2. The step
-----------

theta is the ring's phase error at an instant, in ring cycles, measured
against r times the reference's phase and zero at the injection null. Side
a fires at even instants, side b at odd instants under alternate steering,
and side a at every instant under same-side steering. One step is::

    theta[k+1] = theta[k] + (f_free(vctrl[k]) - r f_ref) T_inj - g_side(k)(theta[k]) + n_ring[k] - r n_ref[k]

    g_side(theta) = -advance_side(null_side + theta)

Where the null is the fitted curve's own zero, g(0) is zero and the ring
settles at the null when it runs at r f_ref. A settled null leaves the
fitted curve's small value there in g(0). In lock the detuning cancels g
at every instant.
The ring runs over the whole step at f_free of vctrl at the step's start.

3. PFD, pump and filter
-----------------------

The ring's total phase Phi(t) advances linearly between instants and jumps
by the advance at an instant while injection is on. fdiv rises each time Phi
crosses a multiple of M, and ref2 rises at 2j T_inj + t_align, both later by
the divider latency. The PFD is tri-state on these edge times. A ref2 edge
sets the up state and an fdiv edge the down state, and both clear
pfd_reset after the later one, so both currents flow for pfd_reset at each
comparison. An edge that finds its state already set, or that comes during
the reset, is lost, which is how the PFD slips cycles far from lock. In lock the error e = theta / f_o +
t_align (ref2 less fdiv, f_o = r f_ref) gives the charge::

    q = -i_dn max(e, 0) + i_up max(-e, 0) + (i_up - i_dn) pfd_reset

The event form gives e from the edges. When the ring is behind (theta < 0)
its fdiv edge comes after the pulse, so e also carries the advance over
f_free, a few ps at most.

The charge that flows within one T_inj centred on an instant is dumped on
C2 at that instant, after the ring's frequency for the step has been taken,
and the filter state x = [v1, v2] then advances exactly over T_inj::

    dv1/dt = (v2 - v1) / (R1 C1)
    dv2/dt = (i - (v2 - v1) / R1) / C2

    x[k+1] = Phi (x[k] + [0, q[k] / C2]) + Gamma leakage + w[k]

Phi and Gamma come from the matrix exponential of the network, with the
leakage a constant input over the step. w[k] is R1's thermal noise. vctrl
and v1 stay within 0 and vdd. Between steps four controls can change.
``band`` picks the tuning curve, ``preset`` holds v1 and vctrl at vmid,
``cp_en`` lets the pump's charge through (the leakage always flows), and
``inj_en`` applies the advance. ``frequency_offset`` adds a fixed shift to
f_free.

4. Equilibrium and lock
-----------------------

The equilibrium is the two-instant cycle of the step. The pump's charge
cancels the leakage over one ref2 period, which fixes e and so theta at the
comparison::

    q(e) + 2 T_inj leakage = 0,    theta_eq = (e - t_align) f_o

vctrl then follows from the two steps of the cycle, with the small ripple
that the dumped charge leaves on the filter. The equilibrium is refused
when the lifted system below has an eigenvalue on or outside the unit
circle.

A trace is locked when, over its last 40 instants (20 ref2 periods), every
ref2 period holds exactly one fdiv edge, theta moves by less than 0.01
cycles and vctrl by no more than the span that keeps the ring inside half
its lock range, and t_align is within T_o / 8 (design review DR-14)::

    span = 0.5 (peak / 2 pi) f_ref / K_vco

fdiv edges are counted between falling ref2 edges, since in lock the rising
edges of fdiv and ref2 coincide. Each failed test gives a reason.

5. Linearised loop
------------------

About the equilibrium the state is s = [psi, v1, v2], with psi = theta + r
phi_ref the output phase. The even instant carries the comparison::

    J_even = | 1 - g'_a   0   K_0 T_inj |      J_odd = | 1 - g'_b   0   K_1 T_inj |
             | d p / C2   Phi           |              | 0          Phi           |

    p = -I_p / f_o,   d = Phi [0, 1]^T

g' is the slope of the side's g at the equilibrium's theta (zero at odd
instants for injection at 312.5 MHz), K the tuning gain at that instant's
vctrl, and I_p the pump current that the sign of e selects. Over one ref2
period::

    s[j+1] = A s[j] + sum over channels of B_c u_c[j],    A = J_odd J_even

B_c has two columns, J_odd b_even and b_odd, for a channel that enters as
b_even at the even instant and b_odd at the odd one.

6. Noise sources
----------------

Each source drives one or more sequences w[k] at the injection rate. The
table below gives how each enters and its one-sided density S_w(f).

.. list-table::
   :header-rows: 1
   :widths: 18 34 48

   * - Source
     - Input (b_even, b_odd)
     - Density of the sequence
   * - ring
     - phase gained in a step, [1, 0, 0] at both
     - (ring_white + ring_flicker / f sinc^2(f T_inj)) T_inj^2
   * - bias
     - as the ring
     - (bias_white + bias_flicker / f sinc^2(f T_inj)) T_inj^2
   * - reference
     - phase of the instants, [g' r, -r p d / C2] and [g'_b r, 0, 0]
     - walk T_inj^2 / (4 sin^2(pi f T_inj)) + floor, in cycles^2
   * - injection
     - timing of the instants, [-g' f_o, 0, 0] at both
     - 2 injection_jitter^2 T_inj
   * - pump
     - charge, [0, d / C2] at the even instant only
     - pump_white tau T_inj + pump_flicker tau^2 / f
   * - pump (R1)
     - filter state, [0, L] at both
     - 2 T_inj for each column of L, L L^T the covariance of R1's 4kT R1
   * - outbuf
     - added at the output
     - 2 (2 pi f_o outbuf_jitter)^2 / f_o

The reference's phase noise is the assumed source, -130 dBc/Hz at 10 kHz
falling at 20 dB a decade to a floor of -150 dBc/Hz, so walk = 2 10^-13
(10^4)^2 rad^2 Hz and floor = 2 10^-15 rad^2/Hz. ``tau = 2 pfd_reset + |e|`` is
the time for which a pump current flows at each comparison. The covariance
of R1's noise over one step follows from Van Loan's matrix exponential.

7. Spectrum and jitter
----------------------

The output is psi at the comparison instants, sampled at 312.5 MHz. With
H_c(F) = C (zI - A)^-1 B_c, z = exp(j 2 pi F 2 T_inj), and v(f) = [1, exp(j 2
pi f T_inj)], the one-sided spectrum of each source is::

    S_phi(F) = (2 pi)^2 sum over channels, m = 0, 1 of |H_c(F) v(F_m)|^2 S_w(|F_m|),    F_m = F + m / (2 T_inj)

where ``|F_m|`` is taken within the band of the injection rate. The second term
is the alias that the lifting folds in. Spectra run up to 156.25 MHz. The
jitter integral is::

    sigma_t = sqrt(integral of S_phi from 10 kHz to 100 MHz) / (2 pi f_o)

with S_phi taken as a power law between points, which integrates exactly.
The budget adds the sources in power, and gives the total with and without
the reference. ``against_budget`` pairs each source's figure with its line
in the architecture's jitter budget at 5.0 GHz, among them 0.3 ps for the
charge pump and R1 (the source pump).

8. Comparison of injection rates
--------------------------------

The half-integral gain is the integrated phase noise at 4.6875 GHz with one
pulse on side a every ref2 period (312.5 MHz injection at ratio 15) over that
with the alternate pulses at 625 MHz, in dB. With the tracking loop made
negligible and a slope g' of 0.066 a pulse, white ring noise gives 3.07 dB
over 10 kHz to 100 MHz. The tracking loop takes part of it (design review
DR-12).

9. Time-domain check
--------------------

``simulated_spectrum`` runs the event-form loop from equilibrium with one
source at a time, seeded noise (numpy's default generator), and flicker
noise from a bank of first-order sections three a decade. It samples psi at
the comparison instants and takes Welch's estimate. The test holds each of
the ring, reference, pump and injection spectra within 1.5 dB of the closed
form, averaged over 1 to 10 MHz and over 10 to 100 MHz.

10. Tracking loop figures
-------------------------

The tracking loop alone has the open-loop gain::

    L(s) = (I_p / 2 pi) Z(s) (2 pi K / s) / M

    Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2)))

with I_p the mean of the up and down currents and K the band's gain at the
lock vctrl. The bench's ``tracking_loop`` gives the frequency where |L|
falls through one, and the phase margin 180 degrees + arg L there. With
C1 = 15 C2 the zero and the pole lie a factor of 4 either side of their
geometric mean, and a loop whose gain is one there has 61.9 degrees of
margin.

11. Injection figures and the code rule
---------------------------------------

The injection alone decays a phase error by (1 - g'(0)) a pulse, so its
corner is::

    f_inj = -ln(1 - g'(0)) f_ref / (2 pi)

which is 16.2 MHz for g'(0) = 0.15 at 625 MHz. The PFD's static error e_0
is the error at which the pump's charge cancels the leakage over a ref2
period, the up and down mismatch over the reset pulse included, as in the
equilibrium of section 4. The tracking loop then holds the ring at the
arrival phase::

    phi_s = null + (e_0 - t_align) f_o

so t_align - e_0 is the whole alignment error. The static correction is
the whole correction, mean included, at phi_s, and the static f_ref spur
estimate is::

    spur = 20 log10(|2 pi advance(phi_s)| / 2 pi)  dBc

so that 0.063 rad gives -40 dBc. ``injection_figures`` gives g'(0), the
corner, the static correction and the spur of a fit, the worst of its
sides. The code rule (``code_rule``) takes each measured pw code's
correction and t_align with e_0, and returns the largest code whose spur
is -40 dBc or lower. It fails when no code is.

The code rule at the advance (``code_rule_at_advance``) takes each code's
static correction at the monitor's advance, from held runs there (section
13), one a ratio, and returns the largest code whose worst ratio gives -40
dBc or lower. It fails when no code does. The model bench starts it from
the code recorded for the corner (7 at tt, 3 at ss and ff) and steps down,
taking the sweeps that the rule at the alignment already ran where they
exist. The PFD mode's figures (lock, jitter, cold start) stay on the code
that the rule at the alignment keeps, and the monitor's on the code that
the rule at the advance keeps, from the sweeps of that code.

12. Injection-phase-error monitor
---------------------------------

In lock the PFD's pump is off (``cp_en``) and the bang-bang pump drives the
filter's zero node (``bb_en``). At each instant k at which a pulse fires the
sampler decides whether it lands early against its threshold::

    early[k] = theta[k] + f_o j[k] + s(k) sampler_offset f_o < sampler_theta

sampler_theta is the threshold in ring cycles from the side's null, negative
on the correction's early side, and sampler_offset the sampler's
time-referred offset. j[k] is the injection's timing jitter of the instant,
which moves the sampler's clock with the switches. s(k) is +1 on side a and -1 on side b under alternate
steering, since side b reads the tap with its inputs swapped, and +1 at
every instant under same-side steering. The decision of instant k steers
the pump over the step of instant k + bb_latency, and its charge lands on
C1 at that instant, before the filter steps::

    v1 <- v1 + sign(k - bb_latency) i_bb T_inj / C1,    sign = +1 when early, -1 when late

An early pulse raises vctrl, so the ring runs faster and its pulses land
later. The controls ``early_a`` and ``early_b`` hold the last decision of the
even and the odd instant. A fit holds the monitor when it carries both
sampler_theta and i_bb, and a loop with ``bb_en`` on a fit without them
fails. The table below lists the monitor's fields.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Field
     - Unit
     - Meaning
   * - sampler_theta
     - cycles
     - Threshold from the null, within half a cycle of it.
   * - sampler_offset
     - s
     - Added on side a and taken off on side b.
   * - i_bb
     - A
     - Bang-bang pump current into the zero node.
   * - bb_latency
     - instants
     - From a decision to the pump it steers, 0 to 4 (1 by default).

``monitor_run`` starts the loop at the PFD's equilibrium (section 4), turns
the PFD's pump off and the bang-bang pump on, and runs 5000 instants
(8 us). Over the last 1000 instants it takes, for the even and the odd
instants apart, the range of theta. The dither is the wider range in
seconds, peak to peak. The pull-in ends at the first instant after which
theta stays within its parity's range widened by 0.1 ps on each side, and
the first crossing is the first decision that differs from the first. The
run is locked when the lock verdict of section 4 holds over its last 40
instants, its decisions are not all on one side, and its pull-in ends
before the window.

13. Pulse geometry and the correction at the advance
----------------------------------------------------

The advance of a pulse is the pulled output's natural fall less the
switches' turn-on. The turn-on is the 50 % rise of inj_clk, the replica of
the switch-gate drive, or of the side's own gate drive in a run without it.
The pulled output is p1 for side a and n1 for side b, and it falls where the
differential output of cell 1 crosses zero downward for side a and upward
for side b. Its natural fall is the mean of its last three falls at least a
quarter period before the turn-on, each carried forward by whole free
periods to the fall nearest the turn-on. Advance and arrival phase a move
together, so over a run's pulses::

    K = advance + a T   (mod T)

is a constant of the ring and the injector, and a run whose K spreads by
more than 2 ps is refused. The sampler's threshold is the arrival phase
whose advance is the sampler's aperture::

    a* = (K - aperture) / T   (mod 1)

The aperture is the sampler's block bench (benches/blocks/sampler.sp)
figure aperture_ps at the corner, read only from a log that reports no
failed pulse, no decision out of order and both ramp directions
bracketed. The bang-bang current i_bb is the mean of the up and down
currents that the bang-bang pump's block bench (benches/blocks/bbpump.sp)
reports with the zero node at half the supply (iup_na_mid, idn_na_mid),
from a log with no failed check. The bench's loop over the zero node's
levels is cut to that level, a third of its CPU. A missing bench, figure
or level loop fails the model bench. Each side's threshold comes from the
sweep's pulses, and the model takes their mean less the fit's null as
sampler_theta and half their difference as sampler_offset. Ratio 7 takes
both terms between 6.5 and 7.5.

The correction there comes from a held run. The free run reads the
detuning to about 0.002 of a cycle a pulse, so vctrl is held with the ring
about 0.0045 of a cycle a pulse slow (0.002 to 0.009, which a second free
run sets where the first lands outside, and any slow ring after it). The first of 12 pulses lands 0.03
of a cycle after the threshold, where the correction is smaller than the
detuning, and the pulses walk earlier through the threshold to the phase
where the correction meets the detuning. The pulses whose advance lies
within 4 ps of the aperture, at least three of them, on both sides of it or
reaching within 1 ps of it, give the correction c* and its slope at the
aperture, through a line, or through a parabola where five or more lie
there, since the correction bends up from its flat part::

    c* = c(aperture),    g' = T dc/d advance (aperture)

since a later fall is an earlier arrival. The static spur estimate is
20 log10 |c*| dBc, as in section 11. A run whose pulses stop short of the
aperture, or whose slope there lies outside 0 to 1, is refused. A run
whose pulses all stop more than 1 ps short of the aperture is made again
with the ring detuned twice as far and the first pulse half as far after
the threshold. A ratio
between two measured ones takes the correction and the slope linear in the
ring period.

The swept curve only bridges the flat part about the null, so neither its
value nor its slope at the threshold is taken. ``slope_matched`` gives each
side's correction the held run's slope g'* and correction c* at the
threshold by adding::

    d sin(2 pi (phase - a*)) + (c* - c(a*)),    d = (-g'* - dc/da(a*)) / 2 pi

The sine leaves the value at the threshold where it was, the constant moves
it to c*, and the null keeps its label. The monitor's run takes that fit.
The fitted harmonics then act only between the PFD's equilibrium and the
threshold, during the pull-in.

After each held run the bench notes where a parabola through all of its
pulses reaches a slope of 0.2, or the largest slope it shows, as a guide
for the sampler's aperture.

14. Monitor figures
-------------------

The model bench makes held runs at the advance at 6.5, 7.5 and 8, and takes
ratio 7 between 6.5 and 7.5, linear in the ring period, as it does for the
fit. It prints the figures below at each ratio (names end in ``_6p5``,
``_7``, ``_7p5`` and ``_8``).

.. list-table::
   :header-rows: 1
   :widths: 34 12 54

   * - Figure
     - Unit
     - Meaning
   * - monitor_pull_in_us
     - us
     - Pull-in from the PFD's equilibrium to the threshold (model).
   * - monitor_dither_ps
     - ps
     - Dither peak to peak in lock (model).
   * - monitor_locked
     -
     - 1 when the monitor's run is locked (model).
   * - sampler_theta
     - cycles
     - Threshold from the fit's null, from the sweep's pulses.
   * - spur_advance_dbc
     - dBc
     - Static f_ref spur estimate of the correction at the advance.
   * - slope_advance
     - a pulse
     - Slope g' of the correction at the advance, from the held run.
   * - correction_advance
     - cycles
     - Static correction at the advance.

The worst over the four ratios is printed without a suffix, and the design
rows of signoff/gumlock.toml read it, as the table below lists.

.. list-table::
   :header-rows: 1
   :widths: 26 22 16 36

   * - Row
     - Figure
     - Limit
     - Worst over the ratios
   * - monitor_pull_in
     - model.monitor_pull_in
     - 1.6 us or less
     - longest pull-in
   * - monitor_dither
     - model.monitor_dither
     - 0.7 ps or less
     - largest dither
   * - slope_advance
     - model.slope_advance
     - 0.2 or more
     - lowest slope at the advance
   * - spur_advance
     - model.spur_advance
     - -40 dBc or less
     - highest spur at the advance

The bench also prints the code that the rule at the advance keeps
(``pw_code_advance``), the aperture (``sampler_aperture_ps``), the
bang-bang current (``bb_current_ua``) and ``monitor_locked``, 1 when the
runs at all four ratios lock.

The loop bench makes held runs at the advance at 7.5 and 8 in its own
folder, without the bang-bang pump's bench, whose current its figures do
not take. Its jitter rows take at each ratio the slope that the reference
steps show, or the slope at that ratio's advance where that is lower (8
takes the steps' share of 7.5, as before). The model's own slope at its
equilibrium still bounds the slope from above, since the linearised loop
only takes a slope down.

15. Monitor figures of the recorded runs
----------------------------------------

The figures below come from standalone runs of ``signoff sim
signoff/gumlock.toml model --corner tt`` (and ``--corner ss``, ``--corner
ff``) on the working tree of 2026-12-23, model on schematic held runs. The
rule at the alignment kept code 6 at tt and code 3 at ss and ff for the PFD
mode, and the rule at the advance kept code 7 at tt and code 3 at ss and ff
for the monitor. The run at tt was started before the sampler's netlist
took its stated design aperture (0.86 ps), which is its only difference
and which the model does not read. The table below gives what the block
benches gave and the CPU that each run took.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - sampler aperture (ps)
     - 0.06
     - 1.45
     - -0.49
   * - bang-bang current (uA)
     - 0.267
     - 0.300
     - 0.264
   * - model bench CPU (s)
     - 742
     - 745
     - 985

The monitor's figures at each corner and ratio are listed below, ratio 7
between 6.5 and 7.5.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner, ratio
     - Pull-in (us)
     - Dither (ps)
     - Slope
     - Spur (dBc)
     - Correction
     - Locked
   * - tt, 6.5
     - 0.413
     - 2.69
     - 0.101
     - -52.5
     - 0.00238
     - 1
   * - tt, 7
     - 0.443
     - 2.39
     - 0.106
     - -53.7
     - 0.00206
     - 1
   * - tt, 7.5
     - 0.474
     - 2.23
     - 0.111
     - -55.0
     - 0.00178
     - 1
   * - tt, 8
     - 0.483
     - 2.05
     - 0.111
     - -55.4
     - 0.00169
     - 1
   * - ss, 6.5
     - 0.715
     - 1.76
     - 0.109
     - -51.6
     - 0.00262
     - 1
   * - ss, 7
     - 0.725
     - 1.67
     - 0.105
     - -52.6
     - 0.00234
     - 1
   * - ss, 7.5
     - 0.600
     - 1.99
     - 0.102
     - -53.6
     - 0.00210
     - 1
   * - ss, 8
     - 0.680
     - 1.88
     - 0.097
     - -55.2
     - 0.00174
     - 1
   * - ff, 6.5
     - 0.614
     - 3.42
     - 0.094
     - -55.2
     - 0.00173
     - 0
   * - ff, 7
     - 0.502
     - 2.92
     - 0.103
     - -54.7
     - 0.00185
     - 0
   * - ff, 7.5
     - 0.394
     - 2.81
     - 0.111
     - -54.2
     - 0.00195
     - 0
   * - ff, 8
     - 0.432
     - 3.61
     - 0.095
     - -56.0
     - 0.00158
     - 0

The pull-in (0.48, 0.72 and 0.61 us at worst) and the spur at the advance
(-52.5, -51.6 and -54.2 dBc at worst) meet their rows at every corner. The
slope at the advance (0.101, 0.097 and 0.094 at worst) and the dither
(2.69, 1.99 and 3.61 ps) miss theirs, and at ff the phase moves by more
than 0.01 of a cycle over the lock window, so no ratio is locked there.
With apertures within 1.5 ps of the switches' turn-on the threshold lies at
the foot of the correction's rise. At ff the held runs of 7.5 and 8 first
stopped 1.5 and 4.1 ps short of the aperture and were run again twice as
fast.

The held runs that walk on past the threshold show where the slope reaches
0.2. At ff the faster run of 7.5 reaches it by +5.5 ps of advance, at a
correction of 0.0064 (-43.9 dBc). Runs of the same deck at a larger
detuning (tt and ss, 7.5, codes 7 and 3, one run each, not part of the
bench) gave at tt a slope of 0.205 at an advance of 6 ps (-43.8 dBc),
0.237 at 8 ps (-41.5 dBc) and 0.240 at 10 ps (-39.5 dBc), and at ss no more
than about 0.19 at any advance up to 19 ps, with corrections of 0.005 to
0.016 there. At tt the model gives, with a slope of 0.2 and the measured
threshold, a dither of 1.03 ps at 0.267 uA and 0.55 ps at 0.15 uA, with
pull-ins of 0.72 and 1.29 us.

Most of the CPU goes to the sweeps of the codes that the rule at the
alignment runs (about 270 s at tt, two codes, and 180 s at ff), the held
runs at the advance with their free runs (about 210 s at tt and 460 s at
ff, with its two faster runs) and the bang-bang pump's bench (130 to 150
s), against 6 minutes a corner. These are the wall times of each run's
decks, one ngspice at a time.
