* ----------------------------------------------------------------------------
* sampler.sp    clocked comparator on the injected cell
* ----------------------------------------------------------------------------

.subckt sampler vdd vss inp inn clk early early_n

* Design aperture
* The instant whose input sign is decided lies this long after clk crosses
* half of vdd, at every corner and pw code. It sets the injection's advance.
* The value is the middle of the apertures that the sampler bench measures
* against inj_clk over the pw codes at tt, ss and ff.
.param aperture_ps = 0.86

* ----------------------------------------------------------------------------
* Preamp
* ----------------------------------------------------------------------------
* The outbuf's input stage, unit for unit, so that the ring output it hangs
* on sees the same load as the outputs that carry an outbuf or a dummy.
Mn_inp_a      amp_n      inp        tail_n     vss  nmos_lvt l=20n nfin=1    $ one of nine matched units, as the outbuf's
Mn_inp_b      amp_n      inp        tail_n     vss  nmos_lvt l=20n nfin=1    $ one of nine matched units, as the outbuf's
Mn_inp_c      amp_n      inp        tail_n     vss  nmos_lvt l=20n nfin=1    $ one of nine matched units, as the outbuf's
Mn_inp_d      amp_n      inp        tail_n     vss  nmos_lvt l=20n nfin=1    $ one of nine matched units, as the outbuf's
Mn_inp_e      amp_n      inp        tail_n     vss  nmos_lvt l=20n nfin=1    $ one of nine matched units, as the outbuf's
Mn_inp_f      amp_n      inp        tail_n     vss  nmos_lvt l=20n nfin=1    $ one of nine matched units, as the outbuf's
Mn_inp_g      amp_n      inp        tail_n     vss  nmos_lvt l=20n nfin=1    $ one of nine matched units, as the outbuf's
Mn_inp_h      amp_n      inp        tail_n     vss  nmos_lvt l=20n nfin=1    $ one of nine matched units, as the outbuf's
Mn_inp_i      amp_n      inp        tail_n     vss  nmos_lvt l=20n nfin=1    $ one of nine matched units, as the outbuf's
Mn_inn_a      amp_p      inn        tail_n     vss  nmos_lvt l=20n nfin=1    $ one of nine matched units, as the outbuf's
Mn_inn_b      amp_p      inn        tail_n     vss  nmos_lvt l=20n nfin=1    $ one of nine matched units, as the outbuf's
Mn_inn_c      amp_p      inn        tail_n     vss  nmos_lvt l=20n nfin=1    $ one of nine matched units, as the outbuf's
Mn_inn_d      amp_p      inn        tail_n     vss  nmos_lvt l=20n nfin=1    $ one of nine matched units, as the outbuf's
Mn_inn_e      amp_p      inn        tail_n     vss  nmos_lvt l=20n nfin=1    $ one of nine matched units, as the outbuf's
Mn_inn_f      amp_p      inn        tail_n     vss  nmos_lvt l=20n nfin=1    $ one of nine matched units, as the outbuf's
Mn_inn_g      amp_p      inn        tail_n     vss  nmos_lvt l=20n nfin=1    $ one of nine matched units, as the outbuf's
Mn_inn_h      amp_p      inn        tail_n     vss  nmos_lvt l=20n nfin=1    $ one of nine matched units, as the outbuf's
Mn_inn_i      amp_p      inn        tail_n     vss  nmos_lvt l=20n nfin=1    $ one of nine matched units, as the outbuf's
Mp_inp_a      amp_n      inp        tail_p     vdd  pmos_lvt l=20n nfin=1    $ one of nine matched units, as the outbuf's
Mp_inp_b      amp_n      inp        tail_p     vdd  pmos_lvt l=20n nfin=1    $ one of nine matched units, as the outbuf's
Mp_inp_c      amp_n      inp        tail_p     vdd  pmos_lvt l=20n nfin=1    $ one of nine matched units, as the outbuf's
Mp_inp_d      amp_n      inp        tail_p     vdd  pmos_lvt l=20n nfin=1    $ one of nine matched units, as the outbuf's
Mp_inp_e      amp_n      inp        tail_p     vdd  pmos_lvt l=20n nfin=1    $ one of nine matched units, as the outbuf's
Mp_inp_f      amp_n      inp        tail_p     vdd  pmos_lvt l=20n nfin=1    $ one of nine matched units, as the outbuf's
Mp_inp_g      amp_n      inp        tail_p     vdd  pmos_lvt l=20n nfin=1    $ one of nine matched units, as the outbuf's
Mp_inp_h      amp_n      inp        tail_p     vdd  pmos_lvt l=20n nfin=1    $ one of nine matched units, as the outbuf's
Mp_inp_i      amp_n      inp        tail_p     vdd  pmos_lvt l=20n nfin=1    $ one of nine matched units, as the outbuf's
Mp_inn_a      amp_p      inn        tail_p     vdd  pmos_lvt l=20n nfin=1    $ one of nine matched units, as the outbuf's
Mp_inn_b      amp_p      inn        tail_p     vdd  pmos_lvt l=20n nfin=1    $ one of nine matched units, as the outbuf's
Mp_inn_c      amp_p      inn        tail_p     vdd  pmos_lvt l=20n nfin=1    $ one of nine matched units, as the outbuf's
Mp_inn_d      amp_p      inn        tail_p     vdd  pmos_lvt l=20n nfin=1    $ one of nine matched units, as the outbuf's
Mp_inn_e      amp_p      inn        tail_p     vdd  pmos_lvt l=20n nfin=1    $ one of nine matched units, as the outbuf's
Mp_inn_f      amp_p      inn        tail_p     vdd  pmos_lvt l=20n nfin=1    $ one of nine matched units, as the outbuf's
Mp_inn_g      amp_p      inn        tail_p     vdd  pmos_lvt l=20n nfin=1    $ one of nine matched units, as the outbuf's
Mp_inn_h      amp_p      inn        tail_p     vdd  pmos_lvt l=20n nfin=1    $ one of nine matched units, as the outbuf's
Mp_inn_i      amp_p      inn        tail_p     vdd  pmos_lvt l=20n nfin=1    $ one of nine matched units, as the outbuf's
Mn_tail       tail_n     cmfb       vss        vss  nmos_lvt l=20n nfin=4    $ as the outbuf's tail
Mp_tail       tail_p     cmfb       vdd        vdd  pmos_lvt l=20n nfin=4    $ as the outbuf's tail
R_cm_p        amp_p      cmfb       {20k*res_scale}                 $ as the outbuf's common-mode loop
R_cm_n        amp_n      cmfb       {20k*res_scale}                 $ equal to R_cm_p

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------
* Double tail, evaluating while clk is high. A StrongARM's input pair stays in
* series with its latch, and the ring tap swinging through 0.6 V after the
* sampling instant turned off the winning side's pair and stopped it short of
* the rails. Here the latch takes only the order in which the integrating
* nodes fall, and holds it whatever the inputs do after.

* integrating stage
* The input pair takes the four nMOS fins that the outbuf's comparator
* gates put on each preamp output, and a pMOS gate of four fins on each
* output stands for the other half of them.
Mcmp_p_a      fall_p     amp_p      common     vss  nmos_lvt l=20n nfin=1    $ one of four matched units, the outbuf's nMOS gate load
Mcmp_p_b      fall_p     amp_p      common     vss  nmos_lvt l=20n nfin=1    $ one of four matched units, the outbuf's nMOS gate load
Mcmp_p_c      fall_p     amp_p      common     vss  nmos_lvt l=20n nfin=1    $ one of four matched units, the outbuf's nMOS gate load
Mcmp_p_d      fall_p     amp_p      common     vss  nmos_lvt l=20n nfin=1    $ one of four matched units, the outbuf's nMOS gate load
Mcmp_n_a      fall_n     amp_n      common     vss  nmos_lvt l=20n nfin=1    $ one of four matched units, the outbuf's nMOS gate load
Mcmp_n_b      fall_n     amp_n      common     vss  nmos_lvt l=20n nfin=1    $ one of four matched units, the outbuf's nMOS gate load
Mcmp_n_c      fall_n     amp_n      common     vss  nmos_lvt l=20n nfin=1    $ one of four matched units, the outbuf's nMOS gate load
Mcmp_n_d      fall_n     amp_n      common     vss  nmos_lvt l=20n nfin=1    $ one of four matched units, the outbuf's nMOS gate load
Mload_p       vdd        amp_p      vdd        vdd  pmos_lvt l=20n nfin=4    $ the outbuf's pMOS gate load on amp_p
Mload_n       vdd        amp_n      vdd        vdd  pmos_lvt l=20n nfin=4    $ the outbuf's pMOS gate load on amp_n
Mcmp_tail     common     clk        vss        vss  nmos_lvt l=20n nfin=3    $ three quarters of one side of the pair, within the clock pin load

* Stretched evaluation
* The narrowest pulses (9 ps at code 0 and ff) end before the latch has
* decided, and an inverter chain swallows them. The clock's rise sets
* stretch, which four inverters later releases itself once clk is low, so
* the precharge stays off and the latch stays fed for at least that long.
Mset          stretch_n  clk        vss        vss  nmos_lvt l=20n nfin=2    $ sets at once as clk rises, over the keeper
Mrelease_clk  release    clk        vdd        vdd  pmos_lvt l=20n nfin=2    $ releases only while clk is low, over the keeper
Mrelease_late stretch_n  late_n     release    vdd  pmos_lvt l=20n nfin=2    $ releases after the chain's delay, over the keeper
Mstretch_n    stretch    stretch_n  vss        vss  nmos_lvt l=20n nfin=1    $ minimum
Mstretch_p    stretch    stretch_n  vdd        vdd  pmos_lvt l=20n nfin=1    $ minimum
Mkeep_n       stretch_n  stretch    vss        vss  nmos_lvt l=40n nfin=1    $ weak keeper between set and release
Mkeep_p       stretch_n  stretch    release    vdd  pmos_lvt l=40n nfin=1    $ weak keeper between release and set, off while clk is high
Mdelay1_n     delay1     stretch    vss        vss  nmos_lvt l=40n nfin=1    $ long channel, delay at low power
Mdelay1_p     delay1     stretch    vdd        vdd  pmos_lvt l=40n nfin=1    $ long channel, delay at low power
Mdelay2_n     delay2     delay1     vss        vss  nmos_lvt l=40n nfin=1    $ long channel, delay at low power
Mdelay2_p     delay2     delay1     vdd        vdd  pmos_lvt l=40n nfin=1    $ long channel, delay at low power
Mdelay3_n     late_n     delay2     vss        vss  nmos_lvt l=40n nfin=1    $ long channel, delay at low power
Mdelay3_p     late_n     delay2     vdd        vdd  pmos_lvt l=40n nfin=1    $ long channel, delay at low power

* precharge while clk is low and stretch released
Mreset_p      fall_p     clk        reset_p    vdd  pmos_lvt l=20n nfin=1    $ off at once when clk rises, minimum
Mreset_hold_p reset_p    stretch    vdd        vdd  pmos_lvt l=20n nfin=1    $ off until stretch releases
Mreset_n      fall_n     clk        reset_n    vdd  pmos_lvt l=20n nfin=1    $ equal to the other side
Mreset_hold_n reset_n    stretch    vdd        vdd  pmos_lvt l=20n nfin=1    $ equal to the other side

* latching stage, decide_p rises when amp_p is higher
Mlatch_tail   top        stretch_n  vdd        vdd  pmos_lvt l=20n nfin=4    $ feeds both sides of the latch at once
Mlatch_p_p    decide_p   decide_n   top        vdd  pmos_lvt l=20n nfin=2    $ regeneration, twice the nMOS for equal strength
Mlatch_p_n    decide_n   decide_p   top        vdd  pmos_lvt l=20n nfin=2    $ equal to Mlatch_p_p
Mlatch_n_p    decide_p   decide_n   vss        vss  nmos_lvt l=20n nfin=1    $ holds the losing side low
Mlatch_n_n    decide_n   decide_p   vss        vss  nmos_lvt l=20n nfin=1    $ equal to Mlatch_n_p
Mclear_p      decide_p   fall_p     vss        vss  nmos_lvt l=20n nfin=2    $ holds decide_p low until fall_p falls
Mclear_n      decide_n   fall_n     vss        vss  nmos_lvt l=20n nfin=2    $ holds decide_n low until fall_n falls

* ----------------------------------------------------------------------------
* Hold latch
* ----------------------------------------------------------------------------
* Two inverters keep the latch's state off the comparator outputs, whose
* loads it would otherwise set. A latch on the outputs, and one behind a
* single inverter, made the threshold follow the last decision by 3 ps and
* 1.2 ps at tt. The NOR latch holds the last decision while both buffered
* outputs are low in reset.
Mbuf1_n_p     buf_p      decide_p   vss        vss  nmos_lvt l=20n nfin=1    $ minimum, equal load on both outputs
Mbuf1_p_p     buf_p      decide_p   vdd        vdd  pmos_lvt l=20n nfin=1    $ minimum, equal load on both outputs
Mbuf1_n_n     buf_n      decide_n   vss        vss  nmos_lvt l=20n nfin=1    $ equal to the other side
Mbuf1_p_n     buf_n      decide_n   vdd        vdd  pmos_lvt l=20n nfin=1    $ equal to the other side
Mbuf2_n_p     set_p      buf_p      vss        vss  nmos_lvt l=20n nfin=1    $ minimum, drives one NOR input
Mbuf2_p_p     set_p      buf_p      vdd        vdd  pmos_lvt l=20n nfin=1    $ minimum, drives one NOR input
Mbuf2_n_n     set_n      buf_n      vss        vss  nmos_lvt l=20n nfin=1    $ equal to the other side
Mbuf2_p_n     set_n      buf_n      vdd        vdd  pmos_lvt l=20n nfin=1    $ equal to the other side

Mhold_n1_e    early_n    set_p      vss        vss  nmos_lvt l=20n nfin=1    $ minimum, drives one wire and a flop
Mhold_n2_e    early_n    early      vss        vss  nmos_lvt l=20n nfin=1    $ minimum, drives one wire and a flop
Mhold_p1_e    hold_e     set_p      vdd        vdd  pmos_lvt l=20n nfin=2    $ two in series, as fast as one nMOS
Mhold_p2_e    early_n    early      hold_e     vdd  pmos_lvt l=20n nfin=2    $ two in series, as fast as one nMOS
Mhold_n1_l    early      set_n      vss        vss  nmos_lvt l=20n nfin=1    $ equal to the other side
Mhold_n2_l    early      early_n    vss        vss  nmos_lvt l=20n nfin=1    $ equal to the other side
Mhold_p1_l    hold_l     set_n      vdd        vdd  pmos_lvt l=20n nfin=2    $ equal to the other side
Mhold_p2_l    early      early_n    hold_l     vdd  pmos_lvt l=20n nfin=2    $ equal to the other side

* Wire load
C_tail_n      tail_n     vss {0.15f*wire_scale}
C_tail_p      tail_p     vss {0.15f*wire_scale}
C_cmfb        cmfb       vss {0.15f*wire_scale}
C_amp_p       amp_p      vss {0.15f*wire_scale}
C_amp_n       amp_n      vss {0.15f*wire_scale}
C_common      common     vss {0.15f*wire_scale}
C_fall_p      fall_p     vss {0.15f*wire_scale}
C_fall_n      fall_n     vss {0.15f*wire_scale}
C_stretch_n   stretch_n  vss {0.15f*wire_scale}
C_stretch     stretch    vss {0.15f*wire_scale}
C_release     release    vss {0.15f*wire_scale}
C_top         top        vss {0.15f*wire_scale}
C_delay1      delay1     vss {0.15f*wire_scale}
C_delay2      delay2     vss {0.15f*wire_scale}
C_late_n      late_n     vss {0.15f*wire_scale}
C_reset_p     reset_p    vss {0.15f*wire_scale}
C_reset_n     reset_n    vss {0.15f*wire_scale}
C_decide_p    decide_p   vss {0.15f*wire_scale}
C_decide_n    decide_n   vss {0.15f*wire_scale}
C_buf_p       buf_p      vss {0.15f*wire_scale}
C_buf_n       buf_n      vss {0.15f*wire_scale}
C_set_p       set_p      vss {0.15f*wire_scale}
C_set_n       set_n      vss {0.15f*wire_scale}
C_hold_e      hold_e     vss {0.15f*wire_scale}
C_hold_l      hold_l     vss {0.15f*wire_scale}

.ends sampler
