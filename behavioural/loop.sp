gumlock behavioural loop
* ----------------------------------------------------------------------------
* loop.sp    behavioural settling run of the tracking loop
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Fitted parameters
* ----------------------------------------------------------------------------

* ring free-running law
.param f0           = 4.6875g
.param v0           = 0.35
.param kvco         = 2.8g

* injection correction
.param g_peak       = 0.07
.param phi_null     = 0
.param inj_width    = 10p

* steering and divider
.param steer_alt    = 1
.param m            = 15

* phase detector and charge pump
.param t_rst        = 50p
.param icp_up       = 20u
.param icp_dn       = 20u

* loop filter
.param r1           = 5k
.param c1           = 40p
.param c2           = 2.7p
.param res_scale    = 1
.param cap_scale    = 1

* reference and alignment
.param fref         = 625meg
.param t_align      = 0

* ----------------------------------------------------------------------------
* Run settings
* ----------------------------------------------------------------------------

* start state
.param phase_offset = 0.25
.param vctrl_offset = 0

* time and step
.param t_first      = 200p
.param t_stop       = 300n
.param t_max        = 0.5p

* lock test
.param lock_periods = 20
.param phase_tol    = 0.01

* ----------------------------------------------------------------------------
* Derived values
* ----------------------------------------------------------------------------

.param two_pi       = 6.283185307179586
.param ratio        = {m/2}
.param fnom         = {ratio*fref}
.param g_cycles     = {g_peak/two_pi}
.param phi_pfd      = {phi_null + fnom*t_align}
.param detune_eq    = {g_cycles*sin(two_pi*fnom*t_align)*fref}
.param vctrl_eq     = {v0 + (fnom + detune_eq - f0)/kvco}
.param vctrl_0      = {vctrl_eq + vctrl_offset}
.param theta_0      = {phi_pfd + phase_offset}
.param vctrl_span   = {0.5*g_cycles*fref/kvco}

.func frac(x) {x - floor(x)}

.csparam t_stop       = {t_stop}
.csparam t_max        = {t_max}
.csparam t_first      = {t_first}
.csparam t_ref        = {1/fref}
.csparam lock_periods = {lock_periods}
.csparam phase_tol    = {phase_tol}
.csparam vctrl_span   = {vctrl_span}
.csparam phi_pfd      = {phi_pfd}

* ----------------------------------------------------------------------------
* Digital models
* ----------------------------------------------------------------------------

* XSPICE gates default to 1 ns, so every delay here is set to 1 ps.
.model to_logic    adc_bridge(in_low=0.49 in_high=0.51 rise_delay=1p fall_delay=1p)
.model to_analog   dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)
.model half        d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=1p fall_delay=1p)
.model inverter    d_inverter(rise_delay=1p fall_delay=1p)
.model width_delay d_inverter(rise_delay={inj_width} fall_delay={inj_width})
.model buffer      d_buffer(rise_delay=1p fall_delay=1p)
.model gate        d_and(rise_delay=1p fall_delay=1p)
.model reset_gate  d_and(rise_delay={t_rst} fall_delay=1p)
.model flop        d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model high        d_pullup(load=0)

* ----------------------------------------------------------------------------
* Reference and divide-by-2
* ----------------------------------------------------------------------------

Vref refv 0 PULSE(0 1 {t_first} 0.01p 0.01p {0.5/fref-0.01p} {1/fref})
Aref [refv] [ref] to_logic

Aref2 ref ref2 half

* ----------------------------------------------------------------------------
* Injection generator
* ----------------------------------------------------------------------------

* pulse from each rising edge
Awidth ref ref_late width_delay
Apulse [ref ref_late] pulse gate

* side latched on the falling edge
Aref_n ref ref_n inverter
Aside ref2 ref_n null null side side_n flop

Ainj [pulse side] [pulsev sidev] to_analog

* ----------------------------------------------------------------------------
* Ring in the phase domain
* ----------------------------------------------------------------------------

* detuning from the reference grid
Bdetune detune 0 V = {f0} + {kvco}*(v(vctrl) - {v0}) - {fnom}

* phase error against the grid, in ring cycles
Btheta 0 theta I = v(detune)
Ctheta theta 0 1 ic={theta_0}

* The phase is held while the reference is high, so the correction is taken
* from the phase at the injection instant and not from the phase it moves.
Bheld 0 held I = (1 - v(refv))*(v(detune) + 1e11*(v(theta) - v(held)))
Cheld held 0 1 ic={theta_0}

* ring phase at the injection instant
Bphase phase 0 V = v(held) + frac({ratio}*floor((time - {t_first})*{fref} + 0.5))

* Side b sees side a's correction half a ring period later.
Binject 0 theta I = -v(pulsev)*{g_cycles/inj_width}
+ * sin(2*pi*(v(phase) + 0.5*{steer_alt}*v(sidev) - {phi_null}))

* ----------------------------------------------------------------------------
* Divider by M
* ----------------------------------------------------------------------------

* The ring phase only advances while the pulse is wider than g_cycles/fnom,
* so the output cannot fall back across an edge under injection.
Bdivide fdivv 0 V = frac((time + {t_max/2} - {t_first})*{fref/2} + (v(theta) - {phi_pfd})/{m}) < 0.5 ? 1 : 0
Afdiv [fdivv] [fdiv_raw] to_logic

* The bridge sees an edge at the first time point after it, half a step late
* on average, so the comparator leads by half a step. The buffer matches the
* divide-by-2 in the ref2 path.
Amatch fdiv_raw fdiv buffer

* ----------------------------------------------------------------------------
* Tri-state phase detector
* ----------------------------------------------------------------------------

Aone one high
Aup one ref2 null reset up up_n flop
Adn one fdiv null reset dn dn_n flop
Areset [up dn] reset reset_gate

* ----------------------------------------------------------------------------
* Charge pump and loop filter
* ----------------------------------------------------------------------------

Apump [up dn] [upv dnv] to_analog
Bpump 0 vctrl I = {icp_up}*v(upv) - {icp_dn}*v(dnv)

R1 vctrl vc1 {r1*res_scale}
C1 vc1 0 {c1*cap_scale} ic={vctrl_0}
C2 vctrl 0 {c2*cap_scale} ic={vctrl_0}

.options reltol=1e-6 vntol=1e-9 abstol=1e-15 method=trap

* ----------------------------------------------------------------------------
* Run and measures
* ----------------------------------------------------------------------------

.control
tran $&t_ref $&t_stop $&t_first $&t_max uic

* vctrl over the lock window
let lock_start = t_stop - lock_periods*t_ref
let vctrl_final = v(vctrl)[length(v(vctrl)) - 1]
let outside = time lt lock_start
let vctrl_high = vecmax(v(vctrl) + outside*(vctrl_final - v(vctrl)))
let vctrl_low = vecmin(v(vctrl) + outside*(vctrl_final - v(vctrl)))
let vctrl_swing = vctrl_high - vctrl_low

* The grid starts at the first reference edge and steps one reference period,
* so each sample is the phase just before its injection pulse.
linearize v(theta)
let errors = v(theta) - phi_pfd
let count = length(errors)
let window = errors[count - lock_periods - 1, count - 1]
let final_error = mean(window)
let phase_span = vecmax(window) - vecmin(window)
let locked = (phase_span lt phase_tol) and (tran1.vctrl_swing lt vctrl_span)

* last instant outside the tolerance
let settle_index = 0
let index = 0
while index lt count
  if abs(errors[index] - final_error) ge phase_tol
    let settle_index = index + 1
  end
  let index = index + 1
end
let settle_ns = settle_index*t_ref*1e9

* figures
let phase_error_pct = final_error*100
let phase_span_pct = phase_span*100
let vctrl_final = tran1.vctrl_final
let vctrl_swing_mv = tran1.vctrl_swing*1e3
echo "locked = $&locked"
echo "settle_ns = $&settle_ns"
echo "vctrl_final = $&vctrl_final"
echo "phase_error_pct = $&phase_error_pct"
echo "phase_span_pct = $&phase_span_pct"
echo "vctrl_swing_mv = $&vctrl_swing_mv"
echo run_complete
.endc

.end
