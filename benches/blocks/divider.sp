* cells: divider DFFASRHQNx1_ASAP7_75t_L DFFHQNx1_ASAP7_75t_L BUFx2_ASAP7_75t_L BUFx4_ASAP7_75t_L
* ----------------------------------------------------------------------------
* divider.sp    count per fdiv period, reset latency and power
* ----------------------------------------------------------------------------

.param period=213.33p release={5.5*period-3p}

* Supplies, one per divider for its power
Vdd      vdd      0 {vdd}
Vdd_m13  vdd_m13  0 {vdd}
Vdd_m14  vdd_m14  0 {vdd}
Vdd_m15  vdd_m15  0 {vdd}
Vdd_m16  vdd_m16  0 {vdd}

* Clock, one kit buffer per divider in place of the outbuf driver
V_clk    clk_src  0 pulse(0 {vdd} 0 15p 15p {period/2-15p} {period})
R_clk    clk_src  clk_in   200
X_clk13  0 vdd clk_in  clk_m13 BUFx4_ASAP7_75t_L
X_clk14  0 vdd clk_in  clk_m14 BUFx4_ASAP7_75t_L
X_clk15  0 vdd clk_in  clk_m15 BUFx4_ASAP7_75t_L
X_clk16  0 vdd clk_in  clk_m16 BUFx4_ASAP7_75t_L
C_clk13  clk_m13  0 {1f*wire_scale}
C_clk14  clk_m14  0 {1f*wire_scale}
C_clk15  clk_m15  0 {1f*wire_scale}
C_clk16  clk_m16  0 {1f*wire_scale}

* Reset from the logic, released half a cycle from a clock edge
V_rst    rst_src  0 pwl(0 0 {release} 0 {release+20p} {vdd})
R_rst    rst_src  rst_in   200
X_rst    0 vdd rst_in  rst_n BUFx2_ASAP7_75t_L
C_rst    rst_n    0 {1f*wire_scale}

* Dividers by 13 to 16
X_m13    vdd_m13  0 clk_m13 rst_n 0   0   fdiv_m13 divider
X_m14    vdd_m14  0 clk_m14 rst_n 0   vdd fdiv_m14 divider
X_m15    vdd_m15  0 clk_m15 rst_n vdd 0   fdiv_m15 divider
X_m16    vdd_m16  0 clk_m16 rst_n vdd vdd fdiv_m16 divider

* fdiv load: PFD clock pin, logic counter clock pin and wire
X_pfd13  0 vdd fdiv_m13 vdd vdd vdd pfd13 DFFASRHQNx1_ASAP7_75t_L
X_pfd14  0 vdd fdiv_m14 vdd vdd vdd pfd14 DFFASRHQNx1_ASAP7_75t_L
X_pfd15  0 vdd fdiv_m15 vdd vdd vdd pfd15 DFFASRHQNx1_ASAP7_75t_L
X_pfd16  0 vdd fdiv_m16 vdd vdd vdd pfd16 DFFASRHQNx1_ASAP7_75t_L
X_cnt13  0 vdd fdiv_m13 0 cnt13 DFFHQNx1_ASAP7_75t_L
X_cnt14  0 vdd fdiv_m14 0 cnt14 DFFHQNx1_ASAP7_75t_L
X_cnt15  0 vdd fdiv_m15 0 cnt15 DFFHQNx1_ASAP7_75t_L
X_cnt16  0 vdd fdiv_m16 0 cnt16 DFFHQNx1_ASAP7_75t_L
C_fdiv13 fdiv_m13 0 {1f*wire_scale}
C_fdiv14 fdiv_m14 0 {1f*wire_scale}
C_fdiv15 fdiv_m15 0 {1f*wire_scale}
C_fdiv16 fdiv_m16 0 {1f*wire_scale}

.control
* The kit flip-flops fail the operating point at -40 C in ss and ff, so the
* run starts from zero with uic while rst_n is low.
save v(vdd) v(rst_n) v(clk_m15) v(fdiv_m13) v(fdiv_m14) v(fdiv_m15) v(fdiv_m16) i(vdd_m15)

* ----------------------------------------------------------------------------
* 4.6875 GHz, two fdiv periods
* ----------------------------------------------------------------------------
tran 2p 8.9n uic
let half = v(vdd)[0]/2
meas tran reset_at when v(rst_n)=$&half rise=1
meas tran clk1 when v(clk_m15)=$&half rise=1 td=$&reset_at
meas tran clk2 when v(clk_m15)=$&half rise=2 td=$&reset_at
let cycle = clk2-clk1
foreach ratio 13 14 15 16
  meas tran first when v(fdiv_m{$ratio})=$&half rise=1 td=$&reset_at
  meas tran second when v(fdiv_m{$ratio})=$&half rise=2 td=$&reset_at
  meas tran third when v(fdiv_m{$ratio})=$&half rise=3 td=$&reset_at
  meas tran low_in_reset max v(fdiv_m{$ratio}) from=0.6n to=$&reset_at
  let edges = floor((first-clk1)/cycle)+1
  let latency = 1e12*(first-clk1-(edges-1)*cycle)
  let count_a = (second-first)/cycle
  let count_b = (third-second)/cycle
  echo "k_m$ratio = $&edges"
  echo "latency_ps_m$ratio = $&latency"
  echo "count_m{$ratio}_first = $&count_a"
  echo "count_m{$ratio}_second = $&count_b"
  echo "fdiv_in_reset_m$ratio = $&low_in_reset"
end
meas tran start15 when v(fdiv_m15)=$&half rise=2 td=$&reset_at
meas tran stop15 when v(fdiv_m15)=$&half rise=3 td=$&reset_at
meas tran supply avg i(vdd_m15) from=start15 to=stop15
let power_uw_m15 = -1e6*supply*v(vdd)[0]
print power_uw_m15

* ----------------------------------------------------------------------------
* clk periods of 286 and 166 ps, one fdiv period
* ----------------------------------------------------------------------------
alterparam period=286p
reset
tran 2p 7.3n uic
let half = v(vdd)[0]/2
meas tran reset_at when v(rst_n)=$&half rise=1
meas tran clk1 when v(clk_m15)=$&half rise=1 td=$&reset_at
meas tran clk2 when v(clk_m15)=$&half rise=2 td=$&reset_at
let cycle = clk2-clk1
foreach ratio 13 14 15 16
  meas tran first when v(fdiv_m{$ratio})=$&half rise=1 td=$&reset_at
  meas tran second when v(fdiv_m{$ratio})=$&half rise=2 td=$&reset_at
  let edges = floor((first-clk1)/cycle)+1
  let count_a = (second-first)/cycle
  echo "k_m{$ratio}_at_286ps = $&edges"
  echo "count_m{$ratio}_at_286ps = $&count_a"
end

alterparam period=166p
reset
tran 2p 4.4n uic
let half = v(vdd)[0]/2
meas tran reset_at when v(rst_n)=$&half rise=1
meas tran clk1 when v(clk_m15)=$&half rise=1 td=$&reset_at
meas tran clk2 when v(clk_m15)=$&half rise=2 td=$&reset_at
let cycle = clk2-clk1
foreach ratio 13 14 15 16
  meas tran first when v(fdiv_m{$ratio})=$&half rise=1 td=$&reset_at
  meas tran second when v(fdiv_m{$ratio})=$&half rise=2 td=$&reset_at
  let edges = floor((first-clk1)/cycle)+1
  let count_a = (second-first)/cycle
  echo "k_m{$ratio}_at_166ps = $&edges"
  echo "count_m{$ratio}_at_166ps = $&count_a"
end

echo run_complete
.endc
