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
