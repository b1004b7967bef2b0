* ----------------------------------------------------------------------------
* loopfilter.sp    passive second-order loop filter
* ----------------------------------------------------------------------------
.subckt loopfilter vctrl vzero vss

* Zero and integrator
* Sized from the oscillator gain at the operating point (7.0 GHz/V at tt,
* 5.0 and 9.2 GHz/V at ss and ff) and the pump's 14 uA: 3.1, 2.0 and
* 4.4 MHz at about 62 deg. The lower R1 also lowers its own noise on vctrl.
R1      vctrl  vzero {3.2k*res_scale}   $ sets the bandwidth with the pump current and the gain
C1      vzero  vss   {60p*cap_scale}    $ zero at a sixth of the bandwidth
C2      vctrl  vss   {4p*cap_scale}     $ ripple pole at 15 times the zero

.ends loopfilter
