* ----------------------------------------------------------------------------
* loopfilter.sp    passive second-order loop filter
* ----------------------------------------------------------------------------
.subckt loopfilter vctrl vss

* Zero and integrator
R1      vctrl  zero  {5k*res_scale}    $ 3 MHz loop at 60 deg with C1
C1      zero   vss   {40p*cap_scale}

* Ripple pole
C2      vctrl  vss   {2.7p*cap_scale}

* Wire loads
Cw_zero zero   vss   {0.15f*wire_scale}

.ends loopfilter
