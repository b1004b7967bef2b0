* ----------------------------------------------------------------------------
* loopfilter_no_subckt.sp    filter parts outside any subcircuit
* ----------------------------------------------------------------------------
R1      vctrl  zero  {5k*res_scale}
C1      zero   0     {40p*cap_scale}
C2      vctrl  0     {2.7p*cap_scale}
