* cells: ring ringcell bandcap replica outbuf outdummy sampler bias divider refbuf refdiv2 injgen pfd BUFx4_ASAP7_75t_L
* ----------------------------------------------------------------------------
* alignment.sp    ref2 and fdiv path delays and the predicted t_align
* ----------------------------------------------------------------------------
* The ring runs free near 4.6875 GHz with vctrl from a source, and injgen
* drives a copy of the ring's switch load, so the pulses leave the ring alone.
* The reference path repeats the lines of gumlock.sp. tap_step and tap_diff
* below must name the divider's tap in ring.sp, tap_step in eighths of a
* period after p3.

* Newton tolerances
* The kit buffer's parasitic network stalls Newton at the default abstol, so
* abstol and vntol are relaxed. The run at ff stopped on a collapsed time
* step without it.
.option abstol=1e-10 vntol=1e-5

* first band by supply, so tt, ss and ff each start near their own
.param band_guess={vdd < 0.68 ? 2 : (vdd > 0.72 ? 9 : 5)}
.param b3v={floor(band_guess/8)} b2v={floor(band_guess/4) - 2*floor(band_guess/8)}
.param b1v={floor(band_guess/2) - 2*floor(band_guess/4)} b0v={band_guess - 2*floor(band_guess/2)}
.param vc=0.35

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
* The operating point of the whole deck fails at some corners. Every block
* but the ring and its bias takes a supply that rises only after it, and
* the ring starts from a set state, which also kicks it.

Vdd       vdd       0 {vdd}
Vdd_late  vdd_late  0 pwl(0 0 20p 0 60p {vdd})
Vvctrl    vctrl     0 {vc}
Vb3       b3        0 {b3v*vdd}
Vb2       b2        0 {b2v*vdd}
Vb1       b1        0 {b1v*vdd}
Vb0       b0        0 {b0v*vdd}
Vbias_en  bias_en   0 {vdd}
Vrst      rst_src   0 pwl(0 0 0.9n 0 0.92n {vdd})
Rrst      rst_src   rst_n     200
Vm1       m1        0 {vdd}
Vm0       m0        0 0
Vsteer    steer_alt 0 0
Vinj_en   inj_en    0 {vdd}
Vpw2      pw2       0 0
Vpw1      pw1       0 {vdd}
Vpw0      pw0       0 0

* ----------------------------------------------------------------------------
* Ring and divider
* ----------------------------------------------------------------------------

Xbias     vdd 0 bias_en ibias_cp ibias_ring vmid bias
Ncp_load  ibias_cp ibias_cp 0 0 nmos_lvt l=40n nfin=2
Xring     vdd 0 vctrl ibias_ring 0 0 b3 b2 b1 b0 clk_ser clk_div 0 0 early early_n ring
Cser_pins clk_ser   0 1.96f
Cser_wire clk_ser   0 {4f*wire_scale}
Cclk_div  clk_div   0 {1f*wire_scale}
Xdivider  vdd_late 0 clk_div rst_n m1 m0 fdiv divider

* ----------------------------------------------------------------------------
* Reference path
* ----------------------------------------------------------------------------

Vref      ref_src   0 pulse(0 {vdd} 0.2n 20p 20p 780p 1.6n)
Xrefdrv   0 vdd_late ref_src ref_in BUFx4_ASAP7_75t_L
Cref_in   ref_in    0 {4f*wire_scale}
Xrefbuf   vdd_late 0 ref_in ref ref_n refbuf
Xrefcopy  vdd_late 0 ref ref_n ref_copy outbuf
Xrefdiv2  vdd_late 0 ref_copy rst_n ref2 ref2_n refdiv2
Xinjgen   vdd_late 0 ref ref2 steer_alt inj_en pw2 pw1 pw0 inj_a inj_b inj_clk injgen
Cref      ref       0 {1f*wire_scale}
Cref_n    ref_n     0 {1f*wire_scale}
Cref_copy ref_copy  0 {1f*wire_scale}
Cref2_n   ref2_n    0 {1f*wire_scale}

* ----------------------------------------------------------------------------
* PFD and pin loads
* ----------------------------------------------------------------------------

Xpfd      vdd_late 0 ref2 fdiv up up_n dn dn_n pfd
Cref2     ref2      0 {1f*wire_scale}
Cref2_pin ref2      0 1f
Cfdiv     fdiv      0 {1f*wire_scale}
Cfdiv_pin fdiv      0 1f
Cup       up        0 {1f*wire_scale}
Cup_n     up_n      0 {1f*wire_scale}
Cdn       dn        0 {1f*wire_scale}
Cdn_n     dn_n      0 {1f*wire_scale}

* switch gates of cell 1, four a side, drains on a mid-rail node
Vring_mid ring_mid  0 {vdd/2}
Nswitch_a1 ring_mid inj_a 0 0 nmos_lvt l=20n nfin=1
Nswitch_a2 ring_mid inj_a 0 0 nmos_lvt l=20n nfin=1
Nswitch_a3 ring_mid inj_a 0 0 nmos_lvt l=20n nfin=1
Nswitch_a4 ring_mid inj_a 0 0 nmos_lvt l=20n nfin=1
Nswitch_b1 ring_mid inj_b 0 0 nmos_lvt l=20n nfin=1
Nswitch_b2 ring_mid inj_b 0 0 nmos_lvt l=20n nfin=1
Nswitch_b3 ring_mid inj_b 0 0 nmos_lvt l=20n nfin=1
Nswitch_b4 ring_mid inj_b 0 0 nmos_lvt l=20n nfin=1
Cinj_a    inj_a     0 {1f*wire_scale}
Cinj_b    inj_b     0 {1f*wire_scale}
Nclk_pin  0 inj_clk 0 0 nmos_lvt l=20n nfin=9
Cinj_clk  inj_clk   0 {1f*wire_scale}

.ic v(xring.p1)=0.6 v(xring.n1)=0.1 v(xring.p2)=0.6 v(xring.n2)=0.1
.ic v(xring.p3)=0.1 v(xring.n3)=0.6 v(xring.p4)=0.1 v(xring.n4)=0.6

.control
* Scalars that outlive a run are shell variables, since every tran opens a
* new plot and leaves the vectors of the last one behind.

* ----------------------------------------------------------------------------
* Band at vctrl 0.35 V
* ----------------------------------------------------------------------------
* Each search run lasts 3.4 ns, so that five rising edges after 1.6 ns come
* down to about 2.8 GHz. Runs of 2.8 ns held too few at ff devices with passives
* at 1.2, where the first band ran near 3.2 GHz.
set runs = 0
while $runs lt 5
  if $runs gt 0
    let code = $band
    let bit3 = floor(code/8)
    let bit2 = floor(code/4) - 2*floor(code/8)
    let bit1 = floor(code/2) - 2*floor(code/4)
    let bit0 = code - 2*floor(code/2)
    alterparam b3v = $&bit3
    alterparam b2v = $&bit2
    alterparam b1v = $&bit1
    alterparam b0v = $&bit0
    reset
  end
  tran 2p 3.4n
  if $runs = 0
    let code = floor((8*v(b3)[0] + 4*v(b2)[0] + 2*v(b1)[0] + v(b0)[0])/v(vdd)[0] + 0.5)
    set band = $&code
  end
  let ring_diff = v(xring.p1) - v(xring.n1)
  meas tran edge_a when ring_diff=0 rise=1 td=1.6n
  meas tran edge_b when ring_diff=0 rise=5 td=1.6n
  let freq = 4/(edge_b - edge_a)
  set freq_mid = $&freq
  echo "search: band $band, vctrl 0.35 V, $&freq Hz"
  let steps = floor(ln(freq/4.6875e9)/ln(1.075) + 0.5)
  let next = min(max($band + steps, 0), 15)
  let done = $runs + 1
  set runs = $&done
  if next = $band
    break
  end
  set band = $&next
end

* ----------------------------------------------------------------------------
* vctrl, one secant step from 0.35 V and 0.45 V
* ----------------------------------------------------------------------------
alterparam vc = 0.45
reset
tran 2p 3.4n
let ring_diff = v(xring.p1) - v(xring.n1)
meas tran edge_a when ring_diff=0 rise=1 td=1.6n
meas tran edge_b when ring_diff=0 rise=5 td=1.6n
let freq = 4/(edge_b - edge_a)
echo "search: band $band, vctrl 0.45 V, $&freq Hz"
let setting = 0.35 + 0.1*(4.6875e9 - $freq_mid)/(freq - $freq_mid)
let setting = min(max(setting, 0.15), v(vdd)[0] - 0.15)
set vctrl_set = $&setting
alterparam vc = $vctrl_set
reset

* ----------------------------------------------------------------------------
* Delays
* ----------------------------------------------------------------------------
* The two ref2 edges after the reset and the two fdiv edges after 2 ns,
* when the ring has settled. The ref2 path does not depend on the ring.

tran 2p 8.6n

* divider tap n3 p3, and the null share taken at every corner
let tap_step    = 4
let tap_diff    = v(xring.n3) - v(xring.p3)
let null_share  = 0.5
let period_lock = 1/4.6875e9
let half        = v(vdd)[0]/2

let ring_diff = v(xring.p1) - v(xring.n1)
meas tran edge_a when ring_diff=0 rise=1 td=3n
meas tran edge_b when ring_diff=0 rise=11 td=3n
let period = (edge_b - edge_a)/10

let d_r = 0
let d_f = 0
let d_inj = 0
foreach k 1 2
  meas tran t_ref2 when v(ref2)=$&half rise=$k td=1n
  let window = t_ref2 - 1.6e-9 + 5e-12
  meas tran t_ref when v(ref)=$&half rise=1 td=$&window
  meas tran t_up when v(inj_a)=$&half rise=1 td=$&t_ref
  meas tran t_down when v(inj_a)=$&half fall=1 td=$&t_ref
  let d_r = d_r + (t_ref2 - t_ref)/2
  let d_inj = d_inj + ((t_up + t_down)/2 - t_ref)/2
end
foreach k 1 2
  meas tran t_fdiv when v(fdiv)=$&half rise=$k td=2n
  let window = t_fdiv - period + 3e-12
  meas tran t_tap when tap_diff=0 rise=1 td=$&window
  let d_f = d_f + (t_fdiv - t_tap)/2
end

* ----------------------------------------------------------------------------
* t_align
* ----------------------------------------------------------------------------
let raw = d_r - d_f - d_inj + null_share*period_lock - tap_step*period_lock/8
let t_align = raw - period_lock*floor(raw/period_lock + 0.5)
let ring_ghz = 1e-9/period
let d_r_ps = 1e12*d_r
let d_f_ps = 1e12*d_f
let d_inj_ps = 1e12*d_inj
let t_align_ps = 1e12*t_align
echo "alignment_band = $band"
echo "alignment_vctrl = $vctrl_set"
echo "ring_ghz = $&ring_ghz"
echo "d_r_ps = $&d_r_ps"
echo "d_f_ps = $&d_f_ps"
echo "d_inj_ps = $&d_inj_ps"
echo "t_align_ps = $&t_align_ps"
echo run_complete
.endc
