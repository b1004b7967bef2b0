* ----------------------------------------------------------------------------
* pfd.sp    tri-state phase-frequency detector with delayed reset
* ----------------------------------------------------------------------------

.subckt pfd vdd vss ref2 fdiv up up_n dn dn_n

* ----------------------------------------------------------------------------
* Edge stages
* ----------------------------------------------------------------------------
* x precharges while the clock is low, the rising clock pulls y low through
* x, and reset pulls x low, which lifts y. Both nodes carry keepers because
* at 125 C leakage moves a floating node within a reference period. After a
* reset x floats low while the clock is high, and leakage holds it near
* 0.17 V at ff and 125 C, well below the threshold of Mn_*_y.

* up side
Mp_up_ck      up_x_p     ref2       vdd        vdd  pmos_lvt l=20n nfin=2    $ clock load near a kit flop's clock pin
Mp_up_rst     up_x       reset      up_x_p     vdd  pmos_lvt l=20n nfin=2    $ keeps the precharge off during reset
Mn_up_rst     up_x       reset      vss        vss  nmos_lvt l=20n nfin=2    $ overcomes the x keeper
Mp_up_xkeep   up_x       up_y       vdd        vdd  pmos_lvt l=40n nfin=1    $ weak, holds x high while the pulse waits
Mp_up_y_1     up_y       up_x       vdd        vdd  pmos_lvt l=20n nfin=1    $ lifts y on reset, unit 1 of 2
Mp_up_y_2     up_y       up_x       vdd        vdd  pmos_lvt l=20n nfin=1    $ unit 2 of 2
Mn_up_ck_1    up_y       ref2       up_y_n     vss  nmos_lvt l=20n nfin=1    $ clock load near a kit flop's clock pin, unit 1 of 2
Mn_up_ck_2    up_y       ref2       up_y_n     vss  nmos_lvt l=20n nfin=1    $ unit 2 of 2
Mn_up_y       up_y_n     up_x       vss        vss  nmos_lvt l=20n nfin=2    $ in series with the clock devices
Mp_up_ykeep   up_y       up_int     vdd        vdd  pmos_lvt l=40n nfin=1    $ weak feedback, overcome by the edge
Mn_up_ykeep   up_y       up_int     vss        vss  nmos_lvt l=40n nfin=1    $ weak feedback, overcome by the reset

* dn side
Mp_dn_ck      dn_x_p     fdiv       vdd        vdd  pmos_lvt l=20n nfin=2    $ clock load near a kit flop's clock pin
Mp_dn_rst     dn_x       reset      dn_x_p     vdd  pmos_lvt l=20n nfin=2    $ keeps the precharge off during reset
Mn_dn_rst     dn_x       reset      vss        vss  nmos_lvt l=20n nfin=2    $ overcomes the x keeper
Mp_dn_xkeep   dn_x       dn_y       vdd        vdd  pmos_lvt l=40n nfin=1    $ weak, holds x high while the pulse waits
Mp_dn_y_1     dn_y       dn_x       vdd        vdd  pmos_lvt l=20n nfin=1    $ lifts y on reset, unit 1 of 2
Mp_dn_y_2     dn_y       dn_x       vdd        vdd  pmos_lvt l=20n nfin=1    $ unit 2 of 2
Mn_dn_ck_1    dn_y       fdiv       dn_y_n     vss  nmos_lvt l=20n nfin=1    $ clock load near a kit flop's clock pin, unit 1 of 2
Mn_dn_ck_2    dn_y       fdiv       dn_y_n     vss  nmos_lvt l=20n nfin=1    $ unit 2 of 2
Mn_dn_y       dn_y_n     dn_x       vss        vss  nmos_lvt l=20n nfin=2    $ in series with the clock devices
Mp_dn_ykeep   dn_y       dn_int     vdd        vdd  pmos_lvt l=40n nfin=1    $ weak feedback, overcome by the edge
Mn_dn_ykeep   dn_y       dn_int     vss        vss  nmos_lvt l=40n nfin=1    $ weak feedback, overcome by the reset

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
* The true output passes a transmission gate whose delay matches the
* inverter on the complement, so each switch pair turns over together.

* up side
Mn_up_int_1   up_int     up_y       vss        vss  nmos_lvt l=20n nfin=2    $ drives both outputs and the reset gate, unit 1 of 2
Mn_up_int_2   up_int     up_y       vss        vss  nmos_lvt l=20n nfin=2    $ unit 2 of 2
Mp_up_int_1   up_int     up_y       vdd        vdd  pmos_lvt l=20n nfin=2    $ drives both outputs and the reset gate, unit 1 of 2
Mp_up_int_2   up_int     up_y       vdd        vdd  pmos_lvt l=20n nfin=2    $ unit 2 of 2
Mn_up_pass    up         vdd        up_int     vss  nmos_lvt l=20n nfin=2    $ full swing in the shortest pulse at ff
Mp_up_pass    up         vss        up_int     vdd  pmos_lvt l=20n nfin=2    $ full swing in the shortest pulse at ff
Mn_up_comp    up_n       up_int     vss        vss  nmos_lvt l=20n nfin=6    $ delay matched to the transmission gate
Mp_up_comp    up_n       up_int     vdd        vdd  pmos_lvt l=20n nfin=6    $ delay matched to the transmission gate

* dn side
Mn_dn_int_1   dn_int     dn_y       vss        vss  nmos_lvt l=20n nfin=2    $ drives both outputs and the reset gate, unit 1 of 2
Mn_dn_int_2   dn_int     dn_y       vss        vss  nmos_lvt l=20n nfin=2    $ unit 2 of 2
Mp_dn_int_1   dn_int     dn_y       vdd        vdd  pmos_lvt l=20n nfin=2    $ drives both outputs and the reset gate, unit 1 of 2
Mp_dn_int_2   dn_int     dn_y       vdd        vdd  pmos_lvt l=20n nfin=2    $ unit 2 of 2
Mn_dn_pass    dn         vdd        dn_int     vss  nmos_lvt l=20n nfin=2    $ full swing in the shortest pulse at ff
Mp_dn_pass    dn         vss        dn_int     vdd  pmos_lvt l=20n nfin=2    $ full swing in the shortest pulse at ff
Mn_dn_comp    dn_n       dn_int     vss        vss  nmos_lvt l=20n nfin=6    $ delay matched to the transmission gate
Mp_dn_comp    dn_n       dn_int     vdd        vdd  pmos_lvt l=20n nfin=6    $ delay matched to the transmission gate

* ----------------------------------------------------------------------------
* Reset path
* ----------------------------------------------------------------------------
* Two NAND branches with the series order swapped, so that up and dn see the
* same gate. The inverters set the shortest up and dn pulse, which keeps the
* charge pump out of its dead zone.

* NAND of up and dn
Mp_nand_up    both_n     up_int     vdd        vdd  pmos_lvt l=20n nfin=1    $ minimum
Mp_nand_dn    both_n     dn_int     vdd        vdd  pmos_lvt l=20n nfin=1    $ minimum
Mn_nand_up_t  both_n     up_int     nand_x1    vss  nmos_lvt l=20n nfin=1    $ branch 1, up on top
Mn_nand_dn_b  nand_x1    dn_int     vss        vss  nmos_lvt l=20n nfin=1    $ branch 1, dn below
Mn_nand_dn_t  both_n     dn_int     nand_x2    vss  nmos_lvt l=20n nfin=1    $ branch 2, dn on top
Mn_nand_up_b  nand_x2    up_int     vss        vss  nmos_lvt l=20n nfin=1    $ branch 2, up below

* Delay inverters
Mn_delay_1    delay_1    both_n     vss        vss  nmos_lvt l=20n nfin=1    $ minimum, sets the reset delay
Mp_delay_1    delay_1    both_n     vdd        vdd  pmos_lvt l=20n nfin=1    $ minimum, sets the reset delay
Mn_delay_2    delay_2    delay_1    vss        vss  nmos_lvt l=20n nfin=1    $ minimum, sets the reset delay
Mp_delay_2    delay_2    delay_1    vdd        vdd  pmos_lvt l=20n nfin=1    $ minimum, sets the reset delay
Mn_reset      reset      delay_2    vss        vss  nmos_lvt l=20n nfin=2    $ drives the four reset gates
Mp_reset      reset      delay_2    vdd        vdd  pmos_lvt l=20n nfin=2    $ drives the four reset gates

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------

C_up_x_p    up_x_p     vss {0.15f*wire_scale}
C_dn_x_p    dn_x_p     vss {0.15f*wire_scale}
C_up_x      up_x       vss {0.15f*wire_scale}
C_dn_x      dn_x       vss {0.15f*wire_scale}
C_up_y      up_y       vss {0.15f*wire_scale}
C_dn_y      dn_y       vss {0.15f*wire_scale}
C_up_y_n    up_y_n     vss {0.15f*wire_scale}
C_dn_y_n    dn_y_n     vss {0.15f*wire_scale}
C_up_int    up_int     vss {0.15f*wire_scale}
C_dn_int    dn_int     vss {0.15f*wire_scale}
C_both_n    both_n     vss {0.15f*wire_scale}
C_nand_x1   nand_x1    vss {0.15f*wire_scale}
C_nand_x2   nand_x2    vss {0.15f*wire_scale}
C_delay_1   delay_1    vss {0.15f*wire_scale}
C_delay_2   delay_2    vss {0.15f*wire_scale}
C_reset     reset      vss {0.15f*wire_scale}

.ends
