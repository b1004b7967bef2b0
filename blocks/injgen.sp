* ----------------------------------------------------------------------------
* injgen.sp    steered injection pulse generator with width trim
* ----------------------------------------------------------------------------
.subckt injgen vdd vss ref ref2 steer_alt inj_en pw2 pw1 pw0 inj_a inj_b inj_clk

* ----------------------------------------------------------------------------
* Side and enable flops
* ----------------------------------------------------------------------------
* TSPC flops clocked by ref_n sample on the falling reference edge, about
* 800 ps from any pulse. steer_alt and inj_en are sampled with ref2, because
* the logic that drives them runs from ref2 and could change them during a
* pulse. Each flop output floats while ref is high. A pulse reads it within
* 100 ps of the rising edge, and the next falling edge drives it again.

* clock inverter
* Five fins set the load on ref, and with it the pulse centre delay that the
* ref2 path's delay replica matches. Change them only together with it.
Mref_n_n     ref_n      ref       vss        vss nmos_lvt l=20n nfin=5  $ load on ref, sharp clock edges
Mref_n_p     ref_n      ref       vdd        vdd pmos_lvt l=20n nfin=5  $ load on ref, sharp clock edges

* side flop, first stage NAND(ref2, steer_alt)
Mside_d_p    side_x     ref2      vdd        vdd pmos_lvt l=20n nfin=1  $ 800 ps to settle, minimum
Mside_a_p    side_x     steer_alt vdd        vdd pmos_lvt l=20n nfin=1  $ 800 ps to settle, minimum
Mside_c1     side_1     ref_n     side_x     vdd pmos_lvt l=20n nfin=1  $ minimum clock load
Mside_d_n    side_1     ref2      side_s     vss nmos_lvt l=20n nfin=1  $ 800 ps to settle, minimum
Mside_a_n    side_s     steer_alt vss        vss nmos_lvt l=20n nfin=1  $ 800 ps to settle, minimum

* side flop, second and output stages
Mside_c2_p   side_2     ref_n     vdd        vdd pmos_lvt l=20n nfin=1  $ precharge only
Mside_e      side_2     side_1    side_y     vss nmos_lvt l=20n nfin=1  $ 800 ps to evaluate, minimum
Mside_c2_n   side_y     ref_n     vss        vss nmos_lvt l=20n nfin=1  $ 800 ps to evaluate, minimum
Mside_q_p    side_n     side_2    vdd        vdd pmos_lvt l=20n nfin=1  $ drives an inverter and a NOR input
Mside_c3     side_n     ref_n     side_z     vss nmos_lvt l=20n nfin=1  $ drives an inverter and a NOR input
Mside_q_n    side_z     side_2    vss        vss nmos_lvt l=20n nfin=1  $ drives an inverter and a NOR input

* enable flop
Menable_d_p  enable_x   inj_en    vdd        vdd pmos_lvt l=20n nfin=1  $ as the side flop
Menable_c1   enable_1   ref_n     enable_x   vdd pmos_lvt l=20n nfin=1  $ as the side flop
Menable_d_n  enable_1   inj_en    vss        vss nmos_lvt l=20n nfin=1  $ as the side flop
Menable_c2_p enable_2   ref_n     vdd        vdd pmos_lvt l=20n nfin=1  $ as the side flop
Menable_e    enable_2   enable_1  enable_y   vss nmos_lvt l=20n nfin=1  $ as the side flop
Menable_c2_n enable_y   ref_n     vss        vss nmos_lvt l=20n nfin=1  $ as the side flop
Menable_q_p  enable_n   enable_2  vdd        vdd pmos_lvt l=20n nfin=1  $ drives two NOR inputs
Menable_c3   enable_n   ref_n     enable_z   vss nmos_lvt l=20n nfin=1  $ drives two NOR inputs
Menable_q_n  enable_z   enable_2  vss        vss nmos_lvt l=20n nfin=1  $ drives two NOR inputs

* side select
* A pulse fires inj_b only when the sampled steer_alt and ref2 are both high,
* and inj_a otherwise, so the edge where ref2 rises always fires inj_a.
Mside_inv_n  side       side_n    vss        vss nmos_lvt l=20n nfin=1  $ drives one NOR input
Mside_inv_p  side       side_n    vdd        vdd pmos_lvt l=20n nfin=1  $ drives one NOR input

Mselect_a_p1 select_ax  enable_n  vdd        vdd pmos_lvt l=20n nfin=2  $ two in series hold select high through the pulse
Mselect_a_p2 select_a   side      select_ax  vdd pmos_lvt l=20n nfin=2  $ two in series hold select high through the pulse
Mselect_a_n1 select_a   side      vss        vss nmos_lvt l=20n nfin=1  $ holds the unselected gate off
Mselect_a_n2 select_a   enable_n  vss        vss nmos_lvt l=20n nfin=1  $ holds the unselected gate off

Mselect_b_p1 select_bx  enable_n  vdd        vdd pmos_lvt l=20n nfin=2  $ same as select_a
Mselect_b_p2 select_b   side_n    select_bx  vdd pmos_lvt l=20n nfin=2  $ same as select_a
Mselect_b_n1 select_b   side_n    vss        vss nmos_lvt l=20n nfin=1  $ same as select_a
Mselect_b_n2 select_b   enable_n  vss        vss nmos_lvt l=20n nfin=1  $ same as select_a

* The sampler clock fires on every pulse of either side.
Mselect_c_n  select_c   enable_n  vss        vss nmos_lvt l=20n nfin=1  $ static while enabled, minimum
Mselect_c_p  select_c   enable_n  vdd        vdd pmos_lvt l=20n nfin=1  $ static while enabled, minimum

* code complement for the start line
Mpw0_n       pw0_n      pw0       vss        vss nmos_lvt l=20n nfin=1  $ static switch gate, minimum
Mpw0_p       pw0_n      pw0       vdd        vdd pmos_lvt l=20n nfin=1  $ static switch gate, minimum
Mpw1_n       pw1_n      pw1       vss        vss nmos_lvt l=20n nfin=1  $ static switch gate, minimum
Mpw1_p       pw1_n      pw1       vdd        vdd pmos_lvt l=20n nfin=1  $ static switch gate, minimum
Mpw2_n       pw2_n      pw2       vss        vss nmos_lvt l=20n nfin=1  $ static switch gate, minimum
Mpw2_p       pw2_n      pw2       vdd        vdd pmos_lvt l=20n nfin=1  $ static switch gate, minimum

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
Mstart2_n  start start1 vss vss nmos_lvt l=20n nfin=3           $ drives three NAND3 inputs
Mstart2_p  start start1 vdd vdd pmos_lvt l=20n nfin=3           $ sets the pulse's rising edge, three NAND3 inputs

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
Mend5_n    end_n end4 vss vss nmos_lvt l=20n nfin=3             $ drives three NAND3 inputs
Mend5_p    end_n end4 vdd vdd pmos_lvt l=20n nfin=3             $ sets the pulse's falling edge, three NAND3 inputs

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
Mdrive_a_n inj_a gate_a vss vss nmos_lvt l=20n nfin=3           $ 4 switch gates of 2 fins and 1 fF, full rail at code 3 (tt)
Mdrive_a_p inj_a gate_a vdd vdd pmos_lvt l=20n nfin=3           $ full rail within the narrowest pulse

Mgate_b_p1 gate_b start vdd vdd pmos_lvt l=20n nfin=2           $ same as side a
Mgate_b_p2 gate_b end_n vdd vdd pmos_lvt l=20n nfin=3           $ same as side a
Mgate_b_p3 gate_b select_b vdd vdd pmos_lvt l=20n nfin=1        $ same as side a
Mgate_b_n1 gate_b select_b stack_b1 vss nmos_lvt l=20n nfin=3   $ same as side a
Mgate_b_n2 stack_b1 start stack_b2 vss nmos_lvt l=20n nfin=3    $ same as side a
Mgate_b_n3 stack_b2 end_n vss vss nmos_lvt l=20n nfin=3         $ same as side a
Mdrive_b_n inj_b gate_b vss vss nmos_lvt l=20n nfin=3           $ same as side a
Mdrive_b_p inj_b gate_b vdd vdd pmos_lvt l=20n nfin=3           $ same as side a

* Replica of the switch-gate drive for the sampler clock. The sampler's clock
* input loads it as the switches load inj_a, so its edges follow inj_a's.
Mgate_c_p1 gate_clk start vdd vdd pmos_lvt l=20n nfin=2         $ same as side a
Mgate_c_p2 gate_clk end_n vdd vdd pmos_lvt l=20n nfin=3         $ same as side a
Mgate_c_p3 gate_clk select_c vdd vdd pmos_lvt l=20n nfin=1      $ same as side a
Mgate_c_n1 gate_clk select_c stack_c1 vss nmos_lvt l=20n nfin=3 $ same as side a
Mgate_c_n2 stack_c1 start stack_c2 vss nmos_lvt l=20n nfin=3    $ same as side a
Mgate_c_n3 stack_c2 end_n vss vss nmos_lvt l=20n nfin=3         $ same as side a
Mdrive_c_n inj_clk gate_clk vss vss nmos_lvt l=20n nfin=3       $ same as side a
Mdrive_c_p inj_clk gate_clk vdd vdd pmos_lvt l=20n nfin=3       $ same as side a

* ----------------------------------------------------------------------------
* Local wires
* ----------------------------------------------------------------------------

Cref_n      ref_n     vss {0.15f*wire_scale}
Cside_x     side_x    vss {0.15f*wire_scale}
Cside_1     side_1    vss {0.15f*wire_scale}
Cside_s     side_s    vss {0.15f*wire_scale}
Cside_2     side_2    vss {0.15f*wire_scale}
Cside_y     side_y    vss {0.15f*wire_scale}
Cside_z     side_z    vss {0.15f*wire_scale}
Cside_n     side_n    vss {0.15f*wire_scale}
Cenable_x   enable_x  vss {0.15f*wire_scale}
Cenable_1   enable_1  vss {0.15f*wire_scale}
Cenable_2   enable_2  vss {0.15f*wire_scale}
Cenable_y   enable_y  vss {0.15f*wire_scale}
Cenable_z   enable_z  vss {0.15f*wire_scale}
Cenable_n   enable_n  vss {0.15f*wire_scale}
Cside       side      vss {0.15f*wire_scale}
Cselect_ax  select_ax vss {0.15f*wire_scale}
Cselect_a   select_a  vss {0.15f*wire_scale}
Cselect_bx  select_bx vss {0.15f*wire_scale}
Cselect_b   select_b  vss {0.15f*wire_scale}
Cpw0_n      pw0_n     vss {0.15f*wire_scale}
Cpw1_n      pw1_n     vss {0.15f*wire_scale}
Cpw2_n      pw2_n     vss {0.15f*wire_scale}
Cstart1     start1    vss {0.15f*wire_scale}
Cstart_w0   start_c0  vss {0.15f*wire_scale}
Cstart_w1   start_c1  vss {0.15f*wire_scale}
Cstart_w2   start_c2  vss {0.15f*wire_scale}
Cstart      start     vss {0.15f*wire_scale}
Cend1       end1      vss {0.15f*wire_scale}
Cend_w0     end_c0    vss {0.15f*wire_scale}
Cend_w1     end_c1    vss {0.15f*wire_scale}
Cend_w2     end_c2    vss {0.15f*wire_scale}
Cend2       end2      vss {0.15f*wire_scale}
Cend3       end3      vss {0.15f*wire_scale}
Cend4       end4      vss {0.15f*wire_scale}
Cend_n      end_n     vss {0.15f*wire_scale}
Cgate_a     gate_a    vss {0.15f*wire_scale}
Cstack_a1   stack_a1  vss {0.15f*wire_scale}
Cstack_a2   stack_a2  vss {0.15f*wire_scale}
Cgate_b     gate_b    vss {0.15f*wire_scale}
Cstack_b1   stack_b1  vss {0.15f*wire_scale}
Cstack_b2   stack_b2  vss {0.15f*wire_scale}
Cselect_c   select_c  vss {0.15f*wire_scale}
Cgate_clk   gate_clk  vss {0.15f*wire_scale}
Cstack_c1   stack_c1  vss {0.15f*wire_scale}
Cstack_c2   stack_c2  vss {0.15f*wire_scale}
.ends injgen
