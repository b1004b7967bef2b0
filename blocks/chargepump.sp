* ----------------------------------------------------------------------------
* chargepump.sp    current-steering charge pump with servoed down current
* ----------------------------------------------------------------------------
.subckt chargepump vdd vss up up_n dn dn_n ibias cp_en preset vmid vctrl

* ----------------------------------------------------------------------------
* Steering control
* ----------------------------------------------------------------------------

* Enable, low in preset
Mpre_inv_p  preset_n preset   vdd      vdd pmos_lvt l=20n nfin=1   $ static level
Mpre_inv_n  preset_n preset   vss      vss nmos_lvt l=20n nfin=1   $ static level
Men_nand_pa en_n     cp_en    vdd      vdd pmos_lvt l=20n nfin=1   $ static level
Men_nand_pb en_n     preset_n vdd      vdd pmos_lvt l=20n nfin=1   $ static level
Men_nand_na en_n     cp_en    en_x     vss nmos_lvt l=20n nfin=1   $ static level
Men_nand_nb en_x     preset_n vss      vss nmos_lvt l=20n nfin=1   $ static level
Men_inv_p   en       en_n     vdd      vdd pmos_lvt l=20n nfin=1   $ static level
Men_inv_n   en       en_n     vss      vss nmos_lvt l=20n nfin=1   $ static level

* Gated steering levels
* Each level comes from one gate on the matching input phase, so the two
* sides of a steering pair switch within a few ps of each other. A NAND on
* one phase pairs with a NOR on the other, so the NOR's series pMOS carry
* three fins against the NAND's two series nMOS fins, and the single
* devices that end a pulse carry two fins in both gates.

* up pair
Mupn_pa   up_on_n up      vdd      vdd pmos_lvt l=20n nfin=2   $ ends the pulse, matches Mupr_na
Mupn_pb   up_on_n en      vdd      vdd pmos_lvt l=20n nfin=1   $ static enable
Mupn_na   up_on_n up      upn_x    vss nmos_lvt l=20n nfin=2   $ series pair starts the pulse
Mupn_nb   upn_x   en      vss      vss nmos_lvt l=20n nfin=2   $ series pair starts the pulse
Mupr_pa   up_on   up_n    upr_x    vdd pmos_lvt l=20n nfin=3   $ series pair, matches the NAND's fall
Mupr_pb   upr_x   en_n    vdd      vdd pmos_lvt l=20n nfin=3   $ series pair, matches the NAND's fall
Mupr_na   up_on   up_n    vss      vss nmos_lvt l=20n nfin=2   $ ends the pulse, matches Mupn_pa
Mupr_nb   up_on   en_n    vss      vss nmos_lvt l=20n nfin=1   $ static enable

* dn pair
Mdnr_pa   dn_on   dn_n    dnr_x    vdd pmos_lvt l=20n nfin=3   $ series pair, matches the NAND's fall
Mdnr_pb   dnr_x   en_n    vdd      vdd pmos_lvt l=20n nfin=3   $ series pair, matches the NAND's fall
Mdnr_na   dn_on   dn_n    vss      vss nmos_lvt l=20n nfin=2   $ ends the pulse, matches Mdnn_pa
Mdnr_nb   dn_on   en_n    vss      vss nmos_lvt l=20n nfin=1   $ static enable
Mdnn_pa   dn_on_n dn      vdd      vdd pmos_lvt l=20n nfin=2   $ ends the pulse, matches Mdnr_na
Mdnn_pb   dn_on_n en      vdd      vdd pmos_lvt l=20n nfin=1   $ static enable
Mdnn_na   dn_on_n dn      dnn_x    vss nmos_lvt l=20n nfin=2   $ series pair starts the pulse
Mdnn_nb   dnn_x   en      vss      vss nmos_lvt l=20n nfin=2   $ series pair starts the pulse

* ----------------------------------------------------------------------------
* Steering pairs
* ----------------------------------------------------------------------------
* ibias is the up current itself, sourced by the bias cell. Idle currents
* flow through dummy, so both sources keep their drains near vctrl and carry
* no stored charge into the next pulse.

Mup_out   vctrl   up_on_n ibias    vdd pmos_lvt l=20n nfin=6   $ 14 uA at 40 mV drop at mid-range
Mup_dummy dummy   up_on   ibias    vdd pmos_lvt l=20n nfin=6   $ as Mup_out
Mdn_out   vctrl   dn_on   dn_src   vss nmos_lvt l=20n nfin=6   $ 14 uA at 30 mV drop at mid-range
Mdn_dummy dummy   dn_on_n dn_src   vss nmos_lvt l=20n nfin=6   $ as Mdn_out

* ----------------------------------------------------------------------------
* Down current servo
* ----------------------------------------------------------------------------
* The idle up and down currents meet at dummy, so holding dummy at vctrl
* makes them equal at the output voltage. The down source is set by the
* servo and not by its own threshold. It runs in weak inversion as a series
* pair, which stays saturated with little DIBL down to vctrl = 0.15 V.

Mdn_src1  dn_src  vbn     dn_mid   vss nmos_lvt l=40n nfin=12  $ 1.2 uA/fin, saturated from 0.1 V
Mdn_src2  dn_mid  vbn     vss      vss nmos_lvt l=40n nfin=12  $ series half, takes the DIBL off the current

* Servo amplifier
* Complementary input pairs with resistor tails cover vctrl from 0.15 V to
* vdd - 0.15 V. Every input drains into a diode and mirrors sum the four
* currents at vbn, so vbn can sit at the down source's gate level whatever
* the input level.

* nMOS pair, active from mid-range up
Msn_d1  sn_d  dummy sn_t  vss nmos_lvt l=40n nfin=1   $ input unit, weak inversion
Msn_d2  sn_d  dummy sn_t  vss nmos_lvt l=40n nfin=1   $ input unit
Msn_v1  sn_v  vctrl sn_t  vss nmos_lvt l=40n nfin=1   $ input unit, matches Msn_d
Msn_v2  sn_v  vctrl sn_t  vss nmos_lvt l=40n nfin=1   $ input unit
Rsn     sn_t  vss   {300k*res_scale}                  $ 1 uA tail at the top of the range

* pMOS pair, active from mid-range down
Msp_d1  sp_d  dummy sp_t  vdd pmos_lvt l=40n nfin=1   $ input unit, weak inversion
Msp_d2  sp_d  dummy sp_t  vdd pmos_lvt l=40n nfin=1   $ input unit
Msp_v1  sp_v  vctrl sp_t  vdd pmos_lvt l=40n nfin=1   $ input unit, matches Msp_d
Msp_v2  sp_v  vctrl sp_t  vdd pmos_lvt l=40n nfin=1   $ input unit
Rsp     sp_t  vdd   {300k*res_scale}                  $ 1 uA tail at the bottom of the range

* Diodes and mirrors
* 100 kOhm under each source halves the mirrors' share of the offset and
* still leaves the input pairs 0.1 V at the ends of the range.
Msn_dd  sn_d  sn_d  rn_dd vdd pmos_lvt l=40n nfin=2   $ dummy-side nMOS plus vctrl-side pMOS current
Msn_vd  sn_v  sn_v  rn_vd vdd pmos_lvt l=40n nfin=2   $ matches Msn_dd
Msn_x   sp_d  sn_v  rn_x  vdd pmos_lvt l=40n nfin=2   $ vctrl-side nMOS current into the sinking diode
Mso_p   vbn   sn_d  rn_o  vdd pmos_lvt l=40n nfin=2   $ sources at vbn
Msp_dd  sp_d  sp_d  rp_dd vss nmos_lvt l=40n nfin=2   $ dummy-side pMOS plus vctrl-side nMOS current
Msp_vd  sp_v  sp_v  rp_vd vss nmos_lvt l=40n nfin=2   $ matches Msp_dd
Msp_x   sn_d  sp_v  rp_x  vss nmos_lvt l=40n nfin=2   $ vctrl-side pMOS current out of the sourcing diode
Mso_n   vbn   sp_d  rp_o  vss nmos_lvt l=40n nfin=2   $ sinks at vbn
Rn_dd   rn_dd vdd   {100k*res_scale}
Rn_vd   rn_vd vdd   {100k*res_scale}
Rn_x    rn_x  vdd   {100k*res_scale}
Rn_o    rn_o  vdd   {100k*res_scale}
Rp_dd   rp_dd vss   {100k*res_scale}
Rp_vd   rp_vd vss   {100k*res_scale}
Rp_x    rp_x  vss   {100k*res_scale}
Rp_o    rp_o  vss   {100k*res_scale}

* Dominant pole
Cservo  vbn   vss   {2p*cap_scale}                    $ a 400 ps lone pulse moves the down current by under 1 %

* ----------------------------------------------------------------------------
* Preset switch
* ----------------------------------------------------------------------------

Mpre_n  vmid preset   vctrl vss nmos_lvt l=20n nfin=16   $ 0.5 kOhm with Mpre_p at mid-rail
Mpre_p  vmid preset_n vctrl vdd pmos_lvt l=20n nfin=16   $ 0.5 kOhm with Mpre_n at mid-rail

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cw_preset_n preset_n  vss {0.15f*wire_scale}
Cw_en_n     en_n      vss {0.15f*wire_scale}
Cw_en_x     en_x      vss {0.15f*wire_scale}
Cw_en       en        vss {0.15f*wire_scale}
Cw_up_on_n  up_on_n   vss {0.15f*wire_scale}
Cw_upn_x    upn_x     vss {0.15f*wire_scale}
Cw_up_on    up_on     vss {0.15f*wire_scale}
Cw_upr_x    upr_x     vss {0.15f*wire_scale}
Cw_dn_on    dn_on     vss {0.15f*wire_scale}
Cw_dnr_x    dnr_x     vss {0.15f*wire_scale}
Cw_dn_on_n  dn_on_n   vss {0.15f*wire_scale}
Cw_dnn_x    dnn_x     vss {0.15f*wire_scale}
Cw_dn_src   dn_src    vss {0.15f*wire_scale}
Cw_dn_mid   dn_mid    vss {0.15f*wire_scale}
Cw_dummy    dummy     vss {0.15f*wire_scale}
Cw_vbn      vbn       vss {0.15f*wire_scale}
Cw_sn_d     sn_d      vss {0.15f*wire_scale}
Cw_sn_v     sn_v      vss {0.15f*wire_scale}
Cw_sn_t     sn_t      vss {0.15f*wire_scale}
Cw_sp_d     sp_d      vss {0.15f*wire_scale}
Cw_sp_v     sp_v      vss {0.15f*wire_scale}
Cw_sp_t     sp_t      vss {0.15f*wire_scale}
Cw_rn_dd    rn_dd     vss {0.15f*wire_scale}
Cw_rn_vd    rn_vd     vss {0.15f*wire_scale}
Cw_rn_x     rn_x      vss {0.15f*wire_scale}
Cw_rn_o     rn_o      vss {0.15f*wire_scale}
Cw_rp_dd    rp_dd     vss {0.15f*wire_scale}
Cw_rp_vd    rp_vd     vss {0.15f*wire_scale}
Cw_rp_x     rp_x      vss {0.15f*wire_scale}
Cw_rp_o     rp_o      vss {0.15f*wire_scale}

.ends chargepump
