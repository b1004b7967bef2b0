* cells: pfd chargepump bias
* ----------------------------------------------------------------------------
* pfd_pump.sp    pump charge with the PFD driving it, aligned edges
* ----------------------------------------------------------------------------

* The node shunts would add vctrl / 100 MOhm to the measured charge, so this
* bench lifts them.
.options rshunt=1e15

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------
* ref2 and fdiv rise together every 3.2 ns from 0.3 ns. The charge of the
* third period still differs from the later ones by up to a factor of two,
* while the servo settles, so the charge is read over the fifth and sixth
* periods, and the fourth gives the step that shows it settled.

Vdd      vdd      0 {vdd}
Vdd_cp   vdd_cp   0 {vdd}
V_ref2   ref2_src 0 pulse(0 {vdd} 300p 15p 15p 1585p 3200p)
V_fdiv   fdiv_src 0 pulse(0 {vdd} 300p 15p 15p 1585p 3200p)

* Each input is driven by two inverters, as in the PFD reset bench.
R_ref2      ref2_src   ref2_in    {200*res_scale}
R_fdiv      fdiv_src   fdiv_in    {200*res_scale}
N_ref2_n1   ref2_b     ref2_in    0          0    nmos_lvt l=20n nfin=1    $ minimum, first drive stage
N_ref2_p1   ref2_b     ref2_in    vdd        vdd  pmos_lvt l=20n nfin=1    $ minimum, first drive stage
N_ref2_n2   ref2       ref2_b     0          0    nmos_lvt l=20n nfin=2    $ drive of the PFD clock pins
N_ref2_p2   ref2       ref2_b     vdd        vdd  pmos_lvt l=20n nfin=2    $ drive of the PFD clock pins
N_fdiv_n1   fdiv_b     fdiv_in    0          0    nmos_lvt l=20n nfin=1    $ minimum, first drive stage
N_fdiv_p1   fdiv_b     fdiv_in    vdd        vdd  pmos_lvt l=20n nfin=1    $ minimum, first drive stage
N_fdiv_n2   fdiv       fdiv_b     0          0    nmos_lvt l=20n nfin=2    $ drive of the PFD clock pins
N_fdiv_p2   fdiv       fdiv_b     vdd        vdd  pmos_lvt l=20n nfin=2    $ drive of the PFD clock pins
C_ref2      ref2       0          {1f*wire_scale}
C_fdiv      fdiv       0          {1f*wire_scale}

* ----------------------------------------------------------------------------
* Detector, pump and bias
* ----------------------------------------------------------------------------

Xbias    vdd 0 vdd ibias ibias_ring vmid bias
Nring    ibias_ring ibias_ring 0 0 nmos_lvt l=40n nfin=8    $ the replica's diode current
Cw_ibias ibias 0 {1f*wire_scale}
Cw_vmid  vmid  0 {1f*wire_scale}

X_pfd    vdd 0 ref2 fdiv up up_n dn dn_n pfd
Vcp_en   cp_en  0 {vdd}
Vpreset  preset 0 0
Xcp      vdd_cp 0 up up_n dn dn_n ibias cp_en preset vmid vctrl chargepump
Cw_up    up    0 {1f*wire_scale}
Cw_up_n  up_n  0 {1f*wire_scale}
Cw_dn    dn    0 {1f*wire_scale}
Cw_dn_n  dn_n  0 {1f*wire_scale}

* Output held at 0.35 V, the loop's vctrl, by a source
Vm       vctrl  vhold 0
Vhold    vhold  0 0.35
Cw_vctrl vctrl 0 {1f*wire_scale}

* The detector's operating point has a metastable solution, and at ff the
* point failed with NaN even with a nodeset. Its idle state is held for the
* point: x precharged and y high.
.ic v(x_pfd.up_x)={vdd} v(x_pfd.dn_x)={vdd} v(x_pfd.up_y)={vdd} v(x_pfd.dn_y)={vdd}

.save i(Vm) v(up) v(dn)

.control
* The charge is a small difference of the up and down charges: at a 5 ps
* largest step it read 0.02 to 0.04 fC off the 1 ps run, at 3 ps within
* 0.02 fC at tt, ss and ff (design notes, note 10.8).
tran 2p 19.5n 0 3p

* Charge into vctrl over each ref2 period, from 0.1 ns before its edge
meas tran q4 integ i(Vm) from=9.8n  to=13.0n
meas tran q5 integ i(Vm) from=13.0n to=16.2n
meas tran q6 integ i(Vm) from=16.2n to=19.4n
let aligned_fc_0p35  = 1e15 * (q5 + q6) / 2
let aligned_step_fc  = 1e15 * (q6 - q4)
print aligned_fc_0p35 aligned_step_fc
echo run_complete
.endc
.end
