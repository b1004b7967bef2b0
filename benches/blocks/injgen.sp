* cells: refbuf refdiv2 outbuf injgen sampler BUFx4_ASAP7_75t_L DFFHQNx1_ASAP7_75t_L INVx1_ASAP7_75t_L
* ----------------------------------------------------------------------------
* injgen.sp    pulse width, centre and steering with the reference path
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------------
* Cycle k has its reference edge at 0.41 ns + k x 1.6 ns. Cycles 2 to 9 run
* codes 0 to 7 in alternate mode, cycles 10 to 17 the same codes in same-side
* mode, and cycles 18 and 19 have inj_en low. The pw code changes 0.4 ns
* before a rising edge. steer_alt and inj_en change 0.4 ns after one, as the
* logic clocked by ref2 changes them, so they are latched on the next falling
* edge and take effect on the next pulse.

* Newton tolerances
* The kit cells' parasitic networks stall Newton at the default abstol, so
* abstol and vntol are relaxed. Currents here are microamps.
.option abstol=1e-10 vntol=1e-5

Vdd     vdd       0 {vdd}
Vinj    vdd_inj   0 {vdd}
Vbench  vdd_bench 0 {vdd}
Vring   ring_mid  0 {vdd/2}

Vref    ref_src   0 pulse(0 {vdd} 0.4n 20p 20p 780p 1.6n)
Vrst    rst_src   0 pwl(0 0 1.0n 0 1.02n {vdd})
Vpw0    pw0_src   0 pwl(0 0 4.81n 0 4.83n {vdd} 6.41n {vdd} 6.43n 0 8.01n 0 8.03n {vdd} 9.61n {vdd} 9.63n 0 11.21n 0 11.23n {vdd} 12.81n {vdd} 12.83n 0 14.41n 0 14.43n {vdd} 16.01n {vdd} 16.03n 0 17.61n 0 17.63n {vdd} 19.21n {vdd} 19.23n 0 20.81n 0 20.83n {vdd} 22.41n {vdd} 22.43n 0 24.01n 0 24.03n {vdd} 25.61n {vdd} 25.63n 0 27.21n 0 27.23n {vdd})
Vpw1    pw1_src   0 pwl(0 0 6.41n 0 6.43n {vdd} 9.61n {vdd} 9.63n 0 12.81n 0 12.83n {vdd} 16.01n {vdd} 16.03n 0 19.21n 0 19.23n {vdd} 22.41n {vdd} 22.43n 0 25.61n 0 25.63n {vdd})
Vpw2    pw2_src   0 pwl(0 0 9.61n 0 9.63n {vdd} 16.01n {vdd} 16.03n 0 22.41n 0 22.43n {vdd})
Vsteer  steer_src 0 pwl(0 {vdd} 15.21n {vdd} 15.23n 0 28.01n 0 28.03n {vdd})
Ven     en_src    0 pwl(0 {vdd} 28.01n {vdd} 28.03n 0)

* ----------------------------------------------------------------------------
* Drivers
* ----------------------------------------------------------------------------

Xref_drv    0 vdd_bench ref_src   ref_in    BUFx4_ASAP7_75t_L
Rrst_drv    rst_src   rst_n     2k
Rpw0_drv    pw0_src   pw0       2k
Rpw1_drv    pw1_src   pw1       2k
Rpw2_drv    pw2_src   pw2       2k
Rsteer_drv  steer_src steer_alt 2k
Ren_drv     en_src    inj_en    2k

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------

Xrefbuf   vdd 0 ref_in ref ref_n                                  refbuf
Xrefcopy  vdd 0 ref ref_n ref_copy                                outbuf
Xrefdiv2  vdd 0 ref_copy rst_n ref2 ref2_n                        refdiv2
Cref_n    ref_n    0 {1f*wire_scale}
Cref_copy ref_copy 0 {1f*wire_scale}
Xinjgen   vdd_inj 0 ref ref2 steer_alt inj_en pw2 pw1 pw0 inj_a inj_b inj_clk injgen

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* ref2 goes to the PFD, injgen and the logic, so it carries two flop clock
* pins and three wires. ref2_n carries an inverter and one wire as a stand-in.
* Each output drives the first ring cell's four 1-fin injection switches,
* with their drains on a source at the ring's mid level, and inj_clk the
* sampler's clock pin, its inputs on the same source.

Xpfd_load    0 vdd_bench ref2   vdd_bench pfd_qn    DFFHQNx1_ASAP7_75t_L
Xlogic_load  0 vdd_bench ref2   vdd_bench logic_qn  DFFHQNx1_ASAP7_75t_L
Xcomp_load   0 vdd_bench ref2_n comp_out           INVx1_ASAP7_75t_L

Nswitch_a1  ring_mid inj_a 0 0 nmos_lvt l=20n nfin=1
Nswitch_a2  ring_mid inj_a 0 0 nmos_lvt l=20n nfin=1
Nswitch_a3  ring_mid inj_a 0 0 nmos_lvt l=20n nfin=1
Nswitch_a4  ring_mid inj_a 0 0 nmos_lvt l=20n nfin=1
Nswitch_b1  ring_mid inj_b 0 0 nmos_lvt l=20n nfin=1
Nswitch_b2  ring_mid inj_b 0 0 nmos_lvt l=20n nfin=1
Nswitch_b3  ring_mid inj_b 0 0 nmos_lvt l=20n nfin=1
Nswitch_b4  ring_mid inj_b 0 0 nmos_lvt l=20n nfin=1
Xsampler    vdd_bench 0 ring_mid ring_mid inj_clk early early_n sampler

Cref_in     ref_in    0 {4f*wire_scale}
Cref        ref       0 {2f*wire_scale}
Cref2       ref2      0 {3f*wire_scale}
Cref2_n     ref2_n    0 {1f*wire_scale}
Cinj_a      inj_a     0 {1f*wire_scale}
Cinj_b      inj_b     0 {1f*wire_scale}
Cinj_clk    inj_clk   0 {1f*wire_scale}
Cearly      early     0 {1f*wire_scale}
Cearly_n    early_n   0 {1f*wire_scale}
Crst_n      rst_n     0 {1f*wire_scale}
Cpw0        pw0       0 {1f*wire_scale}
Cpw1        pw1       0 {1f*wire_scale}
Cpw2        pw2       0 {1f*wire_scale}
Csteer_alt  steer_alt 0 {1f*wire_scale}
Cinj_en     inj_en    0 {1f*wire_scale}

.control
tran 2p 32.25n

* ----------------------------------------------------------------------------
* Every cycle
* ----------------------------------------------------------------------------
* Window one holds the pulse, window two the falling reference edge. The
* unselected output and window two must stay below a tenth of vdd.

let half     = mean(v(vdd))/2
let quiet_limit    = mean(v(vdd))/10
let period   = 1.6e-9
let failures = 0
let weak_pulses = 0
let pulses_a = 0
let pulses_b = 0
let rail_min = 10

let width_lo  = 1000
let width_hi  = 0
let centre_lo = 1000
let centre_hi = 0

let k = 2
while k lt 20
  let start_time  = 0.21e-9 + k*period
  let middle_time = start_time + 0.8e-9
  let end_time    = start_time + period

  meas tran peak_a  max v(inj_a)     from=$&start_time  to=$&middle_time
  meas tran peak_b  max v(inj_b)     from=$&start_time  to=$&middle_time
  meas tran quiet_a max v(inj_a)     from=$&middle_time to=$&end_time
  meas tran quiet_b max v(inj_b)     from=$&middle_time to=$&end_time
  meas tran ref2_before find v(ref2)      at=$&start_time
  meas tran alt_now     find v(steer_alt) at=$&start_time

  let code = k - 2
  if k gt 9
    let code = k - 10
  end
  if k gt 17
    let code = 7
  end

  let expect_b = (alt_now gt half) & (ref2_before gt half)
  let enabled  = k lt 18
  if peak_a gt half
    let pulses_a = pulses_a + 1
  end
  if peak_b gt half
    let pulses_b = pulses_b + 1
  end
  if (quiet_a gt quiet_limit) | (quiet_b gt quiet_limit)
    let failures = failures + 1
    echo "cycle $&k: glitch near the falling edge"
  end

  if enabled = 0
    if (peak_a gt quiet_limit) | (peak_b gt quiet_limit)
      let failures = failures + 1
      echo "cycle $&k: pulse with inj_en low"
    end
  else
    if expect_b
      set fired = inj_b
      set other = inj_a
      let peak_fired = peak_b
      let peak_other = peak_a
    else
      set fired = inj_a
      set other = inj_b
      let peak_fired = peak_a
      let peak_other = peak_b
    end
    if peak_other gt quiet_limit
      let failures = failures + 1
      echo "cycle $&k: pulse on the wrong side"
    end
    if peak_fired lt half
      let weak_pulses = weak_pulses + 1
      echo "cycle $&k: pulse below half of vdd"
    end
    if (peak_fired gt half) & (peak_other lt quiet_limit)
      meas tran edge_in   when v(ref_in)=$&half rise=1 from=$&start_time to=$&middle_time
      meas tran edge_up   when v($fired)=$&half rise=1 from=$&start_time to=$&middle_time
      meas tran edge_down when v($fired)=$&half fall=1 from=$&start_time to=$&middle_time
      let width  = (edge_down - edge_up)*1e12
      let centre = ((edge_up + edge_down)/2 - edge_in)*1e12
      let rail   = peak_fired/mean(v(vdd))
      let ref2_high = ref2_before gt half
      echo "pulse_$&k = $&code $fired width $&width ps centre $&centre ps top $&rail vdd ref2 before edge $&ref2_high"
      if k gt 9
        echo "width_ps_code$&code = $&width"
        echo "centre_ps_code$&code = $&centre"
        if width lt width_lo
          let width_lo = width
        end
        if width gt width_hi
          let width_hi = width
        end
      end
      if centre lt centre_lo
        let centre_lo = centre
      end
      if centre gt centre_hi
        let centre_hi = centre
      end
      if rail lt rail_min
        let rail_min = rail
      end
    end
  end
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Summary
* ----------------------------------------------------------------------------

meas tran supply_current avg i(Vdd) from=3.61n to=16.41n
meas tran injgen_current avg i(Vinj) from=3.61n to=16.41n
let injgen_power_uw = -injgen_current*mean(v(vdd))*1e6
let power_uw = -(supply_current + injgen_current)*mean(v(vdd))*1e6
let centre_spread = centre_hi - centre_lo

echo "pulses_inj_a = $&pulses_a"
echo "pulses_inj_b = $&pulses_b"
echo "width_min_ps = $&width_lo"
echo "width_max_ps = $&width_hi"
echo "centre_spread_ps = $&centre_spread"
echo "peak_min_vdd = $&rail_min"
echo "power_uw = $&power_uw"
echo "injgen_power_uw = $&injgen_power_uw"
echo "side_failures = $&failures"
echo "weak_pulses = $&weak_pulses"
echo run_complete
.endc
