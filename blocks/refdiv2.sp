* ----------------------------------------------------------------------------
* refdiv2.sp    reference divide-by-2 with complementary outputs
* ----------------------------------------------------------------------------
.subckt refdiv2 vdd vss ref rst_n ref2 ref2_n

* ----------------------------------------------------------------------------
* Flops
* ----------------------------------------------------------------------------
* The follower copies the toggle flop's state one edge late, so both outputs
* come from a flop's clock-to-QN with the same load, and the pair stays
* complementary even if one flop ever misses an edge.

Xtoggle    vss vdd ref toggle_n rst_n vdd toggle_n   DFFASRHQNx1_ASAP7_75t_L
Xfollow    vss vdd ref toggle   vdd rst_n follow_n   DFFASRHQNx1_ASAP7_75t_L

Mtoggle_n  toggle toggle_n vss vss nmos_lvt l=20n nfin=1   $ drives one flop input
Mtoggle_p  toggle toggle_n vdd vdd pmos_lvt l=20n nfin=1   $ matches the pull-down
Mdummy_n   dummy follow_n vss vss nmos_lvt l=20n nfin=1    $ copies the toggle inverter's load
Mdummy_p   dummy follow_n vdd vdd pmos_lvt l=20n nfin=1    $ copies the toggle inverter's load

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------

Mtrue1_n   true1 follow_n vss vss nmos_lvt l=20n nfin=1    $ light load on the flop output
Mtrue1_p   true1 follow_n vdd vdd pmos_lvt l=20n nfin=1    $ matches the pull-down
Mtrue2_n   ref2 true1 vss vss nmos_lvt l=20n nfin=4        $ two clock pins, a flop input and 3 fF of wire
Mtrue2_p   ref2 true1 vdd vdd pmos_lvt l=20n nfin=4        $ matches the pull-down

Mcomp1_n   comp1 toggle_n vss vss nmos_lvt l=20n nfin=1    $ same as the ref2 buffer
Mcomp1_p   comp1 toggle_n vdd vdd pmos_lvt l=20n nfin=1    $ same as the ref2 buffer
Mcomp2_n   ref2_n comp1 vss vss nmos_lvt l=20n nfin=4      $ same as the ref2 buffer
Mcomp2_p   ref2_n comp1 vdd vdd pmos_lvt l=20n nfin=4      $ same as the ref2 buffer

* ----------------------------------------------------------------------------
* Local wires
* ----------------------------------------------------------------------------

Ctoggle_n  toggle_n vss {0.15f*wire_scale}
Ctoggle    toggle   vss {0.15f*wire_scale}
Cfollow_n  follow_n vss {0.15f*wire_scale}
Cdummy     dummy    vss {0.15f*wire_scale}
Ctrue1     true1    vss {0.15f*wire_scale}
Ccomp1     comp1    vss {0.15f*wire_scale}
.ends refdiv2
