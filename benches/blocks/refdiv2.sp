* cells: refdiv2 BUFx4_ASAP7_75t_L BUFx2_ASAP7_75t_L DFFHQNx1_ASAP7_75t_L
* ----------------------------------------------------------------------------
* refdiv2.sp    reset, toggling and output skew of the divider
* ----------------------------------------------------------------------------
* The reference edges reach refdiv2 through a kit BUFx4 in place of the
* outbuf copy that drives it in the top. rst_n is held low over the first two
* rising edges and released while ref is high, before the third, so ref2
* first rises at the third.

* Newton tolerances
* The kit cells' parasitic networks stall Newton at the default abstol, so
* abstol and vntol are relaxed. Currents here are microamps.
.option abstol=1e-10 vntol=1e-5

Vdd     vdd       0 {vdd}
Vbench  vdd_bench 0 {vdd}
Vref    ref_src   0 pulse(0 {vdd} 0.4n 20p 20p 780p 1.6n)
Vrst    rst_src   0 pwl(0 0 2.6n 0 2.62n {vdd})

Xref_drv  0 vdd_bench ref_src ref   BUFx4_ASAP7_75t_L
Xrst_drv  0 vdd_bench rst_src rst_n BUFx2_ASAP7_75t_L
Xrefdiv2  vdd 0 ref rst_n ref2 ref2_n refdiv2

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* ref2 carries the PFD and logic clock pins, a stand-in for the injgen flop's
* data pin and three wires. ref2_n carries one clock pin and one wire.

Xpfd_load     0 vdd_bench ref2   vdd_bench pfd_qn   DFFHQNx1_ASAP7_75t_L
Xlogic_load   0 vdd_bench ref2   vdd_bench logic_qn DFFHQNx1_ASAP7_75t_L
Xinjgen_load  0 vdd_bench ref    ref2      side_qn  DFFHQNx1_ASAP7_75t_L
Xcomp_load    0 vdd_bench ref2_n vdd_bench comp_qn  DFFHQNx1_ASAP7_75t_L

Cref     ref     0 {2f*wire_scale}
Crst_n   rst_n   0 {1f*wire_scale}
Cref2    ref2    0 {3f*wire_scale}
Cref2_n  ref2_n  0 {1f*wire_scale}

.control
tran 2p 8.6n

let vdd_value = mean(v(vdd))
let half      = vdd_value/2

* reset state
meas tran reset_ref2   max v(ref2)   from=0.2n to=2.6n
meas tran reset_ref2_n min v(ref2_n) from=0.2n to=2.6n

* toggling
meas tran clock_to_rise  trig v(ref) val=$&half rise=3 targ v(ref2)   val=$&half rise=1
meas tran clock_to_fall  trig v(ref) val=$&half rise=4 targ v(ref2)   val=$&half fall=1
meas tran skew_rise      trig v(ref2_n) val=$&half fall=1 targ v(ref2) val=$&half rise=1
meas tran skew_fall      trig v(ref2_n) val=$&half rise=1 targ v(ref2) val=$&half fall=1
meas tran ref2_period    trig v(ref2) val=$&half rise=1 targ v(ref2) val=$&half rise=2
meas tran ref2_high      trig v(ref2) val=$&half rise=1 targ v(ref2) val=$&half fall=1
meas tran supply_current avg i(Vdd) from=5.21n to=8.41n

let reset_ref2_vdd   = reset_ref2/vdd_value
let reset_ref2_n_vdd = reset_ref2_n/vdd_value
let clock_to_rise_ps = clock_to_rise*1e12
let clock_to_fall_ps = clock_to_fall*1e12
let skew_rise_ps     = skew_rise*1e12
let skew_fall_ps     = skew_fall*1e12
let ref2_period_ns   = ref2_period*1e9
let duty_pct         = 100*ref2_high/ref2_period
let power_uw         = -supply_current*vdd_value*1e6
echo "reset_ref2_max_vdd = $&reset_ref2_vdd"
echo "reset_ref2_n_min_vdd = $&reset_ref2_n_vdd"
echo "ref_to_ref2_rise_ps = $&clock_to_rise_ps"
echo "ref_to_ref2_fall_ps = $&clock_to_fall_ps"
echo "skew_at_ref2_rise_ps = $&skew_rise_ps"
echo "skew_at_ref2_fall_ps = $&skew_fall_ps"
echo "ref2_period_ns = $&ref2_period_ns"
echo "ref2_duty_pct = $&duty_pct"
echo "refdiv2_power_uw = $&power_uw"
echo run_complete
.endc
