* ----------------------------------------------------------------------------
* loopfilter_unscaled_c1.sp    filter whose C1 lacks its scale factor
* ----------------------------------------------------------------------------
.subckt loopfilter vctrl vss
R1      vctrl  zero  {5k*res_scale}
C1      zero   vss   40p
C2      vctrl  vss   {2.7p*cap_scale}
.ends loopfilter
