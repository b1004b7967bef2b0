* cells: chargepump bias BUFx2_ASAP7_75t_L
* ----------------------------------------------------------------------------
* chargepump.sp    up and down currents, offset charge, tri-state
* ----------------------------------------------------------------------------

* Supplies
Vdd     vdd    0 {vdd}
Vdd_cp  vdd_cp 0 {vdd}

* Bias cell
Xbias   vdd 0 vdd ibias ibias_ring vmid bias
Nring   ibias_ring ibias_ring 0 0 nmos_lvt l=40n nfin=8
Cw_ibias ibias 0 {1f*wire_scale}
Cw_vmid  vmid  0 {1f*wire_scale}

* Pulse pattern, repeated every 40 ns
* Up alone 400 ps at 25 ns, down alone 400 ps at 28.2 ns, both together
* 80 ps at 31.4 ns and 34.6 ns.
Vup1    up_s1  0      pulse(0 {vdd} 25n   15p 15p 385p 40n)
Vup2    up_s2  up_s1  pulse(0 {vdd} 31.4n 15p 15p 65p  40n)
Vup3    up_a   up_s2  pulse(0 {vdd} 34.6n 15p 15p 65p  40n)
Vdn1    dn_s1  0      pulse(0 {vdd} 28.2n 15p 15p 385p 40n)
Vdn2    dn_s2  dn_s1  pulse(0 {vdd} 31.4n 15p 15p 65p  40n)
Vdn3    dn_a   dn_s2  pulse(0 {vdd} 34.6n 15p 15p 65p  40n)
Bup_b   up_b   0      v = {vdd} - v(up_a)
Bdn_b   dn_b   0      v = {vdd} - v(dn_a)
Xup     0 vdd up_a up   BUFx2_ASAP7_75t_L
Xup_n   0 vdd up_b up_n BUFx2_ASAP7_75t_L
Xdn     0 vdd dn_a dn   BUFx2_ASAP7_75t_L
Xdn_n   0 vdd dn_b dn_n BUFx2_ASAP7_75t_L

* Controls
* cp_en falls for the sixth window, preset rises for the seventh.
Vcp_en  cp_en_a  0 pwl(0 {vdd} 200n {vdd} 200.02n 0 240n 0 240.02n {vdd})
Vpreset preset_a 0 pwl(0 0 240n 0 240.02n {vdd})
Xcp_en  0 vdd cp_en_a  cp_en  BUFx2_ASAP7_75t_L
Xpreset 0 vdd preset_a preset BUFx2_ASAP7_75t_L

* Device under test, output held by a source
Xcp     vdd_cp 0 up up_n dn dn_n ibias cp_en preset vmid vctrl chargepump
Vm      vctrl  vhold 0
Vhold   vhold  0 pwl(0 0.15
+                     40n 0.15        40.02n {0.15 + (vdd - 0.3) / 4}
+                     80n {0.15 + (vdd - 0.3) / 4}  80.02n {vdd / 2}
+                     120n {vdd / 2}   120.02n {vdd - 0.15 - (vdd - 0.3) / 4}
+                     160n {vdd - 0.15 - (vdd - 0.3) / 4}  160.02n {vdd - 0.15}
+                     240n {vdd - 0.15} 240.02n 0.15)
Cw_up   up   0 {1f*wire_scale}
Cw_up_n up_n 0 {1f*wire_scale}
Cw_dn   dn   0 {1f*wire_scale}
Cw_dn_n dn_n 0 {1f*wire_scale}
Cw_vctrl vctrl 0 {1f*wire_scale}

.control
tran 5p 280n

* Currents at five vctrl points
meas tran iup1 avg i(Vm) from=25.3n to=25.4n
meas tran idn1 avg i(Vm) from=28.5n to=28.6n
meas tran q1   integ i(Vm) from=34.5n to=37.7n
meas tran iup2 avg i(Vm) from=65.3n to=65.4n
meas tran idn2 avg i(Vm) from=68.5n to=68.6n
meas tran q2   integ i(Vm) from=74.5n to=77.7n
meas tran iup3 avg i(Vm) from=105.3n to=105.4n
meas tran idn3 avg i(Vm) from=108.5n to=108.6n
meas tran q3   integ i(Vm) from=114.5n to=117.7n
meas tran iup4 avg i(Vm) from=145.3n to=145.4n
meas tran idn4 avg i(Vm) from=148.5n to=148.6n
meas tran q4   integ i(Vm) from=154.5n to=157.7n
meas tran iup5 avg i(Vm) from=185.3n to=185.4n
meas tran idn5 avg i(Vm) from=188.5n to=188.6n
meas tran q5   integ i(Vm) from=194.5n to=197.7n
meas tran vctrl1 avg v(vctrl) from=25n to=26n
meas tran vctrl2 avg v(vctrl) from=65n to=66n
meas tran vctrl3 avg v(vctrl) from=105n to=106n
meas tran vctrl4 avg v(vctrl) from=145n to=146n
meas tran vctrl5 avg v(vctrl) from=185n to=186n

let iup_ua = 1e6 * vector(5)
let idn_ua = 1e6 * vector(5)
let offset_fc = 1e15 * vector(5)
let vctrl_v = vector(5)
let iup_ua[0] = 1e6 * iup1
let iup_ua[1] = 1e6 * iup2
let iup_ua[2] = 1e6 * iup3
let iup_ua[3] = 1e6 * iup4
let iup_ua[4] = 1e6 * iup5
let idn_ua[0] = -1e6 * idn1
let idn_ua[1] = -1e6 * idn2
let idn_ua[2] = -1e6 * idn3
let idn_ua[3] = -1e6 * idn4
let idn_ua[4] = -1e6 * idn5
let offset_fc[0] = 1e15 * q1
let offset_fc[1] = 1e15 * q2
let offset_fc[2] = 1e15 * q3
let offset_fc[3] = 1e15 * q4
let offset_fc[4] = 1e15 * q5
let vctrl_v[0] = vctrl1
let vctrl_v[1] = vctrl2
let vctrl_v[2] = vctrl3
let vctrl_v[3] = vctrl4
let vctrl_v[4] = vctrl5
let mismatch_pct = 200 * (iup_ua - idn_ua) / (iup_ua + idn_ua)
print vctrl_v iup_ua idn_ua mismatch_pct offset_fc
let mismatch_max_pct = vecmax(abs(mismatch_pct))
let offset_max_fc = vecmax(abs(offset_fc))
let offset_mid_ps = offset_fc[2] / 20
print mismatch_max_pct offset_max_fc offset_mid_ps

* Tri-state and preset
meas tran off_up  avg i(Vm) from=225.3n to=225.4n
meas tran off_dn  avg i(Vm) from=228.5n to=228.6n
meas tran off_q   integ i(Vm) from=220n to=240n
meas tran preset_i avg i(Vm) from=270n to=280n
meas tran preset_vmid avg v(vmid) from=270n to=280n
let off_up_na = 1e9 * off_up
let off_dn_na = 1e9 * off_dn
let off_q_fc = 1e15 * off_q
let preset_ohm = (preset_vmid - 0.15) / preset_i
print off_up_na off_dn_na off_q_fc preset_ohm

* Supply of the charge pump alone, idle in the third window
meas tran cp_supply avg i(Vdd_cp) from=90n to=110n
let cp_power_uw = -1e6 * cp_supply * {vdd}
print cp_power_uw
echo run_complete
.endc
