* ----------------------------------------------------------------------------
* gumlock.sp    analog top of the injection-locked multiplier
* ----------------------------------------------------------------------------

.subckt gumlock vdd vss ref_in clk_out ref2 fdiv b3 b2 b1 b0 m1 m0 pw2 pw1 pw0
+ steer_alt inj_en cp_en preset rst_n bias_en tail_bypass bb_en early_a early_b

* reference path
* ref2 passes an outbuf copy and refdiv2's copies of the divider's stages,
* so it tracks fdiv over process, supply and temperature.
Xrefbuf  vdd vss ref_in ref ref_n refbuf
Xrefcopy vdd vss ref ref_n ref_copy outbuf
Xrefdiv2 vdd vss ref_copy rst_n ref2 ref2_n refdiv2
Xinjgen  vdd vss ref ref2 steer_alt inj_en pw2 pw1 pw0 inj_a inj_b inj_clk injgen

* oscillator
Xring vdd vss vctrl ibias_ring inj_a inj_b b3 b2 b1 b0 clk_out clk_div tail_bypass inj_clk early early_n ring

* tracking loop
Xdivider    vdd vss clk_div rst_n m1 m0 fdiv divider
Xpfd        vdd vss ref2 fdiv up up_n dn dn_n pfd
Xchargepump vdd vss up up_n dn dn_n ibias_cp cp_en preset vmid vctrl chargepump
Xloopfilter vctrl vzero vss loopfilter

* injection-phase-error monitor
Xbbpump vdd vss early early_n ref ref2 steer_alt bb_en vzero early_a early_b bbpump
Xbias       vdd vss bias_en ibias_cp ibias_ring vmid bias

* wires between blocks
Cref        ref        vss {1f*wire_scale}
Cref_n      ref_n      vss {1f*wire_scale}
Cref_copy   ref_copy   vss {1f*wire_scale}
Cref2       ref2       vss {1f*wire_scale}
Cref2_n     ref2_n     vss {1f*wire_scale}
Cinj_a      inj_a      vss {1f*wire_scale}
Cinj_b      inj_b      vss {1f*wire_scale}
Cinj_clk    inj_clk    vss {1f*wire_scale}
Cearly      early      vss {1f*wire_scale}
Cearly_n    early_n    vss {1f*wire_scale}
Cvctrl      vctrl      vss {1f*wire_scale}
Cvzero      vzero      vss {1f*wire_scale}
Cibias_ring ibias_ring vss {1f*wire_scale}
Cibias_cp   ibias_cp   vss {1f*wire_scale}
Cvmid       vmid       vss {1f*wire_scale}
Cclk_div    clk_div    vss {1f*wire_scale}
Cfdiv       fdiv       vss {1f*wire_scale}
Cup         up         vss {1f*wire_scale}
Cup_n       up_n       vss {1f*wire_scale}
Cdn         dn         vss {1f*wire_scale}
Cdn_n       dn_n       vss {1f*wire_scale}

* controls from the logic
Cb3         b3         vss {1f*wire_scale}
Cb2         b2         vss {1f*wire_scale}
Cb1         b1         vss {1f*wire_scale}
Cb0         b0         vss {1f*wire_scale}
Cm1         m1         vss {1f*wire_scale}
Cm0         m0         vss {1f*wire_scale}
Cpw2        pw2        vss {1f*wire_scale}
Cpw1        pw1        vss {1f*wire_scale}
Cpw0        pw0        vss {1f*wire_scale}
Csteer_alt  steer_alt  vss {1f*wire_scale}
Cinj_en     inj_en     vss {1f*wire_scale}
Ccp_en      cp_en      vss {1f*wire_scale}
Cpreset     preset     vss {1f*wire_scale}
Crst_n      rst_n      vss {1f*wire_scale}
Cbias_en    bias_en    vss {1f*wire_scale}
Ctail_bypass tail_bypass vss {1f*wire_scale}
.ends gumlock
