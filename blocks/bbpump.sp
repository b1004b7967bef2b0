* ----------------------------------------------------------------------------
* bbpump.sp    bang-bang pump into the zero node, with its flops
* ----------------------------------------------------------------------------
.subckt bbpump vdd vss early early_n ref ref2 steer_alt bb_en vzero early_a early_b

* ----------------------------------------------------------------------------
* Clock buffers
* ----------------------------------------------------------------------------
* ref sets injgen's pulse centre and ref2 the PFD's phase, so each carries
* one 1-fin inverter here and the flops hang on the copies.

Mref_b_n    ref_b     ref       vss       vss nmos_lvt l=20n nfin=1   $ the only load on ref
Mref_b_p    ref_b     ref       vdd       vdd pmos_lvt l=20n nfin=1   $ the only load on ref
Mref_d_n    ref_d     ref_b     vss       vss nmos_lvt l=20n nfin=2   $ clocks two flops
Mref_d_p    ref_d     ref_b     vdd       vdd pmos_lvt l=20n nfin=2   $ clocks two flops
Mref2_b_n   ref2_b    ref2      vss       vss nmos_lvt l=20n nfin=1   $ the only load on ref2
Mref2_b_p   ref2_b    ref2      vdd       vdd pmos_lvt l=20n nfin=1   $ the only load on ref2
Mref2_d_n   ref2_d    ref2_b    vss       vss nmos_lvt l=20n nfin=2   $ clocks two flops
Mref2_d_p   ref2_d    ref2_b    vdd       vdd pmos_lvt l=20n nfin=2   $ clocks two flops

* ----------------------------------------------------------------------------
* Side select
* ----------------------------------------------------------------------------
* A pulse on side b fires on the reference edge where ref2 falls, with
* steer_alt high, and reads the sampler's tap with its sign swapped. At the
* falling edge after it ref2 is low, so early_n is taken when steer_alt is
* high and ref2 low.

Msel_pa     sel_n     steer_alt vdd       vdd pmos_lvt l=20n nfin=1   $ static for 800 ps, minimum
Msel_pb     sel_n     ref2_b    vdd       vdd pmos_lvt l=20n nfin=1   $ static for 800 ps, minimum
Msel_na     sel_n     steer_alt sel_x     vss nmos_lvt l=20n nfin=1   $ static for 800 ps, minimum
Msel_nb     sel_x     ref2_b    vss       vss nmos_lvt l=20n nfin=1   $ static for 800 ps, minimum
Msel_n      sel       sel_n     vss       vss nmos_lvt l=20n nfin=1   $ drives two pass gates
Msel_p      sel       sel_n     vdd       vdd pmos_lvt l=20n nfin=1   $ drives two pass gates
Mmux_a_n    d1        sel_n     early     vss nmos_lvt l=20n nfin=1   $ same load on early and early_n
Mmux_a_p    d1        sel       early     vdd pmos_lvt l=20n nfin=1   $ same load on early and early_n
Mmux_b_n    d1        sel       early_n   vss nmos_lvt l=20n nfin=1   $ same load on early and early_n
Mmux_b_p    d1        sel_n     early_n   vdd pmos_lvt l=20n nfin=1   $ same load on early and early_n

* ----------------------------------------------------------------------------
* Resynchronising flops
* ----------------------------------------------------------------------------
* Static flops, since a dynamic node droops within a half period when hot.
* The first takes the decision on the falling reference edge, 700 ps after
* the sampler's latch has settled. The second takes it on the next rising
* edge and steers the pump for one reference period.

* master, open while ref_b is low
Mf1_mi_n    f1_ma     ref_d     d1        vss nmos_lvt l=20n nfin=1   $ minimum pass gate
Mf1_mi_p    f1_ma     ref_b     d1        vdd pmos_lvt l=20n nfin=1   $ minimum pass gate
Mf1_m1_n    f1_mb     f1_ma     vss       vss nmos_lvt l=20n nfin=1   $ drives the slave pass gate
Mf1_m1_p    f1_mb     f1_ma     vdd       vdd pmos_lvt l=20n nfin=1   $ drives the slave pass gate
Mf1_m2_n    f1_mf     f1_mb     vss       vss nmos_lvt l=20n nfin=1   $ keeper, minimum
Mf1_m2_p    f1_mf     f1_mb     vdd       vdd pmos_lvt l=20n nfin=1   $ keeper, minimum
Mf1_mh_n    f1_ma     ref_b     f1_mf     vss nmos_lvt l=20n nfin=1   $ keeper pass gate, minimum
Mf1_mh_p    f1_ma     ref_d     f1_mf     vdd pmos_lvt l=20n nfin=1   $ keeper pass gate, minimum
* slave, open while ref_b is high
Mf1_si_n    f1_sa     ref_b     f1_mb     vss nmos_lvt l=20n nfin=1   $ minimum pass gate
Mf1_si_p    f1_sa     ref_d     f1_mb     vdd pmos_lvt l=20n nfin=1   $ minimum pass gate
Mf1_q_n     q1        f1_sa     vss       vss nmos_lvt l=20n nfin=1   $ drives three flops
Mf1_q_p     q1        f1_sa     vdd       vdd pmos_lvt l=20n nfin=1   $ drives three flops
Mf1_s2_n    f1_sf     q1        vss       vss nmos_lvt l=20n nfin=1   $ keeper, minimum
Mf1_s2_p    f1_sf     q1        vdd       vdd pmos_lvt l=20n nfin=1   $ keeper, minimum
Mf1_sh_n    f1_sa     ref_d     f1_sf     vss nmos_lvt l=20n nfin=1   $ keeper pass gate, minimum
Mf1_sh_p    f1_sa     ref_b     f1_sf     vdd pmos_lvt l=20n nfin=1   $ keeper pass gate, minimum

* master, open while ref_d is low
Mf2_mi_n    f2_ma     ref_b     q1        vss nmos_lvt l=20n nfin=1   $ minimum pass gate
Mf2_mi_p    f2_ma     ref_d     q1        vdd pmos_lvt l=20n nfin=1   $ minimum pass gate
Mf2_m1_n    f2_mb     f2_ma     vss       vss nmos_lvt l=20n nfin=1   $ drives the slave pass gate
Mf2_m1_p    f2_mb     f2_ma     vdd       vdd pmos_lvt l=20n nfin=1   $ drives the slave pass gate
Mf2_m2_n    f2_mf     f2_mb     vss       vss nmos_lvt l=20n nfin=1   $ keeper, minimum
Mf2_m2_p    f2_mf     f2_mb     vdd       vdd pmos_lvt l=20n nfin=1   $ keeper, minimum
Mf2_mh_n    f2_ma     ref_d     f2_mf     vss nmos_lvt l=20n nfin=1   $ keeper pass gate, minimum
Mf2_mh_p    f2_ma     ref_b     f2_mf     vdd pmos_lvt l=20n nfin=1   $ keeper pass gate, minimum
* slave, open while ref_d is high
Mf2_si_n    f2_sa     ref_d     f2_mb     vss nmos_lvt l=20n nfin=1   $ minimum pass gate
Mf2_si_p    f2_sa     ref_b     f2_mb     vdd pmos_lvt l=20n nfin=1   $ minimum pass gate
Mf2_q_n     q2        f2_sa     vss       vss nmos_lvt l=20n nfin=1   $ drives the steering gates
Mf2_q_p     q2        f2_sa     vdd       vdd pmos_lvt l=20n nfin=1   $ drives the steering gates
Mf2_s2_n    f2_sf     q2        vss       vss nmos_lvt l=20n nfin=1   $ keeper, minimum
Mf2_s2_p    f2_sf     q2        vdd       vdd pmos_lvt l=20n nfin=1   $ keeper, minimum
Mf2_sh_n    f2_sa     ref_b     f2_sf     vss nmos_lvt l=20n nfin=1   $ keeper pass gate, minimum
Mf2_sh_p    f2_sa     ref_d     f2_sf     vdd pmos_lvt l=20n nfin=1   $ keeper pass gate, minimum

* ----------------------------------------------------------------------------
* Side outputs
* ----------------------------------------------------------------------------
* ref2 falls on the edge after a side-a pulse and rises on the edge after a
* side-b pulse, so each flop holds its side's decision for a ref2 period.

* master, open while ref2_b is low
Mfa_mi_n    fa_ma     ref2_d    q1        vss nmos_lvt l=20n nfin=1   $ minimum pass gate
Mfa_mi_p    fa_ma     ref2_b    q1        vdd pmos_lvt l=20n nfin=1   $ minimum pass gate
Mfa_m1_n    fa_mb     fa_ma     vss       vss nmos_lvt l=20n nfin=1   $ drives the slave pass gate
Mfa_m1_p    fa_mb     fa_ma     vdd       vdd pmos_lvt l=20n nfin=1   $ drives the slave pass gate
Mfa_m2_n    fa_mf     fa_mb     vss       vss nmos_lvt l=20n nfin=1   $ keeper, minimum
Mfa_m2_p    fa_mf     fa_mb     vdd       vdd pmos_lvt l=20n nfin=1   $ keeper, minimum
Mfa_mh_n    fa_ma     ref2_b    fa_mf     vss nmos_lvt l=20n nfin=1   $ keeper pass gate, minimum
Mfa_mh_p    fa_ma     ref2_d    fa_mf     vdd pmos_lvt l=20n nfin=1   $ keeper pass gate, minimum
* slave, open while ref2_b is high
Mfa_si_n    fa_sa     ref2_b    fa_mb     vss nmos_lvt l=20n nfin=1   $ minimum pass gate
Mfa_si_p    fa_sa     ref2_d    fa_mb     vdd pmos_lvt l=20n nfin=1   $ minimum pass gate
Mfa_q_n     early_a   fa_sa     vss       vss nmos_lvt l=20n nfin=1   $ drives a logic pin and 1 fF of wire
Mfa_q_p     early_a   fa_sa     vdd       vdd pmos_lvt l=20n nfin=1   $ drives a logic pin and 1 fF of wire
Mfa_s2_n    fa_sf     early_a   vss       vss nmos_lvt l=20n nfin=1   $ keeper, minimum
Mfa_s2_p    fa_sf     early_a   vdd       vdd pmos_lvt l=20n nfin=1   $ keeper, minimum
Mfa_sh_n    fa_sa     ref2_d    fa_sf     vss nmos_lvt l=20n nfin=1   $ keeper pass gate, minimum
Mfa_sh_p    fa_sa     ref2_b    fa_sf     vdd pmos_lvt l=20n nfin=1   $ keeper pass gate, minimum

* master, open while ref2_d is low
Mfb_mi_n    fb_ma     ref2_b    q1        vss nmos_lvt l=20n nfin=1   $ minimum pass gate
Mfb_mi_p    fb_ma     ref2_d    q1        vdd pmos_lvt l=20n nfin=1   $ minimum pass gate
Mfb_m1_n    fb_mb     fb_ma     vss       vss nmos_lvt l=20n nfin=1   $ drives the slave pass gate
Mfb_m1_p    fb_mb     fb_ma     vdd       vdd pmos_lvt l=20n nfin=1   $ drives the slave pass gate
Mfb_m2_n    fb_mf     fb_mb     vss       vss nmos_lvt l=20n nfin=1   $ keeper, minimum
Mfb_m2_p    fb_mf     fb_mb     vdd       vdd pmos_lvt l=20n nfin=1   $ keeper, minimum
Mfb_mh_n    fb_ma     ref2_d    fb_mf     vss nmos_lvt l=20n nfin=1   $ keeper pass gate, minimum
Mfb_mh_p    fb_ma     ref2_b    fb_mf     vdd pmos_lvt l=20n nfin=1   $ keeper pass gate, minimum
* slave, open while ref2_d is high
Mfb_si_n    fb_sa     ref2_d    fb_mb     vss nmos_lvt l=20n nfin=1   $ minimum pass gate
Mfb_si_p    fb_sa     ref2_b    fb_mb     vdd pmos_lvt l=20n nfin=1   $ minimum pass gate
Mfb_q_n     early_b   fb_sa     vss       vss nmos_lvt l=20n nfin=1   $ drives a logic pin and 1 fF of wire
Mfb_q_p     early_b   fb_sa     vdd       vdd pmos_lvt l=20n nfin=1   $ drives a logic pin and 1 fF of wire
Mfb_s2_n    fb_sf     early_b   vss       vss nmos_lvt l=20n nfin=1   $ keeper, minimum
Mfb_s2_p    fb_sf     early_b   vdd       vdd pmos_lvt l=20n nfin=1   $ keeper, minimum
Mfb_sh_n    fb_sa     ref2_b    fb_sf     vss nmos_lvt l=20n nfin=1   $ keeper pass gate, minimum
Mfb_sh_p    fb_sa     ref2_d    fb_sf     vdd pmos_lvt l=20n nfin=1   $ keeper pass gate, minimum

* ----------------------------------------------------------------------------
* Steering
* ----------------------------------------------------------------------------
Mbb_en_n_n  bb_en_n   bb_en     vss       vss nmos_lvt l=20n nfin=1   $ static level
Mbb_en_n_p  bb_en_n   bb_en     vdd       vdd pmos_lvt l=20n nfin=1   $ static level
Mup_pa      up_n      q2        vdd       vdd pmos_lvt l=20n nfin=1   $ NAND with bb_en
Mup_pb      up_n      bb_en     vdd       vdd pmos_lvt l=20n nfin=1   $ NAND with bb_en
Mup_na      up_n      q2        up_x      vss nmos_lvt l=20n nfin=1   $ NAND with bb_en
Mup_nb      up_x      bb_en     vss       vss nmos_lvt l=20n nfin=1   $ NAND with bb_en
Mup_n       up        up_n      vss       vss nmos_lvt l=20n nfin=1   $ dump switch gate
Mup_p       up        up_n      vdd       vdd pmos_lvt l=20n nfin=1   $ dump switch gate
Mdn_pa      dn_x      q2        vdd       vdd pmos_lvt l=20n nfin=1   $ NOR with bb_en_n
Mdn_pb      dn        bb_en_n   dn_x      vdd pmos_lvt l=20n nfin=1   $ NOR with bb_en_n
Mdn_na      dn        q2        vss       vss nmos_lvt l=20n nfin=1   $ NOR with bb_en_n
Mdn_nb      dn        bb_en_n   vss       vss nmos_lvt l=20n nfin=1   $ NOR with bb_en_n
Mdn_n_n     dn_n      dn        vss       vss nmos_lvt l=20n nfin=1   $ dump switch gate
Mdn_n_p     dn_n      dn        vdd       vdd pmos_lvt l=20n nfin=1   $ dump switch gate

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* A self-biased loop sets the unit current to n Vt ln(8) / R. It rises with
* temperature, so ss, whose ring gain is lowest and C1 largest, gets 12 %
* more than tt, where a resistor from vdd would give less. Every
* nMOS device is a unit of two 1-fin 40 nm devices under an 8-fin 20 nm
* device on one gate, and every pMOS device one 1-fin 40 nm device under a
* 16-fin 20 nm device, which leaves the source more headroom at ss. The
* wide device holds the narrow ones' drains still, so each current moves
* by 2 to 5 % from 0.15 V to vdd - 0.15 V.

* reference diode, one unit
Mnref_t     nbias     nbias     nref_1    vss nmos_lvt l=20n nfin=8   $ one unit, copied by the sink
Mnref_m     nref_1    nbias     nref_2    vss nmos_lvt l=40n nfin=1   $ one unit, copied by the sink
Mnref_b     nref_2    nbias     vss       vss nmos_lvt l=40n nfin=1   $ one unit, copied by the sink

* eight units over the resistor
Mnk1_t      pbias     nbias     nk_1      vss nmos_lvt l=20n nfin=8   $ one of eight units, ln(8) sets the drop
Mnk1_m      nk_1      nbias     nk_2      vss nmos_lvt l=40n nfin=1   $ one of eight units, ln(8) sets the drop
Mnk1_b      nk_2      nbias     ptat      vss nmos_lvt l=40n nfin=1   $ one of eight units, ln(8) sets the drop
Mnk2_t      pbias     nbias     nk_1      vss nmos_lvt l=20n nfin=8   $ one of eight units, ln(8) sets the drop
Mnk2_m      nk_1      nbias     nk_2      vss nmos_lvt l=40n nfin=1   $ one of eight units, ln(8) sets the drop
Mnk2_b      nk_2      nbias     ptat      vss nmos_lvt l=40n nfin=1   $ one of eight units, ln(8) sets the drop
Mnk3_t      pbias     nbias     nk_1      vss nmos_lvt l=20n nfin=8   $ one of eight units, ln(8) sets the drop
Mnk3_m      nk_1      nbias     nk_2      vss nmos_lvt l=40n nfin=1   $ one of eight units, ln(8) sets the drop
Mnk3_b      nk_2      nbias     ptat      vss nmos_lvt l=40n nfin=1   $ one of eight units, ln(8) sets the drop
Mnk4_t      pbias     nbias     nk_1      vss nmos_lvt l=20n nfin=8   $ one of eight units, ln(8) sets the drop
Mnk4_m      nk_1      nbias     nk_2      vss nmos_lvt l=40n nfin=1   $ one of eight units, ln(8) sets the drop
Mnk4_b      nk_2      nbias     ptat      vss nmos_lvt l=40n nfin=1   $ one of eight units, ln(8) sets the drop
Mnk5_t      pbias     nbias     nk_1      vss nmos_lvt l=20n nfin=8   $ one of eight units, ln(8) sets the drop
Mnk5_m      nk_1      nbias     nk_2      vss nmos_lvt l=40n nfin=1   $ one of eight units, ln(8) sets the drop
Mnk5_b      nk_2      nbias     ptat      vss nmos_lvt l=40n nfin=1   $ one of eight units, ln(8) sets the drop
Mnk6_t      pbias     nbias     nk_1      vss nmos_lvt l=20n nfin=8   $ one of eight units, ln(8) sets the drop
Mnk6_m      nk_1      nbias     nk_2      vss nmos_lvt l=40n nfin=1   $ one of eight units, ln(8) sets the drop
Mnk6_b      nk_2      nbias     ptat      vss nmos_lvt l=40n nfin=1   $ one of eight units, ln(8) sets the drop
Mnk7_t      pbias     nbias     nk_1      vss nmos_lvt l=20n nfin=8   $ one of eight units, ln(8) sets the drop
Mnk7_m      nk_1      nbias     nk_2      vss nmos_lvt l=40n nfin=1   $ one of eight units, ln(8) sets the drop
Mnk7_b      nk_2      nbias     ptat      vss nmos_lvt l=40n nfin=1   $ one of eight units, ln(8) sets the drop
Mnk8_t      pbias     nbias     nk_1      vss nmos_lvt l=20n nfin=8   $ one of eight units, ln(8) sets the drop
Mnk8_m      nk_1      nbias     nk_2      vss nmos_lvt l=40n nfin=1   $ one of eight units, ln(8) sets the drop
Mnk8_b      nk_2      nbias     ptat      vss nmos_lvt l=40n nfin=1   $ one of eight units, ln(8) sets the drop
Rptat       ptat      vss       {240k*res_scale}                    $ 64 mV / 0.265 uA at tt

* pMOS diode and its copy into the reference diode
Mpref_t     pbias     pbias     pref_1    vdd pmos_lvt l=20n nfin=16   $ one unit, copied by the source
Mpref_b     pref_1    pbias     vdd       vdd pmos_lvt l=40n nfin=1   $ one unit, copied by the source
Mpcopy_t    nbias     pbias     pcopy_1   vdd pmos_lvt l=20n nfin=16   $ as Mpref
Mpcopy_b    pcopy_1   pbias     vdd       vdd pmos_lvt l=40n nfin=1   $ as Mpref

* start-up
* With no current flowing, start is high and pulls pbias down. Running,
* nbias holds start within 10 mV of vss.
Rstart      vdd       start     {2meg*res_scale}                    $ 0.35 uA when running
Mstart_s    start     nbias     vss       vss nmos_lvt l=20n nfin=4   $ sinks several times Rstart's current at the running nbias
Mstart_k1   pbias     start     start_x   vss nmos_lvt l=40n nfin=1   $ stacked, leaks picoamps when running
Mstart_k2   start_x   start     vss       vss nmos_lvt l=40n nfin=1   $ stacked, leaks picoamps when running

* bias decoupling
Cnbias      nbias     vss       {50f*cap_scale}                     $ 0.26 mV of kick from the switched drains at tt
Cpbias      pbias     vdd       {50f*cap_scale}                     $ 0.25 mV of kick from the switched drains at tt

* ----------------------------------------------------------------------------
* Current pair
* ----------------------------------------------------------------------------
* 0.267, 0.300 and 0.264 uA at tt, ss and ff, the mean of up and down with
* vzero at vdd/2. The zero node slews at I/C1 (C1 60, 72 and 48 pF), so at
* the oscillator gain of the operating point (6.91, 5.33 and 8.52 GHz/V)
* the ring's frequency moves at 31, 22 and 47 MHz/us. Where the injection's
* slope g' holds the phase, the phase sits at the detuning times T_inj/g',
* and 50 ps at 5 GHz (0.25 cycle) at g' = 0.2 takes 31 MHz of detuning,
* reached in 1.0, 1.4 and 0.7 us. Across the flat part of the correction
* the phase integrates the detuning freely and covers 50 ps in 0.13, 0.15
* and 0.10 us. ss sets the current, the others follow the bias.
* Each side's idle current flows through a dump switch into a diode, which
* holds its drain at 0.25 V (up) or 0.45 V (down) at tt, inside vzero's
* range. The first period after a switch carries about 0.05 fC less than a
* steady one with vzero at vdd/2, and up to 0.14 fC less at the range's
* ends, where vzero lies furthest from the idle drain.

Msrc_t      up_d      pbias     src_1     vdd pmos_lvt l=20n nfin=16   $ one unit, 0.26 uA
Msrc_b      src_1     pbias     vdd       vdd pmos_lvt l=40n nfin=1   $ one unit, 0.26 uA
Mup_out     vzero     up_n      up_d      vdd pmos_lvt l=20n nfin=1   $ minimum, drops microvolts
Mup_dump    dump_p    up        up_d      vdd pmos_lvt l=20n nfin=1   $ as Mup_out
Mdump_p     dump_p    dump_p    vss       vss nmos_lvt l=40n nfin=1   $ holds up_d near vzero's range
Msink_t     dn_d      nbias     sink_1    vss nmos_lvt l=20n nfin=8   $ one unit, 0.26 uA
Msink_m     sink_1    nbias     sink_2    vss nmos_lvt l=40n nfin=1   $ one unit, 0.26 uA
Msink_b     sink_2    nbias     vss       vss nmos_lvt l=40n nfin=1   $ one unit, 0.26 uA
Mdn_out     vzero     dn        dn_d      vss nmos_lvt l=20n nfin=1   $ minimum, drops microvolts
Mdn_dump    dump_n    dn_n      dn_d      vss nmos_lvt l=20n nfin=1   $ as Mdn_out
Mdump_n     dump_n    dump_n    vdd       vdd pmos_lvt l=40n nfin=1   $ holds dn_d near vzero's range

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cw_ref_b      ref_b     vss {0.15f*wire_scale}
Cw_ref_d      ref_d     vss {0.15f*wire_scale}
Cw_ref2_b     ref2_b    vss {0.15f*wire_scale}
Cw_ref2_d     ref2_d    vss {0.15f*wire_scale}
Cw_sel_n      sel_n     vss {0.15f*wire_scale}
Cw_sel_x      sel_x     vss {0.15f*wire_scale}
Cw_sel        sel       vss {0.15f*wire_scale}
Cw_d1         d1        vss {0.15f*wire_scale}
Cw_f1_ma      f1_ma     vss {0.15f*wire_scale}
Cw_f1_mb      f1_mb     vss {0.15f*wire_scale}
Cw_f1_mf      f1_mf     vss {0.15f*wire_scale}
Cw_f1_sa      f1_sa     vss {0.15f*wire_scale}
Cw_q1         q1        vss {0.15f*wire_scale}
Cw_f1_sf      f1_sf     vss {0.15f*wire_scale}
Cw_f2_ma      f2_ma     vss {0.15f*wire_scale}
Cw_f2_mb      f2_mb     vss {0.15f*wire_scale}
Cw_f2_mf      f2_mf     vss {0.15f*wire_scale}
Cw_f2_sa      f2_sa     vss {0.15f*wire_scale}
Cw_q2         q2        vss {0.15f*wire_scale}
Cw_f2_sf      f2_sf     vss {0.15f*wire_scale}
Cw_fa_ma      fa_ma     vss {0.15f*wire_scale}
Cw_fa_mb      fa_mb     vss {0.15f*wire_scale}
Cw_fa_mf      fa_mf     vss {0.15f*wire_scale}
Cw_fa_sa      fa_sa     vss {0.15f*wire_scale}
Cw_fa_sf      fa_sf     vss {0.15f*wire_scale}
Cw_fb_ma      fb_ma     vss {0.15f*wire_scale}
Cw_fb_mb      fb_mb     vss {0.15f*wire_scale}
Cw_fb_mf      fb_mf     vss {0.15f*wire_scale}
Cw_fb_sa      fb_sa     vss {0.15f*wire_scale}
Cw_fb_sf      fb_sf     vss {0.15f*wire_scale}
Cw_bb_en_n    bb_en_n   vss {0.15f*wire_scale}
Cw_up_n       up_n      vss {0.15f*wire_scale}
Cw_up_x       up_x      vss {0.15f*wire_scale}
Cw_up         up        vss {0.15f*wire_scale}
Cw_dn_x       dn_x      vss {0.15f*wire_scale}
Cw_dn         dn        vss {0.15f*wire_scale}
Cw_dn_n       dn_n      vss {0.15f*wire_scale}
Cw_nbias      nbias     vss {0.15f*wire_scale}
Cw_nref_1     nref_1    vss {0.15f*wire_scale}
Cw_nref_2     nref_2    vss {0.15f*wire_scale}
Cw_pbias      pbias     vss {0.15f*wire_scale}
Cw_nk_1       nk_1      vss {0.15f*wire_scale}
Cw_nk_2       nk_2      vss {0.15f*wire_scale}
Cw_ptat       ptat      vss {0.15f*wire_scale}
Cw_pref_1     pref_1    vss {0.15f*wire_scale}
Cw_pcopy_1    pcopy_1   vss {0.15f*wire_scale}
Cw_start      start     vss {0.15f*wire_scale}
Cw_start_x    start_x   vss {0.15f*wire_scale}
Cw_up_d       up_d      vss {0.15f*wire_scale}
Cw_src_1      src_1     vss {0.15f*wire_scale}
Cw_dump_p     dump_p    vss {0.15f*wire_scale}
Cw_dn_d       dn_d      vss {0.15f*wire_scale}
Cw_sink_1     sink_1    vss {0.15f*wire_scale}
Cw_sink_2     sink_2    vss {0.15f*wire_scale}
Cw_dump_n     dump_n    vss {0.15f*wire_scale}
.ends bbpump
