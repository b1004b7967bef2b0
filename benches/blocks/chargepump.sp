* cells: chargepump bias
* ----------------------------------------------------------------------------
* chargepump.sp    up and down currents, offset charge, tri-state
* ----------------------------------------------------------------------------

* The run's node shunts would add vctrl / 100 MOhm to the measured leakage,
* so this bench lifts them.
.options rshunt=1e15

* Supplies
Vdd      vdd    0 {vdd}
Vdd_cp   vdd_cp 0 {vdd}

* Bias cell
Xbias    vdd 0 vdd ibias ibias_ring vmid bias
Nring    ibias_ring ibias_ring 0 0 nmos_lvt l=40n nfin=8
Cw_ibias ibias 0 {1f*wire_scale}
Cw_vmid  vmid  0 {1f*wire_scale}

* Pulse pattern
* Both together 80 ps at 2 ns, down alone 400 ps at 5.2 ns, up alone
* 400 ps at 8.4 ns. A lone pulse drives dummy to a rail and moves the servo,
* so the overlap comes first and the up current, which the servo does not
* set, comes last.
Vup1     up_s   0      pulse(0 {vdd} 2n   20p 20p 60p)
Vup2     up     up_s   pulse(0 {vdd} 8.4n 20p 20p 380p)
Vdn1     dn_s   0      pulse(0 {vdd} 2n   20p 20p 60p)
Vdn2     dn     dn_s   pulse(0 {vdd} 5.2n 20p 20p 380p)
Bup_n    up_n   0      v = {vdd} - v(up)
Bdn_n    dn_n   0      v = {vdd} - v(dn)

* Controls, set for each run below
Vcp_en   cp_en  0 {vdd}
Vpreset  preset 0 0

* Device under test, output held by a source
Xcp      vdd_cp 0 up up_n dn dn_n ibias cp_en preset vmid vctrl chargepump
Vm       vctrl  vhold 0
Vhold    vhold  0 0.35
Cw_up    up    0 {1f*wire_scale}
Cw_up_n  up_n  0 {1f*wire_scale}
Cw_dn    dn    0 {1f*wire_scale}
Cw_dn_n  dn_n  0 {1f*wire_scale}
Cw_vctrl vctrl 0 {1f*wire_scale}

.save i(Vm) i(Vdd_cp) v(vmid) v(vdd_cp)

.control
* Supply levels as variables, since every analysis below opens a new plot
op
let vtop = v(vdd_cp) - 0.15
set vtop_v = $&vtop
set vdd_v = $&v(vdd_cp)

* ----------------------------------------------------------------------------
* Three vctrl points, each from its own operating point
* ----------------------------------------------------------------------------
* Currents are averaged from 120 ps to 320 ps into each lone pulse, before
* the servo's response to it moves the down current.

alter vhold dc = 0.15
tran 2p 10n 0 10p
meas tran leak    avg   i(Vm) from=0.5n  to=1.9n
meas tran q       integ i(Vm) from=1.9n  to=5.1n
meas tran idn     avg   i(Vm) from=5.32n to=5.52n
meas tran iup     avg   i(Vm) from=8.52n to=8.72n
let iup_ua_0p15       = 1e6 * iup
let idn_ua_0p15       = -1e6 * idn
let mismatch_pct_0p15 = 200 * (iup + idn) / (iup - idn)
let leak_na_0p15      = 1e9 * leak
let offset_fc_0p15    = 1e15 * q
print iup_ua_0p15 idn_ua_0p15 mismatch_pct_0p15 leak_na_0p15 offset_fc_0p15

alter vhold dc = 0.35
tran 2p 10n 0 10p
meas tran leak    avg   i(Vm)     from=0.5n  to=1.9n
meas tran q       integ i(Vm)     from=1.9n  to=5.1n
meas tran idn     avg   i(Vm)     from=5.32n to=5.52n
meas tran iup     avg   i(Vm)     from=8.52n to=8.72n
meas tran supply  avg   i(Vdd_cp) from=0.5n  to=1.9n
let iup_ua_0p35       = 1e6 * iup
let idn_ua_0p35       = -1e6 * idn
let mismatch_pct_0p35 = 200 * (iup + idn) / (iup - idn)
let leak_na_0p35      = 1e9 * leak
let offset_fc_0p35    = 1e15 * q
let offset_ps_0p35    = 2e12 * q / (iup - idn)
let cp_power_uw       = -1e6 * supply * $vdd_v
print iup_ua_0p35 idn_ua_0p35 mismatch_pct_0p35 leak_na_0p35 offset_fc_0p35 offset_ps_0p35
print cp_power_uw

alter vhold dc = $vtop_v
tran 2p 10n 0 10p
meas tran leak    avg   i(Vm) from=0.5n  to=1.9n
meas tran q       integ i(Vm) from=1.9n  to=5.1n
meas tran idn     avg   i(Vm) from=5.32n to=5.52n
meas tran iup     avg   i(Vm) from=8.52n to=8.72n
let iup_ua_top        = 1e6 * iup
let idn_ua_top        = -1e6 * idn
let mismatch_pct_top  = 200 * (iup + idn) / (iup - idn)
let leak_na_top       = 1e9 * leak
let offset_fc_top     = 1e15 * q
print iup_ua_top idn_ua_top mismatch_pct_top leak_na_top offset_fc_top

* ----------------------------------------------------------------------------
* Tri-state and preset
* ----------------------------------------------------------------------------

* cp_en low at vdd - 0.15
alter vcp_en dc = 0
tran 2p 10n 0 10p
meas tran leak    avg   i(Vm) from=0.5n  to=1.9n
meas tran idn     avg   i(Vm) from=5.32n to=5.52n
meas tran iup     avg   i(Vm) from=8.52n to=8.72n
meas tran q       integ i(Vm) from=1.9n  to=10n
let off_leak_na = 1e9 * leak
let off_dn_na   = 1e9 * idn
let off_up_na   = 1e9 * iup
let off_q_fc    = 1e15 * q
print off_leak_na off_dn_na off_up_na off_q_fc

alter vcp_en dc = $vdd_v
alter vpreset dc = $vdd_v
alter vhold dc = 0.15
op
let preset_ohm = (v(vmid) - 0.15) / i(Vm)
print preset_ohm
echo run_complete
.endc
