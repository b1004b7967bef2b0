* ----------------------------------------------------------------------------
* injgen.sp    steered injection pulse generator with width trim
* ----------------------------------------------------------------------------
.subckt injgen vdd vss ref ref2 steer_alt inj_en pw2 pw1 pw0 inj_a inj_b

* ----------------------------------------------------------------------------
* Side and enable latches
* ----------------------------------------------------------------------------
* Both are clocked on the falling reference edge, about 800 ps from any pulse.
* inj_en is latched too, because the logic that drives it runs from ref2 and
* would otherwise change it during a pulse.

Xref_inv   vss vdd ref ref_n                 INVx1_ASAP7_75t_L
Xside_ff   vss vdd ref_n ref2 latch_n        DFFHQNx1_ASAP7_75t_L
Xenable_ff vss vdd ref_n inj_en enable_n     DFFHQNx1_ASAP7_75t_L

* side select
* A pulse fires inj_b only when steer_alt is high and the latched ref2 is high,
* and inj_a otherwise, so the edge where ref2 rises always fires inj_a.
Xalt_inv   vss vdd steer_alt alt_n           INVx1_ASAP7_75t_L
Xside      vss vdd latch_n alt_n side        NOR2xp33_ASAP7_75t_L
Xside_inv  vss vdd side side_n               INVx1_ASAP7_75t_L
Xselect_a  vss vdd side enable_n select_a    NOR2xp33_ASAP7_75t_L
Xselect_b  vss vdd side_n enable_n select_b  NOR2xp33_ASAP7_75t_L

* code complement for the start line
Xpw0_inv   vss vdd pw0 pw0_n                 INVxp33_ASAP7_75t_L
Xpw1_inv   vss vdd pw1 pw1_n                 INVxp33_ASAP7_75t_L
Xpw2_inv   vss vdd pw2 pw2_n                 INVxp33_ASAP7_75t_L

* ----------------------------------------------------------------------------
* Start line
* ----------------------------------------------------------------------------
* Its load is the complement of the end line's, so the two delays move by the
* same amount in opposite directions and the pulse centre stays put.

Mstart1_n  start1 ref vss vss nmos_lvt l=20n nfin=1             $ weakest driver, most delay per switched fF
Mstart1_p  start1 ref vdd vdd pmos_lvt l=20n nfin=1             $ weakest driver, most delay per switched fF
Mstart_s0  start1 pw0_n start_c0 vss nmos_lvt l=20n nfin=1      $ unit switch, about 3 ps per code
Mstart_s1  start1 pw1_n start_c1 vss nmos_lvt l=20n nfin=2      $ twice the unit, same RC as bit 0
Mstart_s2  start1 pw2_n start_c2 vss nmos_lvt l=20n nfin=4      $ four units, same RC as bit 0
Cstart_0   start_c0 vss {0.34f*cap_scale}
Cstart_1   start_c1 vss {0.68f*cap_scale}
Cstart_2   start_c2 vss {1.36f*cap_scale}
Mstart2_n  start start1 vss vss nmos_lvt l=20n nfin=2           $ drives two NAND3 inputs
Mstart2_p  start start1 vdd vdd pmos_lvt l=20n nfin=2           $ sets the pulse's rising edge

* ----------------------------------------------------------------------------
* End line
* ----------------------------------------------------------------------------

Mend1_n    end1 ref vss vss nmos_lvt l=20n nfin=1               $ same as the start line
Mend1_p    end1 ref vdd vdd pmos_lvt l=20n nfin=1               $ same as the start line
Mend_s0    end1 pw0 end_c0 vss nmos_lvt l=20n nfin=1            $ same as the start line
Mend_s1    end1 pw1 end_c1 vss nmos_lvt l=20n nfin=2            $ same as the start line
Mend_s2    end1 pw2 end_c2 vss nmos_lvt l=20n nfin=4            $ same as the start line
Cend_0     end_c0 vss {0.34f*cap_scale}
Cend_1     end_c1 vss {0.68f*cap_scale}
Cend_2     end_c2 vss {1.36f*cap_scale}
Mend2_n    end2 end1 vss vss nmos_lvt l=20n nfin=2              $ same as the start line
Mend2_p    end2 end1 vdd vdd pmos_lvt l=20n nfin=2              $ same as the start line

* fixed delay that sets the narrowest width
Mend3_n    end3 end2 vss vss nmos_lvt l=20n nfin=1              $ slow stage, part of the fixed delay
Mend3_p    end3 end2 vdd vdd pmos_lvt l=20n nfin=1              $ slow stage, part of the fixed delay
Mend4_n    end4 end3 vss vss nmos_lvt l=20n nfin=1              $ slow stage, part of the fixed delay
Mend4_p    end4 end3 vdd vdd pmos_lvt l=20n nfin=1              $ slow stage, part of the fixed delay
Cend3_fixed end3 vss {1.0f*cap_scale}
Cend4_fixed end4 vss {1.0f*cap_scale}
Mend5_n    end_n end4 vss vss nmos_lvt l=20n nfin=2             $ drives two NAND3 inputs
Mend5_p    end_n end4 vdd vdd pmos_lvt l=20n nfin=2             $ sets the pulse's falling edge

* ----------------------------------------------------------------------------
* Output gates
* ----------------------------------------------------------------------------
* The select input sits at the top of each stack, so an unselected gate keeps
* its output off the stack nodes while start and end_n switch.

Mgate_a_p1 gate_a start vdd vdd pmos_lvt l=20n nfin=2           $ restores the output between pulses
Mgate_a_p2 gate_a end_n vdd vdd pmos_lvt l=20n nfin=3           $ ends the pulse, sized for a fast rise
Mgate_a_p3 gate_a select_a vdd vdd pmos_lvt l=20n nfin=1        $ holds the unselected side high
Mgate_a_n1 gate_a select_a stack_a1 vss nmos_lvt l=20n nfin=3   $ three in series, each sized for a fast fall
Mgate_a_n2 stack_a1 start stack_a2 vss nmos_lvt l=20n nfin=3    $ three in series, each sized for a fast fall
Mgate_a_n3 stack_a2 end_n vss vss nmos_lvt l=20n nfin=3         $ three in series, each sized for a fast fall
Mdrive_a_n inj_a gate_a vss vss nmos_lvt l=20n nfin=3           $ 4 switch gates of 2 fins and 1 fF of wire
Mdrive_a_p inj_a gate_a vdd vdd pmos_lvt l=20n nfin=3           $ full rail within the narrowest pulse

Mgate_b_p1 gate_b start vdd vdd pmos_lvt l=20n nfin=2           $ same as side a
Mgate_b_p2 gate_b end_n vdd vdd pmos_lvt l=20n nfin=3           $ same as side a
Mgate_b_p3 gate_b select_b vdd vdd pmos_lvt l=20n nfin=1        $ same as side a
Mgate_b_n1 gate_b select_b stack_b1 vss nmos_lvt l=20n nfin=3   $ same as side a
Mgate_b_n2 stack_b1 start stack_b2 vss nmos_lvt l=20n nfin=3    $ same as side a
Mgate_b_n3 stack_b2 end_n vss vss nmos_lvt l=20n nfin=3         $ same as side a
Mdrive_b_n inj_b gate_b vss vss nmos_lvt l=20n nfin=3           $ same as side a
Mdrive_b_p inj_b gate_b vdd vdd pmos_lvt l=20n nfin=3           $ same as side a

* ----------------------------------------------------------------------------
* Local wires
* ----------------------------------------------------------------------------

Cref_n     ref_n    vss {0.15f*wire_scale}
Clatch_n   latch_n  vss {0.15f*wire_scale}
Cenable_n  enable_n vss {0.15f*wire_scale}
Calt_n     alt_n    vss {0.15f*wire_scale}
Cside      side     vss {0.15f*wire_scale}
Cside_n    side_n   vss {0.15f*wire_scale}
Cselect_a  select_a vss {0.15f*wire_scale}
Cselect_b  select_b vss {0.15f*wire_scale}
Cpw0_n     pw0_n    vss {0.15f*wire_scale}
Cpw1_n     pw1_n    vss {0.15f*wire_scale}
Cpw2_n     pw2_n    vss {0.15f*wire_scale}
Cstart1    start1   vss {0.15f*wire_scale}
Cstart_w0  start_c0 vss {0.15f*wire_scale}
Cstart_w1  start_c1 vss {0.15f*wire_scale}
Cstart_w2  start_c2 vss {0.15f*wire_scale}
Cstart     start    vss {0.15f*wire_scale}
Cend1      end1     vss {0.15f*wire_scale}
Cend_w0    end_c0   vss {0.15f*wire_scale}
Cend_w1    end_c1   vss {0.15f*wire_scale}
Cend_w2    end_c2   vss {0.15f*wire_scale}
Cend2      end2     vss {0.15f*wire_scale}
Cend3      end3     vss {0.15f*wire_scale}
Cend4      end4     vss {0.15f*wire_scale}
Cend_n     end_n    vss {0.15f*wire_scale}
Cgate_a    gate_a   vss {0.15f*wire_scale}
Cstack_a1  stack_a1 vss {0.15f*wire_scale}
Cstack_a2  stack_a2 vss {0.15f*wire_scale}
Cgate_b    gate_b   vss {0.15f*wire_scale}
Cstack_b1  stack_b1 vss {0.15f*wire_scale}
Cstack_b2  stack_b2 vss {0.15f*wire_scale}
.ends injgen
