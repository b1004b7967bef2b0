* ----------------------------------------------------------------------------
* replica.sp    tail bias for the ring cells
* ----------------------------------------------------------------------------

.subckt replica vdd vss vctrl ibias vtail

* tail replica
M1   ibias ibias vss   vss  nmos_lvt l=40n nfin=3    $ 50 uA diode puts vtail near 0.5 V, tails in light starvation

* vctrl share of the tail
M3   mirror vctrl vss  vss  nmos_lvt l=40n nfin=1    $ one fin, so vctrl lifts vtail by tens of mV only
M4   mirror mirror vdd vdd  pmos_lvt l=40n nfin=1    $ diode of the 1:1 mirror
M5   ibias mirror vdd  vdd  pmos_lvt l=40n nfin=1    $ returns the vctrl share into the diode

* filter against tail noise, pole near 80 MHz
R1   ibias vtail {2k*res_scale}    $ with C1, a 2 ns time constant
C1   vtail vss   {1p*cap_scale}    $ small, because gate kickback moves vtail once the ring starts

* local wire
Cmirror mirror vss {0.15f*wire_scale}
.ends replica
