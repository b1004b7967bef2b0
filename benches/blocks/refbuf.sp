* cells: refbuf outbuf BUFx4_ASAP7_75t_L INVx1_ASAP7_75t_L
* ----------------------------------------------------------------------------
* refbuf.sp    reference buffer delay, edges and supply current
* ----------------------------------------------------------------------------

* Newton tolerances
* The kit cells' parasitic networks stall Newton at the default abstol, so
* abstol and vntol are relaxed. Currents here are microamps.
.option abstol=1e-10 vntol=1e-5

Vdd     vdd       0 {vdd}
Vbench  vdd_bench 0 {vdd}
Vcopy   vdd_copy  0 {vdd}
Vref    ref_src   0 pulse(0 {vdd} 0.4n 20p 20p 780p 1.6n)

Xref_drv  0 vdd_bench ref_src ref_in BUFx4_ASAP7_75t_L
Xrefbuf   vdd 0 ref_in ref ref_n refbuf

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* The outbuf copy at the head of the ref2 path takes ref and ref_n, on a
* supply of its own for its power. On ref, injgen adds its clock inverter
* and the first inverters of its two delay lines.

Xrefcopy      vdd_copy 0 ref ref_n ref_copy outbuf
Xclock_load   0 vdd_bench ref ref_b INVx1_ASAP7_75t_L
Nstart_n      line_s ref 0 0 nmos_lvt l=20n nfin=1
Nstart_p      line_s ref vdd_bench vdd_bench pmos_lvt l=20n nfin=1
Nend_n        line_e ref 0 0 nmos_lvt l=20n nfin=1
Nend_p        line_e ref vdd_bench vdd_bench pmos_lvt l=20n nfin=1

Cref_in   ref_in   0 {4f*wire_scale}
Cref      ref      0 {2f*wire_scale}
Cref_n    ref_n    0 {1f*wire_scale}
Cref_copy ref_copy 0 {1f*wire_scale}
Cline_s   line_s   0 {1f*wire_scale}
Cline_e   line_e   0 {1f*wire_scale}

.control
tran 2p 5.3n

let half = mean(v(vdd))/2
let low  = mean(v(vdd))/5
let high = mean(v(vdd))*4/5

meas tran delay_rise  trig v(ref_in) val=$&half rise=2 targ v(ref)   val=$&half rise=2
meas tran delay_fall  trig v(ref_in) val=$&half fall=2 targ v(ref)   val=$&half fall=2
meas tran comp_fall   trig v(ref)    val=$&half rise=2 targ v(ref_n) val=$&half fall=2
meas tran comp_rise   trig v(ref)    val=$&half fall=2 targ v(ref_n) val=$&half rise=2
meas tran in_rise     trig v(ref_in) val=$&low  rise=2 targ v(ref_in) val=$&high rise=2
meas tran out_rise    trig v(ref)    val=$&low  rise=2 targ v(ref)    val=$&high rise=2
meas tran out_fall    trig v(ref)    val=$&high fall=2 targ v(ref)    val=$&low  fall=2
meas tran supply_current avg i(Vdd) from=2.01n to=5.21n
meas tran copy_current avg i(Vcopy) from=2.01n to=5.21n

let delay_rise_ps = delay_rise*1e12
let delay_fall_ps = delay_fall*1e12
let comp_fall_ps  = comp_fall*1e12
let comp_rise_ps  = comp_rise*1e12
let in_rise_ps    = in_rise*1e12
let out_rise_ps   = out_rise*1e12
let out_fall_ps   = out_fall*1e12
let power_uw      = -supply_current*mean(v(vdd))*1e6
let copy_uw       = -copy_current*mean(v(vdd))*1e6
echo "refbuf_delay_rise_ps = $&delay_rise_ps"
echo "refbuf_delay_fall_ps = $&delay_fall_ps"
echo "ref_to_ref_n_fall_ps = $&comp_fall_ps"
echo "ref_to_ref_n_rise_ps = $&comp_rise_ps"
echo "ref_in_rise_20_80_ps = $&in_rise_ps"
echo "ref_rise_20_80_ps = $&out_rise_ps"
echo "ref_fall_20_80_ps = $&out_fall_ps"
echo "refbuf_power_uw = $&power_uw"
echo "refcopy_power_uw = $&copy_uw"
echo run_complete
.endc
