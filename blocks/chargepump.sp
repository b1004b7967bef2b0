* ----------------------------------------------------------------------------
* chargepump.sp    current-steering charge pump with servoed up current
* ----------------------------------------------------------------------------
.subckt chargepump vdd vss up up_n dn dn_n ibias cp_en preset vmid vctrl

* ----------------------------------------------------------------------------
* Steering control
* ----------------------------------------------------------------------------

* Enable, low in preset
Xpreset_n vss vdd preset preset_n INVx1_ASAP7_75t_L
Xen_n     vss vdd cp_en preset_n en_n NAND2x1_ASAP7_75t_L
Xen       vss vdd en_n en INVx1_ASAP7_75t_L

* Gated steering levels
* Each level comes from one gate on the matching input phase, so the two
* sides of a steering pair switch within a few ps of each other.
Xup_on_n  vss vdd up   en   up_on_n  NAND2x1_ASAP7_75t_L
Xup_on    vss vdd up_n en_n up_on    NOR2x1_ASAP7_75t_L
Xdn_on    vss vdd dn_n en_n dn_on    NOR2x1_ASAP7_75t_L
Xdn_on_n  vss vdd dn   en   dn_on_n  NAND2x1_ASAP7_75t_L

* ----------------------------------------------------------------------------
* Current sources
* ----------------------------------------------------------------------------

* Input diode, 20 uA
Mbias1  ibias ibias vss vss nmos_lvt l=40n nfin=4   $ 5 uA unit, 1.25 uA/fin, VDS sat under 0.1 V
Mbias2  ibias ibias vss vss nmos_lvt l=40n nfin=4   $ 5 uA unit
Mbias3  ibias ibias vss vss nmos_lvt l=40n nfin=4   $ 5 uA unit
Mbias4  ibias ibias vss vss nmos_lvt l=40n nfin=4   $ 5 uA unit

* Down source, 20 uA
Mdn1    dn_src ibias vss vss nmos_lvt l=40n nfin=4   $ 5 uA unit, as Mbias
Mdn2    dn_src ibias vss vss nmos_lvt l=40n nfin=4   $ 5 uA unit
Mdn3    dn_src ibias vss vss nmos_lvt l=40n nfin=4   $ 5 uA unit
Mdn4    dn_src ibias vss vss nmos_lvt l=40n nfin=4   $ 5 uA unit

* Up source, 20 uA
Mup1    up_src vbp vdd vdd pmos_lvt l=40n nfin=4   $ 5 uA unit, gate set by the servo
Mup2    up_src vbp vdd vdd pmos_lvt l=40n nfin=4   $ 5 uA unit
Mup3    up_src vbp vdd vdd pmos_lvt l=40n nfin=4   $ 5 uA unit
Mup4    up_src vbp vdd vdd pmos_lvt l=40n nfin=4   $ 5 uA unit

* Steering pairs
* Idle currents flow through dummy, so both sources keep their drains near
* vctrl and carry no stored charge into the next pulse.
Mup_out   vctrl up_on_n up_src vdd pmos_lvt l=20n nfin=8   $ 20 uA at 10 mV drop
Mup_dummy dummy up_on   up_src vdd pmos_lvt l=20n nfin=8   $ as Mup_out
Mdn_out   vctrl dn_on   dn_src vss nmos_lvt l=20n nfin=8   $ 20 uA at 10 mV drop
Mdn_dummy dummy dn_on_n dn_src vss nmos_lvt l=20n nfin=8   $ as Mdn_out

* ----------------------------------------------------------------------------
* Up current servo
* ----------------------------------------------------------------------------

* The idle up and down currents meet at dummy, so holding dummy at vctrl
* makes them equal at the output voltage. The amplifier has an nMOS and a
* pMOS half without tails, which together cover vctrl from 0.15 V to
* vdd - 0.15 V.

* nMOS half
Msn_in    sn_mirror dummy vss vss nmos_lvt l=40n nfin=1   $ low current, gain over offset
Msn_ref   vbp       vctrl vss vss nmos_lvt l=40n nfin=1   $ matches Msn_in
Msn_diode sn_mirror sn_mirror vdd vdd pmos_lvt l=40n nfin=1   $ mirror load
Msn_mirror vbp      sn_mirror vdd vdd pmos_lvt l=40n nfin=1   $ matches Msn_diode

* pMOS half
Msp_in    sp_mirror dummy vdd vdd pmos_lvt l=40n nfin=1   $ low current, gain over offset
Msp_ref   vbp       vctrl vdd vdd pmos_lvt l=40n nfin=1   $ matches Msp_in
Msp_diode sp_mirror sp_mirror vss vss nmos_lvt l=40n nfin=1   $ mirror load
Msp_mirror vbp      sp_mirror vss vss nmos_lvt l=40n nfin=1   $ matches Msp_diode

* Dominant pole
Cservo  vbp vdd {1p*cap_scale}   $ holds vbp through up pulses, and sets the servo pole well below the dummy pole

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
Cw_en       en        vss {0.15f*wire_scale}
Cw_up_on_n  up_on_n   vss {0.15f*wire_scale}
Cw_up_on    up_on     vss {0.15f*wire_scale}
Cw_dn_on    dn_on     vss {0.15f*wire_scale}
Cw_dn_on_n  dn_on_n   vss {0.15f*wire_scale}
Cw_dn_src   dn_src    vss {0.15f*wire_scale}
Cw_up_src   up_src    vss {0.15f*wire_scale}
Cw_dummy    dummy     vss {0.15f*wire_scale}
Cw_vbp      vbp       vss {0.15f*wire_scale}
Cw_sn       sn_mirror vss {0.15f*wire_scale}
Cw_sp       sp_mirror vss {0.15f*wire_scale}

.ends chargepump
