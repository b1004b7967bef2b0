* ----------------------------------------------------------------------------
* ringcell.sp    differential delay cell with latch load
* ----------------------------------------------------------------------------

.subckt ringcell vdd vss inp inn outp outn vctrl vtail inj_a inj_b

* input pair
M1   outn  inp   tail  vss  nmos_lvt l=20n nfin=96   $ pulls the output down within a quarter of the stage delay
M2   outp  inn   tail  vss  nmos_lvt l=20n nfin=96   $ equal to M1

* tail, starved lightly
M5   tail  vtail vss   vss  nmos_lvt l=40n nfin=72   $ sets most of the 0.6 mA, twice minimum length for flicker
M6   tail  vctrl vss   vss  nmos_lvt l=40n nfin=48   $ control device, 1.3 times the frequency over vctrl 0.15 to 0.55 V

* latch load
M3   outp  outn  vdd   vdd  pmos_lvt l=40n nfin=48   $ regeneration, half the input pair
M4   outn  outp  vdd   vdd  pmos_lvt l=40n nfin=48   $ equal to M3
M7   outp  outp  vdd   vdd  pmos_lvt l=40n nfin=12   $ diode keeps the high level defined while both sides move
M8   outn  outn  vdd   vdd  pmos_lvt l=40n nfin=12   $ equal to M7

* injection switches, repeated for matching
M9   outp  inj_a vss   vss  nmos_lvt l=20n nfin=2    $ one of four, g'(0) 0.20 at 7.5 and 8 at tt with pw code 3, where 1 fin gave 0.13 to 0.14
M10  outp  inj_a vss   vss  nmos_lvt l=20n nfin=2    $ repeated for matching
M11  outp  inj_a vss   vss  nmos_lvt l=20n nfin=2    $ repeated for matching
M12  outp  inj_a vss   vss  nmos_lvt l=20n nfin=2    $ repeated for matching
M13  outn  inj_b vss   vss  nmos_lvt l=20n nfin=2    $ one of four, as M9
M14  outn  inj_b vss   vss  nmos_lvt l=20n nfin=2    $ repeated for matching
M15  outn  inj_b vss   vss  nmos_lvt l=20n nfin=2    $ repeated for matching
M16  outn  inj_b vss   vss  nmos_lvt l=20n nfin=2    $ repeated for matching

* local wire
Ctail tail vss {0.15f*wire_scale}
.ends ringcell
