* cells: bias loopfilter replica
* ----------------------------------------------------------------------------
* bias.sp    bias start-up, currents, vmid and vtail settling, disable
* ----------------------------------------------------------------------------

* The node shunts would pull vtail through the replica's 100 kOhm (0.5 mV at
* 100 MOhm), so this bench lifts them.
.options rshunt=1e15

* Supply ramp and enable
* en comes from a source with a 100 ps fall. A kit buffer's extracted
* network, or a 20 ps fall at ss -40 C, ends the run with a time step too
* small at that edge.
Vdd     vdd     0   pwl(0 0 20n {vdd})
Ven     en      0   pwl(0 0 20n {vdd} 4500n {vdd} 4500.1n 0)

* Tail bypass
* The bypass stays on well past the sequencer's bias step, so that vtail's
* final value with the bypass on is read rather than assumed.
Vbypass bypass_src 0 pwl(0 0 20n {vdd} 4000n {vdd} 4000.1n 0)
Rbypass bypass_src tail_bypass 200

* Device under test
Xbias   vdd 0 en ibias_cp ibias_ring vmid bias
Cw_en   en   0 {1f*wire_scale}
Cw_vmid vmid 0 {1f*wire_scale}

* Loads
* ibias_cp is the pump's up current, whose node sits near vctrl, so it is
* held at vdd/2 here. The ring branch feeds the ring's tail replica.
Vm_cp    ibias_cp   cp_node    0
Bcp      cp_node    0          v = v(vdd) / 2
Vm_ring  ibias_ring ring_diode 0
Xreplica vdd 0 ring_diode vtail tail_bypass replica
Cw_cp    cp_node     0 {1f*wire_scale}
Cw_ring  ring_diode  0 {1f*wire_scale}
Cw_vtail vtail       0 {1f*wire_scale}
Cw_byp   tail_bypass 0 {1f*wire_scale}

* Ring tail gates
* The four ring cells' tail devices (M5) hang their gates on vtail. Drain and
* source sit on a source at the tail node's level, so each gate carries its
* inverted channel while the bench draws no tail current. A held tail node
* leaves out the charge that the swing pumps into vtail in oscillation.
Vtail_node tail_node 0     0.12
Ntail1     tail_node vtail tail_node 0 nmos_lvt l=40n nfin=72   $ cell 1 tail, as M5
Ntail2     tail_node vtail tail_node 0 nmos_lvt l=40n nfin=72   $ cell 2 tail, as M5
Ntail3     tail_node vtail tail_node 0 nmos_lvt l=40n nfin=72   $ cell 3 tail, as M5
Ntail4     tail_node vtail tail_node 0 nmos_lvt l=40n nfin=72   $ cell 4 tail, as M5

* Preset path into the loop filter
Npre_n  vmid vdd vctrl 0   nmos_lvt l=20n nfin=16
Npre_p  vmid 0   vctrl vdd pmos_lvt l=20n nfin=16
Xlf     vctrl vzero 0 loopfilter
Cw_vctrl vctrl 0 {1f*wire_scale}
Cw_vzero vzero 0 {1f*wire_scale}

.ic v(vctrl)=0 v(vzero)=0

.control
tran 0.1n 4700n uic

* Settled values
meas tran ibias_cp_ua   avg i(Vm_cp)   from=4400n to=4490n
meas tran ibias_ring_ua avg i(Vm_ring) from=4400n to=4490n
meas tran vmid_v        avg v(vmid)    from=4400n to=4490n
meas tran supply_ua     avg i(Vdd)     from=4400n to=4490n
meas tran vdd_v         avg v(vdd)     from=4400n to=4490n
meas tran half_v        avg v(xbias.half) from=4400n to=4490n
let ibias_cp_ua   = ibias_cp_ua * 1e6
let ibias_ring_ua = ibias_ring_ua * 1e6
let power_uw      = -supply_ua * 1e6 * vdd_v
let vmid_error_mv = (vmid_v - vdd_v / 2) * 1e3
print ibias_cp_ua ibias_ring_ua vmid_v vmid_error_mv power_uw

* Start-up and preset settling, from the end of the supply ramp
let cp_error    = abs(i(Vm_cp) / ibias_cp_ua * 1e6 - 1)
let ring_error  = abs(i(Vm_ring) / ibias_ring_ua * 1e6 - 1)
let vctrl_error = abs(v(vctrl) - vmid_v)
let zero_error  = abs(v(vzero) - vmid_v)
meas tran startup_ns      when cp_error=0.01    fall=last
meas tran startup_ring_ns when ring_error=0.01  fall=last from=20n to=3990n
meas tran vctrl_settle_ns when vctrl_error=0.005 fall=last from=20n to=4490n
meas tran c1_settle_ns    when zero_error=0.005  fall=last from=20n to=4490n
let startup_ns      = (startup_ns - 20n) * 1e9
let startup_ring_ns = (startup_ring_ns - 20n) * 1e9
let vctrl_settle_ns = (vctrl_settle_ns - 20n) * 1e9
let c1_settle_ns    = (c1_settle_ns - 20n) * 1e9
print startup_ns startup_ring_ns vctrl_settle_ns c1_settle_ns

* vtail with the bypass on, and its step when the bypass opens at 4000 ns
meas tran vtail_final_v   avg v(vtail) from=3800n to=3990n
meas tran vtail_before_v  avg v(vtail) from=3950n to=3995n
meas tran vtail_after_v   avg v(vtail) from=4010n to=4055n
let vtail_error = abs(v(vtail) - vtail_final_v)
meas tran vtail_settle_ns when vtail_error=0.2m fall=last from=20n to=3990n
let vtail_settle_ns  = (vtail_settle_ns - 20n) * 1e9
let vtail_release_mv = (vtail_after_v - vtail_before_v) * 1e3
print vtail_final_v vtail_settle_ns vtail_release_mv

* vtail with the bypass open, as the ring runs
meas tran vtail_open_v avg v(vtail) from=4400n to=4490n
let vtail_open_mv = vtail_open_v * 1e3
print vtail_open_mv

* A settling that reaches into the window of the final value reads short,
* so the run ends there without its end mark.
if vtail_settle_ns > 3750
  echo error: vtail still moves in the window of its final value
  quit 1
end

* Disabled
meas tran off_cp_na   avg i(Vm_cp)   from=4650n to=4700n
meas tran off_ring_na avg i(Vm_ring) from=4650n to=4700n
meas tran off_supply_na avg i(Vdd)   from=4650n to=4700n
let off_cp_na     = off_cp_na * 1e9
let off_ring_na   = off_ring_na * 1e9
let off_supply_na = -off_supply_na * 1e9
print off_cp_na off_ring_na off_supply_na
echo run_complete
.endc
