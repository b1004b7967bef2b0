* ----------------------------------------------------------------------------
* loopfilter_twice.sp    filter with C1 written twice
* ----------------------------------------------------------------------------
.subckt loopfilter vctrl vss
R1      vctrl  zero  {5k*res_scale}
C1      zero   vss   {40p*cap_scale}
C1      zero   vss   {20p*cap_scale}
C2      vctrl  vss   {2.7p*cap_scale}
.ends loopfilter
