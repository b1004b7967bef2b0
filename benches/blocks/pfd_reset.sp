* cells: pfd
* ----------------------------------------------------------------------------
* pfd_reset.sp    PFD reset pulse width with aligned inputs
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------
* ref2 and fdiv rise together at 0.3 ns and 3.5 ns. The first edge settles
* the detector, and the second one is measured.

Vdd      vdd      0 {vdd}
V_mid    mid      0 {vdd/2}
V_ref2   ref2_src 0 pulse(0 {vdd} 300p 15p 15p 1585p 3200p)
V_fdiv   fdiv_src 0 pulse(0 {vdd} 300p 15p 15p 1585p 3200p)

* ----------------------------------------------------------------------------
* Detector
* ----------------------------------------------------------------------------
* Each input is driven by two inverters, and the outputs carry the charge
* pump's switch gates, as in the PFD block bench.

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

X_pfd       vdd 0 ref2 fdiv up up_n dn dn_n pfd

* Charge pump switch gates and wire
N_up        mid        up         0          0    nmos_lvt l=20n nfin=4    $ pump switch gate
N_dn        mid        dn         0          0    nmos_lvt l=20n nfin=4    $ pump switch gate
N_up_n      mid        up_n       vdd        vdd  pmos_lvt l=20n nfin=4    $ pump switch gate
N_dn_n      mid        dn_n       vdd        vdd  pmos_lvt l=20n nfin=4    $ pump switch gate
C_up        up         0          {1f*wire_scale}
C_dn        dn         0          {1f*wire_scale}
C_up_n      up_n       0          {1f*wire_scale}
C_dn_n      dn_n       0          {1f*wire_scale}

.control
* The detector's operating point is metastable, so the run starts from zero
* with uic and the first edge settles it.
tran 1p 4400p 0 1p uic
let half = v(vdd)[0]/2

* ----------------------------------------------------------------------------
* Widths of the second pulse pair
* ----------------------------------------------------------------------------

meas tran up_rise when v(up)=$&half rise=1 td=2500p
meas tran up_fall when v(up)=$&half fall=1 td=2500p
meas tran dn_rise when v(dn)=$&half rise=1 td=2500p
meas tran dn_fall when v(dn)=$&half fall=1 td=2500p
let up_width_ps = 1e12*(up_fall - up_rise)
let dn_width_ps = 1e12*(dn_fall - dn_rise)
let reset_ps    = min(up_width_ps, dn_width_ps)
print up_width_ps dn_width_ps
print reset_ps
echo run_complete
.endc
