* ----------------------------------------------------------------------------
* loopfilter_good.sp    filter values unlike the block's, in three spellings
* ----------------------------------------------------------------------------
.subckt other vctrl vss
R1      vctrl  zero  {99k*res_scale}
.ends other

.subckt loopfilter vctrl vss
r1      vctrl  zero
+       {12k*res_scale}      $ value on a continuation line
C1      zero   vss   {cap_scale*25p}
C2      vctrl  vss   { 1.5e-12 * cap_scale }
Cw_zero zero   vss   {0.15f*wire_scale}
.ends loopfilter
