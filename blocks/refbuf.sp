* ----------------------------------------------------------------------------
* refbuf.sp    two-inverter buffer for the incoming reference
* ----------------------------------------------------------------------------
.subckt refbuf vdd vss ref_in ref ref_n

* input stage
Min_n      ref_mid ref_in vss vss nmos_lvt l=20n nfin=2   $ small gate load on the reference wire
Min_p      ref_mid ref_in vdd vdd pmos_lvt l=20n nfin=2   $ equal fins, the kit's pMOS is about as strong

* output stage
Mout_n     ref ref_mid vss vss nmos_lvt l=20n nfin=5      $ about 6 fF of clock pins and wire at 10 ps edges
Mout_p     ref ref_mid vdd vdd pmos_lvt l=20n nfin=5      $ matches the pull-down

* complement for the outbuf copy on the ref2 path
Mcomp_n    ref_n ref vss vss nmos_lvt l=20n nfin=2        $ one outbuf input and 1 fF of wire
Mcomp_p    ref_n ref vdd vdd pmos_lvt l=20n nfin=2        $ matches the pull-down

Cref_mid  ref_mid vss {0.15f*wire_scale}
.ends refbuf
