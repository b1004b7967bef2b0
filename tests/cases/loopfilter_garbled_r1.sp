* ----------------------------------------------------------------------------
* loopfilter_garbled_r1.sp    filter whose R1 does not parse
* ----------------------------------------------------------------------------
.subckt loopfilter vctrl vss
R1      vctrl  zero  {5x0*res_scale}
C1      zero   vss   {40p*cap_scale}
C2      vctrl  vss   {2.7p*cap_scale}
.ends loopfilter
