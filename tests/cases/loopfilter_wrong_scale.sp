* ----------------------------------------------------------------------------
* loopfilter_wrong_scale.sp    filter whose R1 follows the capacitor scale
* ----------------------------------------------------------------------------
.subckt loopfilter vctrl vss
R1      vctrl  zero  {5k*cap_scale}
C1      zero   vss   {40p*cap_scale}
C2      vctrl  vss   {2.7p*cap_scale}
.ends loopfilter
