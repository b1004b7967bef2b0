* ----------------------------------------------------------------------------
* bandcap.sp    4-bit binary switched capacitor on one output
* ----------------------------------------------------------------------------

.subckt bandcap vss node b3 b2 b1 b0

* fixed floor, sets band 0 near 8 GHz
Cfix node  vss {3.2f*cap_scale}

* unit 2.8 fF, binary weighted, steps near 7 %
C0   node  n0  {2.8f*cap_scale}
C1   node  n1  {5.6f*cap_scale}
C2   node  n2  {11.2f*cap_scale}
C3   node  n3  {22.4f*cap_scale}

* switches, sized for an RC well under the 27 ps stage delay
M0   n0  b0  vss  vss  nmos_lvt l=20n nfin=2    $ about 1 kOhm with the unit cap, 3 ps
M1   n1  b1  vss  vss  nmos_lvt l=20n nfin=4    $ scaled with its cap
M2   n2  b2  vss  vss  nmos_lvt l=20n nfin=8    $ scaled with its cap
M3   n3  b3  vss  vss  nmos_lvt l=20n nfin=16   $ scaled with its cap

* local wire
Cn0  n0  vss {0.15f*wire_scale}
Cn1  n1  vss {0.15f*wire_scale}
Cn2  n2  vss {0.15f*wire_scale}
Cn3  n3  vss {0.15f*wire_scale}
.ends bandcap
