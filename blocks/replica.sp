* ----------------------------------------------------------------------------
* replica.sp    filtered tail bias for the ring cells
* ----------------------------------------------------------------------------

.subckt replica vdd vss ibias vtail bypass

* tail replica
M1   ibias ibias vss   vss  nmos_lvt l=40n nfin=3    $ 50 uA diode puts vtail near 0.5 V, tails in light starvation

* filter, pole near 53 kHz
* The capacitor is chosen first, as large as the bias step allows: the
* branch's 35 uA at ss charges it within about 1.4 us. The resistor then sets
* the pole, and adds about 0.7 nV/sqrt(Hz) at 3 MHz after it.
R1   ibias vtail {100k*res_scale}   $ 53 kHz with C1, 83 kHz at the fast corner's passives
C1   vtail vss   {30p*cap_scale}    $ about 3000 um2 as a thin-oxide MOS capacitor at 10 fF/um2

* bypass of R1 during the bias step
* The bias branch (47 uA at tt, 35 uA at ss) charges C1, and the switch then
* lets vtail settle on the diode's own resistance.
M2   bypass_n bypass vss vss nmos_lvt l=20n nfin=1   $ logic inverter
M3   bypass_n bypass vdd vdd pmos_lvt l=20n nfin=1   $ logic inverter
M4   vtail bypass_n ibias vdd pmos_lvt l=20n nfin=64 $ 0.17 kOhm at 0.5 V against the diode's 3.5 kOhm, vdd bulk

* local wire
Cbypass_n bypass_n vss {0.15f*wire_scale}
.ends replica
