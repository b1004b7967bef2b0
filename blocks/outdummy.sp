* ----------------------------------------------------------------------------
* outdummy.sp    dummy outbuf input load on an unused ring cell
* ----------------------------------------------------------------------------

.subckt outdummy vdd vss inp inn

* Input pair
* Matching does not matter here, so each side is one 9-fin device where the
* outbuf has nine 1-fin units. The gate charge is the same and the simulator
* evaluates four devices instead of 36.
Mn_inp   amp_n  inp   tail_n vss nmos_lvt l=20n nfin=9   $ nine outbuf units merged
Mn_inn   amp_p  inn   tail_n vss nmos_lvt l=20n nfin=9   $ nine outbuf units merged
Mp_inp   amp_n  inp   tail_p vdd pmos_lvt l=20n nfin=9   $ nine outbuf units merged
Mp_inn   amp_p  inn   tail_p vdd pmos_lvt l=20n nfin=9   $ nine outbuf units merged
Mn_tail  tail_n cmfb  vss    vss nmos_lvt l=20n nfin=4   $ as the outbuf's tail
Mp_tail  tail_p cmfb  vdd    vdd pmos_lvt l=20n nfin=4   $ as the outbuf's tail
R_cm_p   amp_p  cmfb  {20k*res_scale}                    $ as the outbuf's common-mode loop
R_cm_n   amp_n  cmfb  {20k*res_scale}                    $ as the outbuf's common-mode loop

* Comparator gates
* The gates that the outbuf's comparators hang on each pair output, so the
* pair's outputs swing, and the Miller share of the input load matches.
Mn_load_p vss   amp_p vss    vss nmos_lvt l=20n nfin=4   $ four 2-fin comparator gates on amp_p
Mp_load_p vdd   amp_p vdd    vdd pmos_lvt l=20n nfin=4   $ four 2-fin comparator gates on amp_p
Mn_load_n vss   amp_n vss    vss nmos_lvt l=20n nfin=4   $ four 2-fin comparator gates on amp_n
Mp_load_n vdd   amp_n vdd    vdd pmos_lvt l=20n nfin=4   $ four 2-fin comparator gates on amp_n

* Wire load
C_tail_n tail_n vss {0.15f*wire_scale}
C_tail_p tail_p vss {0.15f*wire_scale}
C_cmfb   cmfb   vss {0.15f*wire_scale}
C_amp_p  amp_p  vss {0.15f*wire_scale}
C_amp_n  amp_n  vss {0.15f*wire_scale}

.ends outdummy
