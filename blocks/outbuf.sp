* ----------------------------------------------------------------------------
* outbuf.sp    differential-to-CMOS clock buffer
* ----------------------------------------------------------------------------

.subckt outbuf vdd vss inp inn out

* Input pair, self-biased complementary
* Each input sees nine 1-fin nMOS and nine 1-fin pMOS units, about 1 fF in all.
* Two equal resistors average the outputs onto the tail gates, which closes the
* common-mode loop.
Mn_inp_a      amp_n      inp        tail_n     vss  nmos_lvt l=20n nfin=1    $ one of nine matched units, 1 fin for low Cin
Mn_inp_b      amp_n      inp        tail_n     vss  nmos_lvt l=20n nfin=1    $ one of nine matched units, 1 fin for low Cin
Mn_inp_c      amp_n      inp        tail_n     vss  nmos_lvt l=20n nfin=1    $ one of nine matched units, 1 fin for low Cin
Mn_inp_d      amp_n      inp        tail_n     vss  nmos_lvt l=20n nfin=1    $ one of nine matched units, 1 fin for low Cin
Mn_inp_e      amp_n      inp        tail_n     vss  nmos_lvt l=20n nfin=1    $ one of nine matched units, 1 fin for low Cin
Mn_inp_f      amp_n      inp        tail_n     vss  nmos_lvt l=20n nfin=1    $ one of nine matched units, 1 fin for low Cin
Mn_inp_g      amp_n      inp        tail_n     vss  nmos_lvt l=20n nfin=1    $ one of nine matched units, 1 fin for low Cin
Mn_inp_h      amp_n      inp        tail_n     vss  nmos_lvt l=20n nfin=1    $ one of nine matched units, 1 fin for low Cin
Mn_inp_i      amp_n      inp        tail_n     vss  nmos_lvt l=20n nfin=1    $ one of nine matched units, 1 fin for low Cin
Mn_inn_a      amp_p      inn        tail_n     vss  nmos_lvt l=20n nfin=1    $ one of nine matched units, 1 fin for low Cin
Mn_inn_b      amp_p      inn        tail_n     vss  nmos_lvt l=20n nfin=1    $ one of nine matched units, 1 fin for low Cin
Mn_inn_c      amp_p      inn        tail_n     vss  nmos_lvt l=20n nfin=1    $ one of nine matched units, 1 fin for low Cin
Mn_inn_d      amp_p      inn        tail_n     vss  nmos_lvt l=20n nfin=1    $ one of nine matched units, 1 fin for low Cin
Mn_inn_e      amp_p      inn        tail_n     vss  nmos_lvt l=20n nfin=1    $ one of nine matched units, 1 fin for low Cin
Mn_inn_f      amp_p      inn        tail_n     vss  nmos_lvt l=20n nfin=1    $ one of nine matched units, 1 fin for low Cin
Mn_inn_g      amp_p      inn        tail_n     vss  nmos_lvt l=20n nfin=1    $ one of nine matched units, 1 fin for low Cin
Mn_inn_h      amp_p      inn        tail_n     vss  nmos_lvt l=20n nfin=1    $ one of nine matched units, 1 fin for low Cin
Mn_inn_i      amp_p      inn        tail_n     vss  nmos_lvt l=20n nfin=1    $ one of nine matched units, 1 fin for low Cin
Mp_inp_a      amp_n      inp        tail_p     vdd  pmos_lvt l=20n nfin=1    $ one of nine matched units, carries inputs near vdd
Mp_inp_b      amp_n      inp        tail_p     vdd  pmos_lvt l=20n nfin=1    $ one of nine matched units, carries inputs near vdd
Mp_inp_c      amp_n      inp        tail_p     vdd  pmos_lvt l=20n nfin=1    $ one of nine matched units, carries inputs near vdd
Mp_inp_d      amp_n      inp        tail_p     vdd  pmos_lvt l=20n nfin=1    $ one of nine matched units, carries inputs near vdd
Mp_inp_e      amp_n      inp        tail_p     vdd  pmos_lvt l=20n nfin=1    $ one of nine matched units, carries inputs near vdd
Mp_inp_f      amp_n      inp        tail_p     vdd  pmos_lvt l=20n nfin=1    $ one of nine matched units, carries inputs near vdd
Mp_inp_g      amp_n      inp        tail_p     vdd  pmos_lvt l=20n nfin=1    $ one of nine matched units, carries inputs near vdd
Mp_inp_h      amp_n      inp        tail_p     vdd  pmos_lvt l=20n nfin=1    $ one of nine matched units, carries inputs near vdd
Mp_inp_i      amp_n      inp        tail_p     vdd  pmos_lvt l=20n nfin=1    $ one of nine matched units, carries inputs near vdd
Mp_inn_a      amp_p      inn        tail_p     vdd  pmos_lvt l=20n nfin=1    $ one of nine matched units, carries inputs near vdd
Mp_inn_b      amp_p      inn        tail_p     vdd  pmos_lvt l=20n nfin=1    $ one of nine matched units, carries inputs near vdd
Mp_inn_c      amp_p      inn        tail_p     vdd  pmos_lvt l=20n nfin=1    $ one of nine matched units, carries inputs near vdd
Mp_inn_d      amp_p      inn        tail_p     vdd  pmos_lvt l=20n nfin=1    $ one of nine matched units, carries inputs near vdd
Mp_inn_e      amp_p      inn        tail_p     vdd  pmos_lvt l=20n nfin=1    $ one of nine matched units, carries inputs near vdd
Mp_inn_f      amp_p      inn        tail_p     vdd  pmos_lvt l=20n nfin=1    $ one of nine matched units, carries inputs near vdd
Mp_inn_g      amp_p      inn        tail_p     vdd  pmos_lvt l=20n nfin=1    $ one of nine matched units, carries inputs near vdd
Mp_inn_h      amp_p      inn        tail_p     vdd  pmos_lvt l=20n nfin=1    $ one of nine matched units, carries inputs near vdd
Mp_inn_i      amp_p      inn        tail_p     vdd  pmos_lvt l=20n nfin=1    $ one of nine matched units, carries inputs near vdd
Mn_tail       tail_n     cmfb       vss        vss  nmos_lvt l=20n nfin=4    $ 4 fins, the pair still switches at cm 0.35 V and ss
Mp_tail       tail_p     cmfb       vdd        vdd  pmos_lvt l=20n nfin=4    $ same as Mn_tail, output cm near vdd/2
R_cm_p        amp_p      cmfb       {20k*res_scale}                 $ high against the pair output resistance
R_cm_n        amp_n      cmfb       {20k*res_scale}                 $ equal to R_cm_p

* Comparators, one per polarity
Mn_cp_bias    cp_bias    amp_p      cp_tail_n  vss  nmos_lvt l=20n nfin=2    $ 2 fins, light load on amp_p and amp_n
Mn_cp_out     cp_out     amp_n      cp_tail_n  vss  nmos_lvt l=20n nfin=2    $ mirror of Mn_cp_bias
Mp_cp_bias    cp_bias    amp_p      cp_tail_p  vdd  pmos_lvt l=20n nfin=2    $ equal to nMOS for a symmetric swing
Mp_cp_out     cp_out     amp_n      cp_tail_p  vdd  pmos_lvt l=20n nfin=2    $ mirror of Mp_cp_bias
Mn_cp_tail    cp_tail_n  cp_bias    vss        vss  nmos_lvt l=20n nfin=2    $ self-biased tail, as wide as the pair
Mp_cp_tail    cp_tail_p  cp_bias    vdd        vdd  pmos_lvt l=20n nfin=2    $ self-biased tail, as wide as the pair
Mn_cn_bias    cn_bias    amp_n      cn_tail_n  vss  nmos_lvt l=20n nfin=2    $ copy of the other comparator
Mn_cn_out     cn_out     amp_p      cn_tail_n  vss  nmos_lvt l=20n nfin=2    $ copy of the other comparator
Mp_cn_bias    cn_bias    amp_n      cn_tail_p  vdd  pmos_lvt l=20n nfin=2    $ copy of the other comparator
Mp_cn_out     cn_out     amp_p      cn_tail_p  vdd  pmos_lvt l=20n nfin=2    $ copy of the other comparator
Mn_cn_tail    cn_tail_n  cn_bias    vss        vss  nmos_lvt l=20n nfin=2    $ copy of the other comparator
Mp_cn_tail    cn_tail_p  cn_bias    vdd        vdd  pmos_lvt l=20n nfin=2    $ copy of the other comparator

* Edge merge
* Both polarities drive the merge node, so each edge is the mean of a rising and a
* falling comparator edge. This cancels most of the duty error from common mode.
Mn_invert     inverted   cp_out     vss        vss  nmos_lvt l=20n nfin=1    $ minimum, only drives one merge inverter
Mp_invert     inverted   cp_out     vdd        vdd  pmos_lvt l=20n nfin=1    $ minimum, only drives one merge inverter
Mn_merge_p    merge      inverted   vss        vss  nmos_lvt l=20n nfin=1    $ equal to Mn_merge_n so neither path dominates
Mp_merge_p    merge      inverted   vdd        vdd  pmos_lvt l=20n nfin=1    $ equal to Mp_merge_n so neither path dominates
Mn_merge_n    merge      cn_out     vss        vss  nmos_lvt l=20n nfin=1    $ equal to Mn_merge_p
Mp_merge_n    merge      cn_out     vdd        vdd  pmos_lvt l=20n nfin=1    $ equal to Mp_merge_p

* Output driver
Mn_pre        drive      merge      vss        vss  nmos_lvt l=20n nfin=2    $ fan-out of 4 into the driver
Mp_pre        drive      merge      vdd        vdd  pmos_lvt l=20n nfin=2    $ fan-out of 4 into the driver
Mn_out        out        drive      vss        vss  nmos_lvt l=20n nfin=7    $ four DFFHQNx2 clock pins and 4 fF, 11 ps edges at tt
Mp_out        out        drive      vdd        vdd  pmos_lvt l=20n nfin=9    $ 9 against 7 fins sets the duty cycle to 50 % at tt

* Wire load
C_tail_n    tail_n     vss {0.15f*wire_scale}
C_tail_p    tail_p     vss {0.15f*wire_scale}
C_cmfb      cmfb       vss {0.15f*wire_scale}
C_amp_p     amp_p      vss {0.15f*wire_scale}
C_amp_n     amp_n      vss {0.15f*wire_scale}
C_cp_bias   cp_bias    vss {0.15f*wire_scale}
C_cp_out    cp_out     vss {0.15f*wire_scale}
C_cp_tail_n cp_tail_n  vss {0.15f*wire_scale}
C_cp_tail_p cp_tail_p  vss {0.15f*wire_scale}
C_cn_bias   cn_bias    vss {0.15f*wire_scale}
C_cn_out    cn_out     vss {0.15f*wire_scale}
C_cn_tail_n cn_tail_n  vss {0.15f*wire_scale}
C_cn_tail_p cn_tail_p  vss {0.15f*wire_scale}
C_inverted  inverted   vss {0.15f*wire_scale}
C_merge     merge      vss {0.15f*wire_scale}
C_drive     drive      vss {0.15f*wire_scale}

.ends
