* ----------------------------------------------------------------------------
* pfd.sp    tri-state phase-frequency detector with delayed reset
* ----------------------------------------------------------------------------

.subckt pfd vdd vss ref2 fdiv up up_n dn dn_n

* ----------------------------------------------------------------------------
* Edge flip-flops
* ----------------------------------------------------------------------------

X_up_flop  vss vdd ref2 vdd reset_n vdd up_flop_n DFFASRHQNx1_ASAP7_75t_L
X_dn_flop  vss vdd fdiv vdd reset_n vdd dn_flop_n DFFASRHQNx1_ASAP7_75t_L

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
* The true output passes a transmission gate whose delay matches the
* inverter on the complement, so each switch pair turns over together.

* up side
Mn_up_int_1   up_int     up_flop_n  vss        vss  nmos_lvt l=20n nfin=1    $ unit 1 of 2, drives the output stage and the reset gate
Mn_up_int_2   up_int     up_flop_n  vss        vss  nmos_lvt l=20n nfin=1    $ unit 2 of 2
Mp_up_int_1   up_int     up_flop_n  vdd        vdd  pmos_lvt l=20n nfin=1    $ unit 1 of 2
Mp_up_int_2   up_int     up_flop_n  vdd        vdd  pmos_lvt l=20n nfin=1    $ unit 2 of 2
Mn_up_pass    up         vdd        up_int     vss  nmos_lvt l=20n nfin=2    $ on for the falling edge of up
Mp_up_pass    up         vss        up_int     vdd  pmos_lvt l=20n nfin=2    $ on for the rising edge of up
Mn_up_comp    up_n       up_int     vss        vss  nmos_lvt l=20n nfin=1    $ one 4-fin switch gate and 1 fF, delay matched to the gate
Mp_up_comp    up_n       up_int     vdd        vdd  pmos_lvt l=20n nfin=1    $ one 4-fin switch gate and 1 fF, delay matched to the gate

* dn side
Mn_dn_int_1   dn_int     dn_flop_n  vss        vss  nmos_lvt l=20n nfin=1    $ unit 1 of 2, drives the output stage and the reset gate
Mn_dn_int_2   dn_int     dn_flop_n  vss        vss  nmos_lvt l=20n nfin=1    $ unit 2 of 2
Mp_dn_int_1   dn_int     dn_flop_n  vdd        vdd  pmos_lvt l=20n nfin=1    $ unit 1 of 2
Mp_dn_int_2   dn_int     dn_flop_n  vdd        vdd  pmos_lvt l=20n nfin=1    $ unit 2 of 2
Mn_dn_pass    dn         vdd        dn_int     vss  nmos_lvt l=20n nfin=2    $ on for the falling edge of dn
Mp_dn_pass    dn         vss        dn_int     vdd  pmos_lvt l=20n nfin=2    $ on for the rising edge of dn
Mn_dn_comp    dn_n       dn_int     vss        vss  nmos_lvt l=20n nfin=1    $ one 4-fin switch gate and 1 fF, delay matched to the gate
Mp_dn_comp    dn_n       dn_int     vdd        vdd  pmos_lvt l=20n nfin=1    $ one 4-fin switch gate and 1 fF, delay matched to the gate

* ----------------------------------------------------------------------------
* Reset path
* ----------------------------------------------------------------------------
* Two NAND branches with the series order swapped, so that up and dn see the
* same gate. The inverter pairs set the shortest up and dn pulse, which keeps
* the charge pump out of its dead zone.

* NAND of up and dn
Mp_nand_up_1  both_n     up_int     vdd        vdd  pmos_lvt l=20n nfin=1    $ unit 1 of 2 per input
Mp_nand_up_2  both_n     up_int     vdd        vdd  pmos_lvt l=20n nfin=1    $ unit 2 of 2 per input
Mp_nand_dn_1  both_n     dn_int     vdd        vdd  pmos_lvt l=20n nfin=1    $ unit 1 of 2 per input
Mp_nand_dn_2  both_n     dn_int     vdd        vdd  pmos_lvt l=20n nfin=1    $ unit 2 of 2 per input
Mn_nand_up_t  both_n     up_int     nand_x1    vss  nmos_lvt l=20n nfin=1    $ branch 1, up on top
Mn_nand_dn_b  nand_x1    dn_int     vss        vss  nmos_lvt l=20n nfin=1    $ branch 1, dn below
Mn_nand_dn_t  both_n     dn_int     nand_x2    vss  nmos_lvt l=20n nfin=1    $ branch 2, dn on top
Mn_nand_up_b  nand_x2    up_int     vss        vss  nmos_lvt l=20n nfin=1    $ branch 2, up below

* Delay inverters
Mn_delay_1_1  delay_1    both_n     vss        vss  nmos_lvt l=20n nfin=1    $ unit 1 of 2, minimum, sets the reset delay
Mn_delay_1_2  delay_1    both_n     vss        vss  nmos_lvt l=20n nfin=1    $ unit 2 of 2
Mp_delay_1_1  delay_1    both_n     vdd        vdd  pmos_lvt l=20n nfin=1    $ unit 1 of 2, minimum, sets the reset delay
Mp_delay_1_2  delay_1    both_n     vdd        vdd  pmos_lvt l=20n nfin=1    $ unit 2 of 2
Mn_delay_2_1  delay_2    delay_1    vss        vss  nmos_lvt l=20n nfin=1    $ unit 1 of 2, minimum, sets the reset delay
Mn_delay_2_2  delay_2    delay_1    vss        vss  nmos_lvt l=20n nfin=1    $ unit 2 of 2
Mp_delay_2_1  delay_2    delay_1    vdd        vdd  pmos_lvt l=20n nfin=1    $ unit 1 of 2, minimum, sets the reset delay
Mp_delay_2_2  delay_2    delay_1    vdd        vdd  pmos_lvt l=20n nfin=1    $ unit 2 of 2
Mn_delay_3_1  delay_3    delay_2    vss        vss  nmos_lvt l=20n nfin=1    $ unit 1 of 2, minimum, sets the reset delay
Mn_delay_3_2  delay_3    delay_2    vss        vss  nmos_lvt l=20n nfin=1    $ unit 2 of 2
Mp_delay_3_1  delay_3    delay_2    vdd        vdd  pmos_lvt l=20n nfin=1    $ unit 1 of 2, minimum, sets the reset delay
Mp_delay_3_2  delay_3    delay_2    vdd        vdd  pmos_lvt l=20n nfin=1    $ unit 2 of 2
Mn_delay_4_1  reset_n    delay_3    vss        vss  nmos_lvt l=20n nfin=1    $ unit 1 of 2, drives both RESETN pins
Mn_delay_4_2  reset_n    delay_3    vss        vss  nmos_lvt l=20n nfin=1    $ unit 2 of 2
Mp_delay_4_1  reset_n    delay_3    vdd        vdd  pmos_lvt l=20n nfin=1    $ unit 1 of 2, drives both RESETN pins
Mp_delay_4_2  reset_n    delay_3    vdd        vdd  pmos_lvt l=20n nfin=1    $ unit 2 of 2

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------

C_up_flop_n up_flop_n  vss {0.15f*wire_scale}
C_dn_flop_n dn_flop_n  vss {0.15f*wire_scale}
C_up_int    up_int     vss {0.15f*wire_scale}
C_dn_int    dn_int     vss {0.15f*wire_scale}
C_both_n    both_n     vss {0.15f*wire_scale}
C_nand_x1   nand_x1    vss {0.15f*wire_scale}
C_nand_x2   nand_x2    vss {0.15f*wire_scale}
C_delay_1   delay_1    vss {0.15f*wire_scale}
C_delay_2   delay_2    vss {0.15f*wire_scale}
C_delay_3   delay_3    vss {0.15f*wire_scale}
C_reset_n   reset_n    vss {0.15f*wire_scale}

.ends
