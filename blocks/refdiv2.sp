* ----------------------------------------------------------------------------
* refdiv2.sp    reference divide-by-2 behind a copy of the fdiv path
* ----------------------------------------------------------------------------
.subckt refdiv2 vdd vss ref rst_n ref2 ref2_n

* ----------------------------------------------------------------------------
* Clock input
* ----------------------------------------------------------------------------
* In the top, ref arrives through an outbuf copy. An idle inverter and the
* flop's clock gates load it as the divider's clock gates load clk_div, and
* idle inverters stand for the fan-out of the other copies below.

Mp_in_load   in_load   ref       vdd       vdd  pmos_lvt l=20n nfin=5   $ with the flop's clock gates, 8 pMOS fins of the divider
Mn_in_load   in_load   ref       vss       vss  nmos_lvt l=20n nfin=7   $ with the flop's clock gates, 10 nMOS fins of the divider
Mp_ck_inv    ref_b     ref       vdd       vdd  pmos_lvt l=20n nfin=1   $ drives two pass gates
Mn_ck_inv    ref_b     ref       vss       vss  nmos_lvt l=20n nfin=1   $ drives two pass gates

* ----------------------------------------------------------------------------
* Toggle flop
* ----------------------------------------------------------------------------
* Static master and slave latches. A TSPC stage loses its dynamic node
* within the 800 ps half period when hot, so the divider's TSPC form is not
* used here. rst_n forces the master's feedback high and the slave's output
* high, so release never makes an edge and the first toggle comes on a
* rising ref.

* master, open while ref is low
Mn_m_pass    m_a       ref_b     s_fb      vss  nmos_lvt l=20n nfin=1   $ minimum pass gate, 800 ps to settle
Mp_m_pass    m_a       ref       s_fb      vdd  pmos_lvt l=20n nfin=1   $ minimum pass gate
Mp_m_inv     m_b       m_a       vdd       vdd  pmos_lvt l=20n nfin=1   $ drives the slave pass gate
Mn_m_inv     m_b       m_a       vss       vss  nmos_lvt l=20n nfin=1   $ drives the slave pass gate
Mp_m_fb1     m_fb      m_b       vdd       vdd  pmos_lvt l=20n nfin=1   $ NAND keeper with rst_n, minimum
Mp_m_fb2     m_fb      rst_n     vdd       vdd  pmos_lvt l=20n nfin=1   $ NAND keeper with rst_n, minimum
Mn_m_fb1     m_fb      m_b       m_x       vss  nmos_lvt l=20n nfin=1   $ NAND keeper with rst_n, minimum
Mn_m_fb2     m_x       rst_n     vss       vss  nmos_lvt l=20n nfin=1   $ NAND keeper with rst_n, minimum
Mn_m_hold    m_a       ref       m_fb      vss  nmos_lvt l=20n nfin=1   $ keeper pass gate, minimum
Mp_m_hold    m_a       ref_b     m_fb      vdd  pmos_lvt l=20n nfin=1   $ keeper pass gate, minimum

* slave, open while ref is high
Mn_s_pass    s_a       ref       m_b       vss  nmos_lvt l=20n nfin=1   $ minimum pass gate
Mp_s_pass    s_a       ref_b     m_b       vdd  pmos_lvt l=20n nfin=1   $ minimum pass gate
Mp_s_out1    toggle_n  s_a       vdd       vdd  pmos_lvt l=20n nfin=1   $ NAND with rst_n, drives the delay line
Mp_s_out2    toggle_n  rst_n     vdd       vdd  pmos_lvt l=20n nfin=1   $ NAND with rst_n
Mn_s_out1    toggle_n  s_a       s_x       vss  nmos_lvt l=20n nfin=1   $ NAND with rst_n
Mn_s_out2    s_x       rst_n     vss       vss  nmos_lvt l=20n nfin=1   $ NAND with rst_n
Mp_s_fb      s_fb      toggle_n  vdd       vdd  pmos_lvt l=20n nfin=1   $ keeper and master input, minimum
Mn_s_fb      s_fb      toggle_n  vss       vss  nmos_lvt l=20n nfin=1   $ keeper and master input, minimum
Mn_s_hold    s_a       ref_b     s_fb      vss  nmos_lvt l=20n nfin=1   $ keeper pass gate, minimum
Mp_s_hold    s_a       ref       s_fb      vdd  pmos_lvt l=20n nfin=1   $ keeper pass gate, minimum

* ----------------------------------------------------------------------------
* Pulse centre delay
* ----------------------------------------------------------------------------
* The injection pulse centre lags ref by injgen's start and end lines, so the
* ref2 path carries that lag besides the fdiv path's stages. The stages copy
* injgen's end line, 1-fin inverters and a capacitor that follows cap_scale.
* Cdl1 trims t_align, about 15 ps a fF at tt.

Mp_dl1       dl1       toggle_n  vdd       vdd  pmos_lvt l=20n nfin=1   $ as injgen's end line
Mn_dl1       dl1       toggle_n  vss       vss  nmos_lvt l=20n nfin=1   $ as injgen's end line
Mp_dl2       dl2       dl1       vdd       vdd  pmos_lvt l=20n nfin=1   $ as injgen's end line
Mn_dl2       dl2       dl1       vss       vss  nmos_lvt l=20n nfin=1   $ as injgen's end line
Mp_dl3       dl3       dl2       vdd       vdd  pmos_lvt l=20n nfin=1   $ as injgen's end line
Mn_dl3       dl3       dl2       vss       vss  nmos_lvt l=20n nfin=1   $ as injgen's end line
Cdl1         dl1       vss {1.0f*cap_scale}                 $ trims t_align, about 15 ps a fF at tt

* ----------------------------------------------------------------------------
* Prescaler stage copy
* ----------------------------------------------------------------------------
* Static copy of the divider's stage A at its rising edge. Devices whose
* gates are clocked or held in the original are tied on here.

Mp_a_c2      a_2       dl3       vdd       vdd  pmos_lvt l=20n nfin=1   $ as Mp_a_c2
Mn_a_e       a_2       vdd       a_y       vss  nmos_lvt l=20n nfin=2   $ as Mn_a_e, whose input is high at this edge
Mn_a_c2      a_y       dl3       vss       vss  nmos_lvt l=20n nfin=2   $ as Mn_a_c2
Mp_a_r       a_x       vss       vdd       vdd  pmos_lvt l=20n nfin=3   $ as Mp_a_r, out of reset
Mp_a_q       pre_a     a_2       a_x       vdd  pmos_lvt l=20n nfin=3   $ as Mp_a_q
Mn_a_c3      pre_a     vdd       a_z       vss  nmos_lvt l=20n nfin=2   $ as Mn_a_c3
Mn_a_q       a_z       a_2       vss       vss  nmos_lvt l=20n nfin=2   $ as Mn_a_q
Mp_a_load    a_load    pre_a     vdd       vdd  pmos_lvt l=20n nfin=5   $ gates of stages A and B and the modulus register
Mn_a_load    a_load    pre_a     vss       vss  nmos_lvt l=20n nfin=4   $ gates of stages A and B and the modulus register

* ----------------------------------------------------------------------------
* Counter clock buffer copy
* ----------------------------------------------------------------------------

Mp_ck1       ck_n      pre_a     vdd       vdd  pmos_lvt l=20n nfin=1   $ as the divider's Mp_ck1
Mn_ck1       ck_n      pre_a     vss       vss  nmos_lvt l=20n nfin=1   $ as the divider's Mn_ck1
Mp_ck2       ck        ck_n      vdd       vdd  pmos_lvt l=20n nfin=2   $ as the divider's Mp_ck2
Mn_ck2       ck        ck_n      vss       vss  nmos_lvt l=20n nfin=2   $ as the divider's Mn_ck2
Mp_ck_load   ck_load   ck        vdd       vdd  pmos_lvt l=20n nfin=4   $ clock gates of counter stages q1 and q2
Mn_ck_load   ck_load   ck        vss       vss  nmos_lvt l=20n nfin=6   $ clock gates of counter stages q1 and q2

* ----------------------------------------------------------------------------
* Counter stage copy
* ----------------------------------------------------------------------------
* Static copy of the divider's stage q0 at its rising edge.

Mp_q_c2      q_2       ck        vdd       vdd  pmos_lvt l=20n nfin=1   $ as Mp_q0_c2
Mn_q_e       q_2       vdd       q_y       vss  nmos_lvt l=20n nfin=2   $ as Mn_q0_e, whose input is high at this edge
Mn_q_c2      q_y       ck        vss       vss  nmos_lvt l=20n nfin=2   $ as Mn_q0_c2
Mp_q_r       q_x       vss       vdd       vdd  pmos_lvt l=20n nfin=2   $ as Mp_q0_r, out of reset
Mp_q_q       q         q_2       q_x       vdd  pmos_lvt l=20n nfin=2   $ as Mp_q0_q
Mn_q_c3      q         vdd       q_z       vss  nmos_lvt l=20n nfin=1   $ as Mn_q0_c3
Mn_q_q       q_z       q_2       vss       vss  nmos_lvt l=20n nfin=1   $ as Mn_q0_q

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
* ref2 follows copies of the divider's q0_n and fdiv inverters. ref2_n takes
* the decode's place on q.

Mp_q_inv     q_n       q         vdd       vdd  pmos_lvt l=20n nfin=1   $ as Mp_q0_inv
Mn_q_inv     q_n       q         vss       vss  nmos_lvt l=20n nfin=1   $ as Mn_q0_inv
Mp_true      ref2      q_n       vdd       vdd  pmos_lvt l=20n nfin=3   $ as Mp_fdiv, one fin more for injgen's latch input
Mn_true      ref2      q_n       vss       vss  nmos_lvt l=20n nfin=3   $ as Mn_fdiv, one fin more for injgen's latch input
Mp_comp      ref2_n    q         vdd       vdd  pmos_lvt l=20n nfin=2   $ four fins of decode gates on q0
Mn_comp      ref2_n    q         vss       vss  nmos_lvt l=20n nfin=2   $ four fins of decode gates on q0

* ----------------------------------------------------------------------------
* Idle loads
* ----------------------------------------------------------------------------
* The idle inverters' outputs stand for the nodes that the copied gates
* drive in the divider. With only 0.15 fF on them, their edges were so fast
* that ngspice stopped on a collapsed time step at ff.

Cin_load     in_load   vss {1f*cap_scale}                   $ nodes behind the divider's first clock gates
Ca_load      a_load    vss {1f*cap_scale}                   $ nodes behind the gates that stage A drives
Cck_load     ck_load   vss {1f*cap_scale}                   $ nodes behind the counter's clock gates

* ----------------------------------------------------------------------------
* Local wires
* ----------------------------------------------------------------------------

Cin_load_w   in_load   vss {0.15f*wire_scale}
Cref_b       ref_b     vss {0.15f*wire_scale}
Cm_a         m_a       vss {0.15f*wire_scale}
Cm_b         m_b       vss {0.15f*wire_scale}
Cm_fb        m_fb      vss {0.15f*wire_scale}
Cm_x         m_x       vss {0.15f*wire_scale}
Cs_a         s_a       vss {0.15f*wire_scale}
Cs_x         s_x       vss {0.15f*wire_scale}
Cs_fb        s_fb      vss {0.15f*wire_scale}
Ctoggle_n    toggle_n  vss {0.15f*wire_scale}
Cdl1_w       dl1       vss {0.15f*wire_scale}
Cdl2_w       dl2       vss {0.15f*wire_scale}
Cdl3         dl3       vss {0.15f*wire_scale}
Ca_2         a_2       vss {0.15f*wire_scale}
Ca_y         a_y       vss {0.15f*wire_scale}
Ca_x         a_x       vss {0.15f*wire_scale}
Ca_z         a_z       vss {0.15f*wire_scale}
Cpre_a       pre_a     vss {0.15f*wire_scale}
Ca_load_w    a_load    vss {0.15f*wire_scale}
Cck_n        ck_n      vss {0.15f*wire_scale}
Cck          ck        vss {0.15f*wire_scale}
Cck_load_w   ck_load   vss {0.15f*wire_scale}
Cq_2         q_2       vss {0.15f*wire_scale}
Cq_y         q_y       vss {0.15f*wire_scale}
Cq_x         q_x       vss {0.15f*wire_scale}
Cq_z         q_z       vss {0.15f*wire_scale}
Cq           q         vss {0.15f*wire_scale}
Cq_n         q_n       vss {0.15f*wire_scale}
.ends refdiv2
