* cells: bias loopfilter
* ----------------------------------------------------------------------------
* bias.sp    bias start-up, currents, vmid preset and disable
* ----------------------------------------------------------------------------

* Supply ramp and enable
* en comes from a source with a 100 ps fall. A kit buffer's extracted
* network, or a 20 ps fall at ss -40 C, ends the run with a time step too
* small at that edge.
Vdd     vdd     0   pwl(0 0 20n {vdd})
Ven     en      0   pwl(0 0 20n {vdd} 2500n {vdd} 2500.1n 0)

* Device under test
Xbias   vdd 0 en ibias_cp ibias_ring vmid bias
Cw_en   en   0 {1f*wire_scale}
Cw_vmid vmid 0 {1f*wire_scale}

* Loads
* ibias_cp is the pump's up current, whose node sits near vctrl, so it is
* held at vdd/2 here. The ring branch feeds a diode.
Vm_cp   ibias_cp   cp_node    0
Bcp     cp_node    0          v = v(vdd) / 2
Vm_ring ibias_ring ring_diode 0
Nring   ring_diode ring_diode 0 0 nmos_lvt l=40n nfin=8
Cw_cp   cp_node    0 {1f*wire_scale}
Cw_ring ring_diode 0 {1f*wire_scale}

* Preset path into the loop filter
Npre_n  vmid vdd vctrl 0   nmos_lvt l=20n nfin=16
Npre_p  vmid 0   vctrl vdd pmos_lvt l=20n nfin=16
Xlf     vctrl 0 loopfilter
Cw_vctrl vctrl 0 {1f*wire_scale}

.ic v(vctrl)=0 v(xlf.zero)=0

.control
tran 0.1n 2700n uic

* Settled values
meas tran ibias_cp_ua   avg i(Vm_cp)   from=2400n to=2490n
meas tran ibias_ring_ua avg i(Vm_ring) from=2400n to=2490n
meas tran vmid_v        avg v(vmid)    from=2400n to=2490n
meas tran supply_ua     avg i(Vdd)     from=2400n to=2490n
meas tran vdd_v         avg v(vdd)     from=2400n to=2490n
meas tran half_v        avg v(xbias.half) from=2400n to=2490n
let ibias_cp_ua   = ibias_cp_ua * 1e6
let ibias_ring_ua = ibias_ring_ua * 1e6
let power_uw      = -supply_ua * 1e6 * vdd_v
let vmid_error_mv = (vmid_v - vdd_v / 2) * 1e3
print ibias_cp_ua ibias_ring_ua vmid_v vmid_error_mv power_uw

* Start-up and preset settling, from the end of the supply ramp
let cp_error    = abs(i(Vm_cp) / ibias_cp_ua * 1e6 - 1)
let ring_error  = abs(i(Vm_ring) / ibias_ring_ua * 1e6 - 1)
let vctrl_error = abs(v(vctrl) - vmid_v)
let zero_error  = abs(v(xlf.zero) - vmid_v)
meas tran startup_ns      when cp_error=0.01    fall=last
meas tran startup_ring_ns when ring_error=0.01  fall=last
meas tran vctrl_settle_ns when vctrl_error=0.005 fall=last from=20n to=2490n
meas tran c1_settle_ns    when zero_error=0.005  fall=last from=20n to=2490n
let startup_ns      = (startup_ns - 20n) * 1e9
let startup_ring_ns = (startup_ring_ns - 20n) * 1e9
let vctrl_settle_ns = (vctrl_settle_ns - 20n) * 1e9
let c1_settle_ns    = (c1_settle_ns - 20n) * 1e9
print startup_ns startup_ring_ns vctrl_settle_ns c1_settle_ns

* Disabled
meas tran off_cp_na   avg i(Vm_cp)   from=2650n to=2700n
meas tran off_ring_na avg i(Vm_ring) from=2650n to=2700n
meas tran off_supply_na avg i(Vdd)   from=2650n to=2700n
let off_cp_na     = off_cp_na * 1e9
let off_ring_na   = off_ring_na * 1e9
let off_supply_na = -off_supply_na * 1e9
print off_cp_na off_ring_na off_supply_na
echo run_complete
.endc
