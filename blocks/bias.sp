* ----------------------------------------------------------------------------
* bias.sp    bias currents and vmid from vdd/2 over R
* ----------------------------------------------------------------------------
.subckt bias vdd vss en ibias_cp ibias_ring vmid

* Enable inverter
Men_n   en_n en    vss  vss  nmos_lvt l=20n nfin=1   $ logic only
Men_p   en_n en    vdd  vdd  pmos_lvt l=20n nfin=1   $ logic only

* vmid divider
Mdiv_p    div_top en_n vdd vdd pmos_lvt l=20n nfin=24   $ 117 uA at 15 mV drop, matches Mdiv_n
Rtop      div_top vmid {3k*res_scale}                    $ 1.5 kOhm source for the filter preset
Rbot      vmid div_bot {3k*res_scale}
Mdiv_n    div_bot en   vss vss nmos_lvt l=20n nfin=16   $ 117 uA at 15 mV drop, matches Mdiv_p
Mvmid_off vmid en_n    vss vss nmos_lvt l=20n nfin=1    $ holds vmid low when off

* Reference divider
* A divider of its own keeps the currents still while vmid charges the filter.
Mhalf_p   half_top en_n vdd vdd pmos_lvt l=20n nfin=2   $ 3.5 uA, drop under 2 mV
Rhalf_top half_top half {100k*res_scale}
Rhalf_bot half half_bot {100k*res_scale}
Mhalf_n   half_bot en   vss vss nmos_lvt l=20n nfin=1   $ 3.5 uA, drop under 2 mV
Mhalf_off half     en_n vss vss nmos_lvt l=20n nfin=1   $ turns both amplifiers off when en is low

* ----------------------------------------------------------------------------
* Ring branch
* ----------------------------------------------------------------------------

* Reference branch
* The amplifier holds ref at vdd/2, so the current is vdd/(2 Rref) and follows
* res_scale and vdd only.
Mref1   ref  pbias vdd  vdd  pmos_lvt l=40n nfin=4   $ 10 uA unit, 2.5 uA/fin, VSD 0.35 V as outputs
Mref2   ref  pbias vdd  vdd  pmos_lvt l=40n nfin=4   $ 10 uA unit
Rref    ref  vss   {17.5k*res_scale}                 $ 0.35 V / 20 uA

* Reference amplifier
* The input pair has no tail, so the loop has no zero-current state and needs
* no separate start-up branch.
Mamp_a  amp_d ref  vss  vss  nmos_lvt l=40n nfin=1   $ about 4 uA at 0.35 V gate, low offset
Mamp_b  pbias half vss  vss  nmos_lvt l=40n nfin=1   $ matches Mamp_a
Mamp_d  amp_d amp_d vdd vdd  pmos_lvt l=40n nfin=2   $ mirror load, 2 uA/fin
Mamp_m  pbias amp_d vdd vdd  pmos_lvt l=40n nfin=2   $ matches Mamp_d
Ccomp   pbias vdd  {0.5p*cap_scale}                  $ dominant pole of the reference loop
Mpb_off pbias en   vdd  vdd  pmos_lvt l=20n nfin=2   $ turns the ring mirror off when en is low

* ibias_ring, 50 uA
* The ring's band curves were fitted with this branch. Its output sits near
* 0.5 V, where a denser mirror would leave saturation at ss.
Mring1  ibias_ring pbias vdd vdd pmos_lvt l=40n nfin=4   $ 10 uA unit
Mring2  ibias_ring pbias vdd vdd pmos_lvt l=40n nfin=4   $ 10 uA unit
Mring3  ibias_ring pbias vdd vdd pmos_lvt l=40n nfin=4   $ 10 uA unit
Mring4  ibias_ring pbias vdd vdd pmos_lvt l=40n nfin=4   $ 10 uA unit
Mring5  ibias_ring pbias vdd vdd pmos_lvt l=40n nfin=4   $ 10 uA unit

* ----------------------------------------------------------------------------
* Pump branch
* ----------------------------------------------------------------------------
* ibias_cp is the pump's up current itself, steered inside the pump from a
* node that stays near vctrl. At mid-range its source sees vdd/2 across it,
* as the master does.

* Master, 14 uA
* Nine 1-fin units in three series levels of three average nine threshold
* draws. gm/ID is 6.4 /V at tt and 5.1 to 7.5 /V over the corners and
* temperature ends.
Mcpm_a1 ref_cp   pbias_cp cpm_1  vdd pmos_lvt l=20n nfin=1   $ drain level unit
Mcpm_a2 ref_cp   pbias_cp cpm_1  vdd pmos_lvt l=20n nfin=1   $ drain level unit
Mcpm_a3 ref_cp   pbias_cp cpm_1  vdd pmos_lvt l=20n nfin=1   $ drain level unit
Mcpm_b1 cpm_1    pbias_cp cpm_2  vdd pmos_lvt l=20n nfin=1   $ middle level unit
Mcpm_b2 cpm_1    pbias_cp cpm_2  vdd pmos_lvt l=20n nfin=1   $ middle level unit
Mcpm_b3 cpm_1    pbias_cp cpm_2  vdd pmos_lvt l=20n nfin=1   $ middle level unit
Mcpm_c1 cpm_2    pbias_cp vdd    vdd pmos_lvt l=20n nfin=1   $ source level unit
Mcpm_c2 cpm_2    pbias_cp vdd    vdd pmos_lvt l=20n nfin=1   $ source level unit
Mcpm_c3 cpm_2    pbias_cp vdd    vdd pmos_lvt l=20n nfin=1   $ source level unit
Rcp     ref_cp   vss      {25k*res_scale}                    $ 0.35 V / 14 uA

* Pump amplifier
* Two-level input stacks give four units a side. The loads use the master's
* 20 nm devices, which hold ref_cp within 5 mV of half at every corner and
* temperature end, where 40 nm loads left 20 mV at ff 125 C.
Mcpa_a1 cpa_d    ref_cp   cpa_a  vss nmos_lvt l=40n nfin=1   $ input unit
Mcpa_a2 cpa_d    ref_cp   cpa_a  vss nmos_lvt l=40n nfin=1   $ input unit
Mcpa_a3 cpa_a    ref_cp   vss    vss nmos_lvt l=40n nfin=1   $ input unit
Mcpa_a4 cpa_a    ref_cp   vss    vss nmos_lvt l=40n nfin=1   $ input unit
Mcpa_b1 pbias_cp half     cpa_b  vss nmos_lvt l=40n nfin=1   $ input unit, matches Mcpa_a
Mcpa_b2 pbias_cp half     cpa_b  vss nmos_lvt l=40n nfin=1   $ input unit
Mcpa_b3 cpa_b    half     vss    vss nmos_lvt l=40n nfin=1   $ input unit
Mcpa_b4 cpa_b    half     vss    vss nmos_lvt l=40n nfin=1   $ input unit
Mcpa_d1 cpa_d    cpa_d    cpa_d1 vdd pmos_lvt l=20n nfin=1   $ load unit
Mcpa_d2 cpa_d1   cpa_d    cpa_d2 vdd pmos_lvt l=20n nfin=1   $ load unit
Mcpa_d3 cpa_d2   cpa_d    vdd    vdd pmos_lvt l=20n nfin=1   $ load unit
Mcpa_m1 pbias_cp cpa_d    cpa_m1 vdd pmos_lvt l=20n nfin=1   $ load unit, matches Mcpa_d
Mcpa_m2 cpa_m1   cpa_d    cpa_m2 vdd pmos_lvt l=20n nfin=1   $ load unit
Mcpa_m3 cpa_m2   cpa_d    vdd    vdd pmos_lvt l=20n nfin=1   $ load unit
Ccp     pbias_cp vdd      {0.5p*cap_scale}                   $ dominant pole of the pump loop
Mpbcp_off pbias_cp en     vdd    vdd pmos_lvt l=20n nfin=2   $ turns the pump source off when en is low

* ibias_cp, 14 uA, the master's array
Mcps_a1 ibias_cp pbias_cp cps_1  vdd pmos_lvt l=20n nfin=1   $ drain level unit
Mcps_a2 ibias_cp pbias_cp cps_1  vdd pmos_lvt l=20n nfin=1   $ drain level unit
Mcps_a3 ibias_cp pbias_cp cps_1  vdd pmos_lvt l=20n nfin=1   $ drain level unit
Mcps_b1 cps_1    pbias_cp cps_2  vdd pmos_lvt l=20n nfin=1   $ middle level unit
Mcps_b2 cps_1    pbias_cp cps_2  vdd pmos_lvt l=20n nfin=1   $ middle level unit
Mcps_b3 cps_1    pbias_cp cps_2  vdd pmos_lvt l=20n nfin=1   $ middle level unit
Mcps_c1 cps_2    pbias_cp vdd    vdd pmos_lvt l=20n nfin=1   $ source level unit
Mcps_c2 cps_2    pbias_cp vdd    vdd pmos_lvt l=20n nfin=1   $ source level unit
Mcps_c3 cps_2    pbias_cp vdd    vdd pmos_lvt l=20n nfin=1   $ source level unit

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cw_en_n     en_n     vss {0.15f*wire_scale}
Cw_div_top  div_top  vss {0.15f*wire_scale}
Cw_div_bot  div_bot  vss {0.15f*wire_scale}
Cw_half_top half_top vss {0.15f*wire_scale}
Cw_half     half     vss {0.15f*wire_scale}
Cw_half_bot half_bot vss {0.15f*wire_scale}
Cw_ref      ref      vss {0.15f*wire_scale}
Cw_amp_d    amp_d    vss {0.15f*wire_scale}
Cw_pbias    pbias    vss {0.15f*wire_scale}
Cw_ref_cp   ref_cp   vss {0.15f*wire_scale}
Cw_cpm_1    cpm_1    vss {0.15f*wire_scale}
Cw_cpm_2    cpm_2    vss {0.15f*wire_scale}
Cw_cpa_a    cpa_a    vss {0.15f*wire_scale}
Cw_cpa_b    cpa_b    vss {0.15f*wire_scale}
Cw_cpa_d    cpa_d    vss {0.15f*wire_scale}
Cw_cpa_d1   cpa_d1   vss {0.15f*wire_scale}
Cw_cpa_d2   cpa_d2   vss {0.15f*wire_scale}
Cw_cpa_m1   cpa_m1   vss {0.15f*wire_scale}
Cw_cpa_m2   cpa_m2   vss {0.15f*wire_scale}
Cw_pbias_cp pbias_cp vss {0.15f*wire_scale}
Cw_cps_1    cps_1    vss {0.15f*wire_scale}
Cw_cps_2    cps_2    vss {0.15f*wire_scale}

.ends bias
