* cells: pfd BUFx2_ASAP7_75t_L
* ----------------------------------------------------------------------------
* pfd.sp    up and dn widths against input skew
* ----------------------------------------------------------------------------

* Supply and switch gate level
Vdd      vdd      0 {vdd}
V_mid    mid      0 {vdd/2}

* Inputs at 312.5 MHz. fdiv follows ref2 by 0, 0, 20, -20, 100, -100, 5 and
* -5 ps in turn, the first cycle settling the flip-flops.
V_ref2   ref2_src 0 pulse(0 {vdd} 300p 15p 15p 1585p 3200p)
V_fdiv   fdiv_src 0 pwl(
+ 0 0  300p 0  315p {vdd}  1900p {vdd}
+ 1915p 0  3500p 0  3515p {vdd}  5100p {vdd}
+ 5115p 0  6720p 0  6735p {vdd}  8320p {vdd}
+ 8335p 0  9880p 0  9895p {vdd}  11480p {vdd}
+ 11495p 0  13200p 0  13215p {vdd}  14800p {vdd}
+ 14815p 0  16200p 0  16215p {vdd}  17800p {vdd}
+ 17815p 0  19505p 0  19520p {vdd}  21105p {vdd}
+ 21120p 0  22695p 0  22710p {vdd}  24295p {vdd}
+ 24310p 0
+ )
R_ref2   ref2_src ref2_in  200
R_fdiv   fdiv_src fdiv_in  200
X_ref2   0 vdd ref2_in ref2 BUFx2_ASAP7_75t_L
X_fdiv   0 vdd fdiv_in fdiv BUFx2_ASAP7_75t_L
C_ref2   ref2     0 {1f*wire_scale}
C_fdiv   fdiv     0 {1f*wire_scale}

* Detector
X_pfd    vdd 0 ref2 fdiv up up_n dn dn_n pfd

* Charge pump switch gates and wire
N_up     mid up   mid 0   nmos_lvt l=20n nfin=4
N_dn     mid dn   mid 0   nmos_lvt l=20n nfin=4
N_up_n   mid up_n mid vdd pmos_lvt l=20n nfin=4
N_dn_n   mid dn_n mid vdd pmos_lvt l=20n nfin=4
C_up     up       0 {1f*wire_scale}
C_dn     dn       0 {1f*wire_scale}
C_up_n   up_n     0 {1f*wire_scale}
C_dn_n   dn_n     0 {1f*wire_scale}

.control
* The kit flip-flops fail the operating point at -40 C in ss and ff, so the
* run starts from zero with uic.
tran 1p 25900p uic
let half = v(vdd)[0]/2

* Pulse widths, named by how far ref2 leads fdiv
meas tran up_width trig v(up) val=$&half rise=1 td=3200p targ v(up) val=$&half fall=1 td=3200p
meas tran dn_width trig v(dn) val=$&half rise=1 td=3200p targ v(dn) val=$&half fall=1 td=3200p
meas tran up_n_width trig v(up_n) val=$&half fall=1 td=3200p targ v(up_n) val=$&half rise=1 td=3200p
meas tran dn_n_width trig v(dn_n) val=$&half fall=1 td=3200p targ v(dn_n) val=$&half rise=1 td=3200p
let up_ps_aligned = 1e12*up_width
let dn_ps_aligned = 1e12*dn_width
let net_ps_aligned = up_ps_aligned-dn_ps_aligned
let up_n_ps_aligned = 1e12*up_n_width
let dn_n_ps_aligned = 1e12*dn_n_width
print up_ps_aligned dn_ps_aligned net_ps_aligned up_n_ps_aligned dn_n_ps_aligned

meas tran up_width trig v(up) val=$&half rise=1 td=6400p targ v(up) val=$&half fall=1 td=6400p
meas tran dn_width trig v(dn) val=$&half rise=1 td=6400p targ v(dn) val=$&half fall=1 td=6400p
meas tran up_n_width trig v(up_n) val=$&half fall=1 td=6400p targ v(up_n) val=$&half rise=1 td=6400p
meas tran dn_n_width trig v(dn_n) val=$&half fall=1 td=6400p targ v(dn_n) val=$&half rise=1 td=6400p
let up_ps_lead20 = 1e12*up_width
let dn_ps_lead20 = 1e12*dn_width
let net_ps_lead20 = up_ps_lead20-dn_ps_lead20
let up_n_ps_lead20 = 1e12*up_n_width
let dn_n_ps_lead20 = 1e12*dn_n_width
print up_ps_lead20 dn_ps_lead20 net_ps_lead20 up_n_ps_lead20 dn_n_ps_lead20

meas tran up_width trig v(up) val=$&half rise=1 td=9600p targ v(up) val=$&half fall=1 td=9600p
meas tran dn_width trig v(dn) val=$&half rise=1 td=9600p targ v(dn) val=$&half fall=1 td=9600p
meas tran up_n_width trig v(up_n) val=$&half fall=1 td=9600p targ v(up_n) val=$&half rise=1 td=9600p
meas tran dn_n_width trig v(dn_n) val=$&half fall=1 td=9600p targ v(dn_n) val=$&half rise=1 td=9600p
let up_ps_lag20 = 1e12*up_width
let dn_ps_lag20 = 1e12*dn_width
let net_ps_lag20 = up_ps_lag20-dn_ps_lag20
let up_n_ps_lag20 = 1e12*up_n_width
let dn_n_ps_lag20 = 1e12*dn_n_width
print up_ps_lag20 dn_ps_lag20 net_ps_lag20 up_n_ps_lag20 dn_n_ps_lag20

meas tran up_width trig v(up) val=$&half rise=1 td=12800p targ v(up) val=$&half fall=1 td=12800p
meas tran dn_width trig v(dn) val=$&half rise=1 td=12800p targ v(dn) val=$&half fall=1 td=12800p
meas tran up_n_width trig v(up_n) val=$&half fall=1 td=12800p targ v(up_n) val=$&half rise=1 td=12800p
meas tran dn_n_width trig v(dn_n) val=$&half fall=1 td=12800p targ v(dn_n) val=$&half rise=1 td=12800p
let up_ps_lead100 = 1e12*up_width
let dn_ps_lead100 = 1e12*dn_width
let net_ps_lead100 = up_ps_lead100-dn_ps_lead100
let up_n_ps_lead100 = 1e12*up_n_width
let dn_n_ps_lead100 = 1e12*dn_n_width
print up_ps_lead100 dn_ps_lead100 net_ps_lead100 up_n_ps_lead100 dn_n_ps_lead100

meas tran up_width trig v(up) val=$&half rise=1 td=16000p targ v(up) val=$&half fall=1 td=16000p
meas tran dn_width trig v(dn) val=$&half rise=1 td=16000p targ v(dn) val=$&half fall=1 td=16000p
meas tran up_n_width trig v(up_n) val=$&half fall=1 td=16000p targ v(up_n) val=$&half rise=1 td=16000p
meas tran dn_n_width trig v(dn_n) val=$&half fall=1 td=16000p targ v(dn_n) val=$&half rise=1 td=16000p
let up_ps_lag100 = 1e12*up_width
let dn_ps_lag100 = 1e12*dn_width
let net_ps_lag100 = up_ps_lag100-dn_ps_lag100
let up_n_ps_lag100 = 1e12*up_n_width
let dn_n_ps_lag100 = 1e12*dn_n_width
print up_ps_lag100 dn_ps_lag100 net_ps_lag100 up_n_ps_lag100 dn_n_ps_lag100

meas tran up_width trig v(up) val=$&half rise=1 td=19200p targ v(up) val=$&half fall=1 td=19200p
meas tran dn_width trig v(dn) val=$&half rise=1 td=19200p targ v(dn) val=$&half fall=1 td=19200p
meas tran up_n_width trig v(up_n) val=$&half fall=1 td=19200p targ v(up_n) val=$&half rise=1 td=19200p
meas tran dn_n_width trig v(dn_n) val=$&half fall=1 td=19200p targ v(dn_n) val=$&half rise=1 td=19200p
let up_ps_lead5 = 1e12*up_width
let dn_ps_lead5 = 1e12*dn_width
let net_ps_lead5 = up_ps_lead5-dn_ps_lead5
let up_n_ps_lead5 = 1e12*up_n_width
let dn_n_ps_lead5 = 1e12*dn_n_width
print up_ps_lead5 dn_ps_lead5 net_ps_lead5 up_n_ps_lead5 dn_n_ps_lead5

meas tran up_width trig v(up) val=$&half rise=1 td=22400p targ v(up) val=$&half fall=1 td=22400p
meas tran dn_width trig v(dn) val=$&half rise=1 td=22400p targ v(dn) val=$&half fall=1 td=22400p
meas tran up_n_width trig v(up_n) val=$&half fall=1 td=22400p targ v(up_n) val=$&half rise=1 td=22400p
meas tran dn_n_width trig v(dn_n) val=$&half fall=1 td=22400p targ v(dn_n) val=$&half rise=1 td=22400p
let up_ps_lag5 = 1e12*up_width
let dn_ps_lag5 = 1e12*dn_width
let net_ps_lag5 = up_ps_lag5-dn_ps_lag5
let up_n_ps_lag5 = 1e12*up_n_width
let dn_n_ps_lag5 = 1e12*dn_n_width
print up_ps_lag5 dn_ps_lag5 net_ps_lag5 up_n_ps_lag5 dn_n_ps_lag5

* Complement skew, aligned inputs
meas tran up_skew trig v(up) val=$&half rise=1 td=3200p targ v(up_n) val=$&half fall=1 td=3200p
meas tran dn_skew trig v(dn) val=$&half rise=1 td=3200p targ v(dn_n) val=$&half fall=1 td=3200p
let up_skew_ps = 1e12*up_skew
let dn_skew_ps = 1e12*dn_skew
print up_skew_ps dn_skew_ps

* Power over the eight cycles
meas tran supply avg i(vdd) from=0.3n to=25900p
let power_uw = -1e6*supply*v(vdd)[0]
print power_uw

echo run_complete
.endc
