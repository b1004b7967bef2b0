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
Mhalf_off half     en_n vss vss nmos_lvt l=20n nfin=1   $ turns the amplifier off when en is low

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
Mpb_off pbias en   vdd  vdd  pmos_lvt l=20n nfin=2   $ turns every mirror off when en is low

* ibias_cp, 20 uA
Mcp1    ibias_cp pbias vdd vdd pmos_lvt l=40n nfin=4   $ 10 uA unit
Mcp2    ibias_cp pbias vdd vdd pmos_lvt l=40n nfin=4   $ 10 uA unit

* ibias_ring, 50 uA
Mring1  ibias_ring pbias vdd vdd pmos_lvt l=40n nfin=4   $ 10 uA unit
Mring2  ibias_ring pbias vdd vdd pmos_lvt l=40n nfin=4   $ 10 uA unit
Mring3  ibias_ring pbias vdd vdd pmos_lvt l=40n nfin=4   $ 10 uA unit
Mring4  ibias_ring pbias vdd vdd pmos_lvt l=40n nfin=4   $ 10 uA unit
Mring5  ibias_ring pbias vdd vdd pmos_lvt l=40n nfin=4   $ 10 uA unit

* Wire loads
Cw_en_n    en_n    vss {0.15f*wire_scale}
Cw_div_top div_top vss {0.15f*wire_scale}
Cw_div_bot div_bot vss {0.15f*wire_scale}
Cw_half_top half_top vss {0.15f*wire_scale}
Cw_half     half     vss {0.15f*wire_scale}
Cw_half_bot half_bot vss {0.15f*wire_scale}
Cw_ref     ref     vss {0.15f*wire_scale}
Cw_amp_d   amp_d   vss {0.15f*wire_scale}
Cw_pbias   pbias   vss {0.15f*wire_scale}

.ends bias
