* ----------------------------------------------------------------------------
* ring.sp    four-cell Moebius ring with bands, replica and buffers
* ----------------------------------------------------------------------------

.subckt ring vdd vss vctrl ibias inj_a inj_b b3 b2 b1 b0 clk_ser clk_div tail_bypass inj_clk early early_n

* tail bias
Xreplica vdd vss ibias vtail tail_bypass replica

* cells, crossed from cell 4 back to cell 1
Xcell1 vdd vss n4 p4 p1 n1 vctrl vtail inj_a inj_b ringcell
Xcell2 vdd vss p1 n1 p2 n2 vctrl vtail vss   vss   ringcell
Xcell3 vdd vss p2 n2 p3 n3 vctrl vtail vss   vss   ringcell
Xcell4 vdd vss p3 n3 p4 n4 vctrl vtail vss   vss   ringcell

* bands, one on every output
Xbandp1 vss p1 b3 b2 b1 b0 bandcap
Xbandn1 vss n1 b3 b2 b1 b0 bandcap
Xbandp2 vss p2 b3 b2 b1 b0 bandcap
Xbandn2 vss n2 b3 b2 b1 b0 bandcap
Xbandp3 vss p3 b3 b2 b1 b0 bandcap
Xbandn3 vss n3 b3 b2 b1 b0 bandcap
Xbandp4 vss p4 b3 b2 b1 b0 bandcap
Xbandn4 vss n4 b3 b2 b1 b0 bandcap

* buffers and the sampler, one a cell so every output sees the same load
* The divider takes cell 3 inverted, half a period after p3, which puts
* fdiv on the injection null once the ref2 path adds its copy of the fdiv
* path and the pulse centre delay.
Xbufser  vdd vss p4 n4 clk_ser outbuf
Xbufdiv  vdd vss n3 p3 clk_div outbuf
Xsampler vdd vss p1 n1 inj_clk early early_n sampler
Xdummy2  vdd vss p2 n2 outdummy

* wires between blocks
Cp1     p1     vss {1f*wire_scale}
Cn1     n1     vss {1f*wire_scale}
Cp2     p2     vss {1f*wire_scale}
Cn2     n2     vss {1f*wire_scale}
Cp3     p3     vss {1f*wire_scale}
Cn3     n3     vss {1f*wire_scale}
Cp4     p4     vss {1f*wire_scale}
Cn4     n4     vss {1f*wire_scale}
Cvtail  vtail  vss {1f*wire_scale}
.ends ring
