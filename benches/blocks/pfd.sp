* cells: pfd
* ----------------------------------------------------------------------------
* pfd.sp    widths against skew, and frequency detection
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------
* fdiv follows ref2 by 0, 0, 5, -5, 20, -20, 100 and -100 ps in turn, the
* first cycle settling the detector. The second and third detectors see
* fdiv 10 % slow and 10 % fast.

Vdd      vdd      0 {vdd}
V_pfd    vdd_pfd  0 {vdd}
V_mid    mid      0 {vdd/2}

V_ref2   ref2_src 0 pulse(0 {vdd} 300p 15p 15p 1585p 3200p)
V_fdiv   fdiv_src 0 pwl(
+ 0       0        300p    0        315p    {vdd}    1900p   {vdd}    1915p   0
+ 3500p   0        3515p   {vdd}    5100p   {vdd}    5115p   0
+ 6705p   0        6720p   {vdd}    8305p   {vdd}    8320p   0
+ 9895p   0        9910p   {vdd}    11495p  {vdd}    11510p  0
+ 13120p  0        13135p  {vdd}    14720p  {vdd}    14735p  0
+ 16280p  0        16295p  {vdd}    17880p  {vdd}    17895p  0
+ 19600p  0        19615p  {vdd}    21200p  {vdd}    21215p  0
+ 22600p  0        22615p  {vdd}    24200p  {vdd}    24215p  0
+ )
V_slow   slow_src 0 pulse(0 {vdd} 300p 15p 15p 1762.8p 3555.6p)
V_fast   fast_src 0 pulse(0 {vdd} 300p 15p 15p 1439.5p 2909.1p)

* ----------------------------------------------------------------------------
* Detector under skew
* ----------------------------------------------------------------------------
* Every input is driven by two inverters. Kit buffers with their extracted
* networks held the run to steps under 0.1 ps from an operating point.
* The switch gate loads have their sources on a rail, since a device with
* drain and source on one node leaves a singular internal node.

R_ref2      ref2_src   ref2_in    200
R_fdiv      fdiv_src   fdiv_in    200
N_ref2_n1   ref2_b     ref2_in    0          0    nmos_lvt l=20n nfin=1
N_ref2_p1   ref2_b     ref2_in    vdd        vdd  pmos_lvt l=20n nfin=1
N_ref2_n2   ref2       ref2_b     0          0    nmos_lvt l=20n nfin=2
N_ref2_p2   ref2       ref2_b     vdd        vdd  pmos_lvt l=20n nfin=2
N_fdiv_n1   fdiv_b     fdiv_in    0          0    nmos_lvt l=20n nfin=1
N_fdiv_p1   fdiv_b     fdiv_in    vdd        vdd  pmos_lvt l=20n nfin=1
N_fdiv_n2   fdiv       fdiv_b     0          0    nmos_lvt l=20n nfin=2
N_fdiv_p2   fdiv       fdiv_b     vdd        vdd  pmos_lvt l=20n nfin=2
C_ref2      ref2       0          {1f*wire_scale}
C_fdiv      fdiv       0          {1f*wire_scale}

X_pfd       vdd_pfd 0 ref2 fdiv up up_n dn dn_n pfd

* Charge pump switch gates and wire
N_up        mid        up         0          0    nmos_lvt l=20n nfin=4
N_dn        mid        dn         0          0    nmos_lvt l=20n nfin=4
N_up_n      mid        up_n       vdd        vdd  pmos_lvt l=20n nfin=4
N_dn_n      mid        dn_n       vdd        vdd  pmos_lvt l=20n nfin=4
C_up        up         0          {1f*wire_scale}
C_dn        dn         0          {1f*wire_scale}
C_up_n      up_n       0          {1f*wire_scale}
C_dn_n      dn_n       0          {1f*wire_scale}

* ----------------------------------------------------------------------------
* Detector with fdiv slow
* ----------------------------------------------------------------------------

R_ref2_s    ref2_src   ref2_s_in  200
R_slow      slow_src   slow_in    200
N_ref2_s_n1 ref2_s_b   ref2_s_in  0          0    nmos_lvt l=20n nfin=1
N_ref2_s_p1 ref2_s_b   ref2_s_in  vdd        vdd  pmos_lvt l=20n nfin=1
N_ref2_s_n2 ref2_s     ref2_s_b   0          0    nmos_lvt l=20n nfin=2
N_ref2_s_p2 ref2_s     ref2_s_b   vdd        vdd  pmos_lvt l=20n nfin=2
N_slow_n1   slow_b     slow_in    0          0    nmos_lvt l=20n nfin=1
N_slow_p1   slow_b     slow_in    vdd        vdd  pmos_lvt l=20n nfin=1
N_slow_n2   slow       slow_b     0          0    nmos_lvt l=20n nfin=2
N_slow_p2   slow       slow_b     vdd        vdd  pmos_lvt l=20n nfin=2
C_ref2_s    ref2_s     0          {1f*wire_scale}
C_slow      slow       0          {1f*wire_scale}

X_pfd_s     vdd 0 ref2_s slow up_s up_n_s dn_s dn_n_s pfd

N_up_s      mid        up_s       0          0    nmos_lvt l=20n nfin=4
N_dn_s      mid        dn_s       0          0    nmos_lvt l=20n nfin=4
N_up_n_s    mid        up_n_s     vdd        vdd  pmos_lvt l=20n nfin=4
N_dn_n_s    mid        dn_n_s     vdd        vdd  pmos_lvt l=20n nfin=4
C_up_s      up_s       0          {1f*wire_scale}
C_dn_s      dn_s       0          {1f*wire_scale}
C_up_n_s    up_n_s     0          {1f*wire_scale}
C_dn_n_s    dn_n_s     0          {1f*wire_scale}

* ----------------------------------------------------------------------------
* Detector with fdiv fast
* ----------------------------------------------------------------------------

R_ref2_f    ref2_src   ref2_f_in  200
R_fast      fast_src   fast_in    200
N_ref2_f_n1 ref2_f_b   ref2_f_in  0          0    nmos_lvt l=20n nfin=1
N_ref2_f_p1 ref2_f_b   ref2_f_in  vdd        vdd  pmos_lvt l=20n nfin=1
N_ref2_f_n2 ref2_f     ref2_f_b   0          0    nmos_lvt l=20n nfin=2
N_ref2_f_p2 ref2_f     ref2_f_b   vdd        vdd  pmos_lvt l=20n nfin=2
N_fast_n1   fast_b     fast_in    0          0    nmos_lvt l=20n nfin=1
N_fast_p1   fast_b     fast_in    vdd        vdd  pmos_lvt l=20n nfin=1
N_fast_n2   fast       fast_b     0          0    nmos_lvt l=20n nfin=2
N_fast_p2   fast       fast_b     vdd        vdd  pmos_lvt l=20n nfin=2
C_ref2_f    ref2_f     0          {1f*wire_scale}
C_fast      fast       0          {1f*wire_scale}

X_pfd_f     vdd 0 ref2_f fast up_f up_n_f dn_f dn_n_f pfd

N_up_f      mid        up_f       0          0    nmos_lvt l=20n nfin=4
N_dn_f      mid        dn_f       0          0    nmos_lvt l=20n nfin=4
N_up_n_f    mid        up_n_f     vdd        vdd  pmos_lvt l=20n nfin=4
N_dn_n_f    mid        dn_n_f     vdd        vdd  pmos_lvt l=20n nfin=4
C_up_f      up_f       0          {1f*wire_scale}
C_dn_f      dn_f       0          {1f*wire_scale}
C_up_n_f    up_n_f     0          {1f*wire_scale}
C_dn_n_f    dn_n_f     0          {1f*wire_scale}

.control
* The detector's operating point lands on the metastable midpoint of its
* reset loop, and fails outright after some 15 mV threshold shifts, so the
* run starts from zero with uic and the first cycle settles it.
tran 1p 48300p 0 1p uic
let half   = v(vdd)[0]/2
let period = 3200e-12
let start  = 300e-12

* ----------------------------------------------------------------------------
* Widths against skew
* ----------------------------------------------------------------------------

let skews = vector(7)
let skews[1] = 5
let skews[2] = -5
let skews[3] = 20
let skews[4] = -20
let skews[5] = 100
let skews[6] = -100
let up_ps   = 0*skews
let dn_ps   = 0*skews
let net_ps  = 0*skews
let pair_up = 0*skews
let pair_dn = 0*skews
let k = 0
foreach label 0 p5 m5 p20 m20 p100 m100
  let td = start + (k + 1)*period - 1000e-12
  meas tran up_rise   when v(up)=$&half   rise=1 td=$&td
  meas tran up_fall   when v(up)=$&half   fall=1 td=$&td
  meas tran up_n_fall when v(up_n)=$&half fall=1 td=$&td
  meas tran up_n_rise when v(up_n)=$&half rise=1 td=$&td
  meas tran dn_rise   when v(dn)=$&half   rise=1 td=$&td
  meas tran dn_fall   when v(dn)=$&half   fall=1 td=$&td
  meas tran dn_n_fall when v(dn_n)=$&half fall=1 td=$&td
  meas tran dn_n_rise when v(dn_n)=$&half rise=1 td=$&td
  let up_ps[k]   = 1e12*(up_fall - up_rise)
  let dn_ps[k]   = 1e12*(dn_fall - dn_rise)
  let net_ps[k]  = up_ps[k] - dn_ps[k]
  let pair_up[k] = 1e12*max(abs(up_n_fall - up_rise), abs(up_n_rise - up_fall))
  let pair_dn[k] = 1e12*max(abs(dn_n_fall - dn_rise), abs(dn_n_rise - dn_fall))
  let up_now  = up_ps[k]
  let dn_now  = dn_ps[k]
  let net_now = net_ps[k]
  echo up_ps_skew_$label = $&up_now
  echo dn_ps_skew_$label = $&dn_now
  echo net_ps_skew_$label = $&net_now
  let k = k + 1
end

* Line through net width against skew
let skew_mean     = mean(skews)
let net_mean      = mean(net_ps)
let slope         = mean((skews - skew_mean)*(net_ps - net_mean))/mean((skews - skew_mean)^2)
let offset_ps     = skew_mean - net_mean/slope
let line_error_ps = vecmax(abs(net_ps - net_mean - slope*(skews - skew_mean)))
print slope offset_ps line_error_ps

* Aligned pulses and complementary pairs
let from = start + period - 200e-12
let to   = from + 1000e-12
meas tran up_top     max v(up)   from=$&from to=$&to
meas tran dn_top     max v(dn)   from=$&from to=$&to
meas tran up_n_floor min v(up_n) from=$&from to=$&to
meas tran dn_n_floor min v(dn_n) from=$&from to=$&to
let min_width_ps    = min(up_ps[0], dn_ps[0])
let min_swing_pct   = 100*min(min(up_top, dn_top), v(vdd)[0] - max(up_n_floor, dn_n_floor))/v(vdd)[0]
let pair_skew_up_ps = vecmax(pair_up)
let pair_skew_dn_ps = vecmax(pair_dn)
print min_width_ps min_swing_pct pair_skew_up_ps pair_skew_dn_ps

* ----------------------------------------------------------------------------
* Frequency detection
* ----------------------------------------------------------------------------
* Net width per ref2 cycle from cycle 3 on, in ps, positive for the right
* polarity. A cycle counts as false when it is below -1 ps.

let cycles        = 15
let slow_false    = 0
let fast_false    = 0
let slow_net_ps   = 0
let fast_net_ps   = 0
let slow_worst_ps = 1e6
let fast_worst_ps = 1e6
let k = 3
while k < cycles
  let from = start + k*period
  let to   = from + period
  meas tran q_up_s integ v(up_s) from=$&from to=$&to
  meas tran q_dn_s integ v(dn_s) from=$&from to=$&to
  meas tran q_up_f integ v(up_f) from=$&from to=$&to
  meas tran q_dn_f integ v(dn_f) from=$&from to=$&to
  let slow_cycle = 1e12*(q_up_s - q_dn_s)/v(vdd)[0]
  let fast_cycle = 1e12*(q_dn_f - q_up_f)/v(vdd)[0]
  if slow_cycle < -1
    let slow_false = slow_false + 1
  end
  if fast_cycle < -1
    let fast_false = fast_false + 1
  end
  let slow_worst_ps = min(slow_worst_ps, slow_cycle)
  let fast_worst_ps = min(fast_worst_ps, fast_cycle)
  let slow_net_ps   = slow_net_ps + slow_cycle/(cycles - 3)
  let fast_net_ps   = fast_net_ps + fast_cycle/(cycles - 3)
  let k = k + 1
end
print slow_false fast_false slow_net_ps fast_net_ps slow_worst_ps fast_worst_ps

* ----------------------------------------------------------------------------
* Power of the detector under skew
* ----------------------------------------------------------------------------

meas tran supply avg i(v_pfd) from=$&start to=25900p
let power_uw = -1e6*supply*v(vdd)[0]
print power_uw

echo run_complete
.endc
