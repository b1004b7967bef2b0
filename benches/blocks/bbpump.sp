* cells: bbpump refbuf refdiv2 outbuf
* ----------------------------------------------------------------------------
* bbpump.sp    pump currents, decision timing, sides and leakage
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------------
* Reference edge k starts at 0.4 ns + k x 1.6 ns. refdiv2 leaves reset while
* ref is high after edge 0, so ref2 rises on the odd edges and falls on the
* even ones, whose pulses fire side b with steer_alt high. The decisions
* change 130 ps after each edge, about 100 ps after it reaches the block.
* Edges 2 to 17 run with steer_alt low, edges 18 to 33 with it high, and
* bb_en falls 0.4 ns after edge 35. steer_alt rises 0.4 ns after edge 17,
* where ref2 rises, as the logic clocked by ref2 would change it.

* The node shunts would add their current to the pump's and to its
* leakage, so this bench lifts them. A source drives ref_in in place of the
* kit's BUFx4, whose extracted network left the operating point in NaN at
* ff with the shunts lifted.
.options rshunt=1e15

Vdd     vdd       0 {vdd}
Vbb     vdd_bb    0 {vdd}

Vref    ref_src   0 pulse(0 {vdd} 0.4n 20p 20p 780p 1.6n)
Vrst    rst_src   0 pwl(0 0 1.0n 0 1.02n {vdd})
Vearly  early_src 0 pwl(
+ 0.00n {vdd} 10.13n {vdd} 10.15n 0 16.53n 0 16.55n {vdd} 18.13n {vdd}
+ 18.15n 0 19.73n 0 19.75n {vdd} 22.93n {vdd} 22.95n 0 26.13n 0
+ 26.15n {vdd} 27.73n {vdd} 27.75n 0 29.33n 0 29.35n {vdd} 32.53n {vdd}
+ 32.55n 0 35.73n 0 35.75n {vdd} 38.93n {vdd} 38.95n 0 42.13n 0
+ 42.15n {vdd} 43.73n {vdd} 43.75n 0 45.33n 0 45.35n {vdd} 46.93n {vdd}
+ 46.95n 0 48.53n 0 48.55n {vdd})
Vearly_n early_n_src 0 pwl(
+ 0.00n 0 10.13n 0 10.15n {vdd} 16.53n {vdd} 16.55n 0 18.13n 0
+ 18.15n {vdd} 19.73n {vdd} 19.75n 0 22.93n 0 22.95n {vdd} 26.13n {vdd}
+ 26.15n 0 27.73n 0 27.75n {vdd} 29.33n {vdd} 29.35n 0 32.53n 0
+ 32.55n {vdd} 35.73n {vdd} 35.75n 0 38.93n 0 38.95n {vdd} 42.13n {vdd}
+ 42.15n 0 43.73n 0 43.75n {vdd} 45.33n {vdd} 45.35n 0 46.93n 0
+ 46.95n {vdd} 48.53n {vdd} 48.55n 0)
Vsteer  steer_src 0 pwl(0 0 28.0n 0 28.02n {vdd})
Ven     en_src    0 pwl(0 {vdd} 56.8n {vdd} 56.82n 0)

* Held zero node, its level set for each run below
Vz      vzero     0 {vdd/2}
.csparam zero_mid = {vdd/2}
.csparam zero_top = {vdd-0.15}

* ----------------------------------------------------------------------------
* Drivers
* ----------------------------------------------------------------------------
* The sampler's latch drives early and early_n. The logic drives steer_alt
* and bb_en.

Rref_drv     ref_src     ref_in    200
Rrst_drv     rst_src     rst_n     2k
Rearly_drv   early_src   early     1k
Rearly_n_drv early_n_src early_n   1k
Rsteer_drv   steer_src   steer_alt 2k
Ren_drv      en_src      bb_en     2k

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------

Xrefbuf   vdd 0 ref_in ref ref_n                                  refbuf
Xrefcopy  vdd 0 ref ref_n ref_copy                                outbuf
Xrefdiv2  vdd 0 ref_copy rst_n ref2 ref2_n                        refdiv2
Xbb       vdd_bb 0 early early_n ref ref2 steer_alt bb_en vzero early_a early_b bbpump

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* ref2 carries the PFD and logic clock pins, and early_a and early_b each
* one logic flop's data pin, as the kit's Liberty pin capacitances. The kit
* flops' extracted networks would cost most of the run.

Cpfd_pin     ref2      0 0.49f
Clogic_pin   ref2      0 0.49f
Ca_pin       early_a   0 0.59f
Cb_pin       early_b   0 0.59f

Cref_in     ref_in    0 {4f*wire_scale}
Cref        ref       0 {2f*wire_scale}
Cref_n      ref_n     0 {1f*wire_scale}
Cref_copy   ref_copy  0 {1f*wire_scale}
Cref2       ref2      0 {3f*wire_scale}
Cref2_n     ref2_n    0 {1f*wire_scale}
Crst_n      rst_n     0 {1f*wire_scale}
Cearly      early     0 {1f*wire_scale}
Cearly_n    early_n   0 {1f*wire_scale}
Csteer_alt  steer_alt 0 {1f*wire_scale}
Cbb_en      bb_en     0 {1f*wire_scale}
Cvzero      vzero     0 {1f*wire_scale}
Cearly_a    early_a   0 {1f*wire_scale}
Cearly_b    early_b   0 {1f*wire_scale}

.save i(Vz) i(Vbb) v(ref) v(ref2) v(early) v(steer_alt) v(early_a) v(early_b) v(xbb.up_n) v(vdd_bb) v(vzero)

.control
* A largest step of 2 ps reads the currents as 1 ps does, within 0.01 %,
* for about 60 % of the CPU.
set failures_v = 0

* ----------------------------------------------------------------------------
* One run at each zero-node level
* ----------------------------------------------------------------------------
* The model bench cuts the loop's line to 'foreach level mid' and reads
* iup_na_mid and idn_na_mid, so the line and the names stay as they are.

foreach level 0p15 mid top
  strcmp not_mid $level mid
  strcmp not_top $level top
  set level_v = 0.15
  if $not_mid = 0
    set level_v = $&zero_mid
  end
  if $not_top = 0
    set level_v = $&zero_top
  end
  alter vz dc = $level_v
  tran 2p 65n 0 2p
  let half = mean(v(vdd_bb)) / 2
  let period = 1.6e-9
  let failures = 0

  * the held level
  let vzero_v = mean(v(vzero))
  let vzero_error = abs(vzero_v - $level_v)
  if vzero_error gt 1e-3
    echo "error: vzero at $&vzero_v V in the run at $level"
    let failures = failures + 1
  end

  * Edge times at the block, and the delay from ref to the pump's switch
  * Decisions 0 to 5 are early and 6 to 9 late, so the pump leaves its up
  * state one period after edge 6.
  let ref3 = -1
  let ref7 = -1
  let switch7 = -1
  meas tran ref3 when v(ref)=$&half rise=1 from=5.0n to=5.6n
  meas tran ref7 when v(ref)=$&half rise=1 from=11.4n to=12.0n
  meas tran switch7 when v(xbb.up_n)=$&half rise=1 from=$&ref7 to=12.8n
  if (ref3 lt 0) | (ref7 lt 0) | (switch7 lt 0)
    echo "error: edge or switch measure failed at $level"
    let failures = failures + 1
  end
  let delay = switch7 - ref7
  let delay_ps = delay * 1e12

  * Steady currents, late in the fifth window (up) and the ninth (down)
  let up_from = ref3 + 2*period + delay + 0.3e-9
  let up_to   = ref3 + 3*period + delay - 0.1e-9
  let dn_from = ref3 + 6*period + delay + 0.3e-9
  let dn_to   = ref3 + 7*period + delay - 0.1e-9
  let iup = 1
  let idn = 1
  meas tran iup avg i(Vz) from=$&up_from to=$&up_to
  meas tran idn avg i(Vz) from=$&dn_from to=$&dn_to
  if (iup eq 1) | (idn eq 1)
    echo "error: current measure failed at $level"
    let failures = failures + 1
  end
  let iup_na = iup * 1e9
  let idn_na = -idn * 1e9
  let mismatch_pct = 200 * (iup + idn) / (iup - idn)

  * Charge of whole periods: steady up (window 5), steady down (window 9),
  * and the first period after a change (windows 7 and 11)
  let qsteady = 0.5 * (iup - idn) * period
  let w5 = ref3 + 2*period + delay
  let w6 = w5 + period
  let w7 = w5 + 2*period
  let w8 = w5 + 3*period
  let w9 = w5 + 4*period
  let w10 = w5 + 5*period
  let w11 = w5 + 6*period
  let w12 = w5 + 7*period
  let q5 = 1
  let q7 = 1
  let q9 = 1
  let q11 = 1
  meas tran q5  integ i(Vz) from=$&w5  to=$&w6
  meas tran q7  integ i(Vz) from=$&w7  to=$&w8
  meas tran q9  integ i(Vz) from=$&w9  to=$&w10
  meas tran q11 integ i(Vz) from=$&w11 to=$&w12
  if (q5 eq 1) | (q7 eq 1) | (q9 eq 1) | (q11 eq 1)
    echo "error: charge measure failed at $level"
    let failures = failures + 1
  end
  let charge_up_fc = q5 * 1e15
  let charge_dn_fc = q9 * 1e15
  let charge_dn_first_fc = q7 * 1e15
  let charge_up_first_fc = q11 * 1e15
  let switch_up_fc = (q11 - q5) * 1e15
  let switch_dn_fc = (q7 - q9) * 1e15

  * Leakage over four periods with bb_en low, and supply over sixteen with
  * it high
  let leak_from = ref3 + 33*period + delay
  let leak_to   = ref3 + 37*period + delay
  let leak = 1
  let supply = 1
  let power_from = ref3
  let power_to = ref3 + 16*period
  meas tran leak avg i(Vz) from=$&leak_from to=$&leak_to
  meas tran supply avg i(Vbb) from=$&power_from to=$&power_to
  if (leak eq 1) | (supply eq 1)
    echo "error: leakage or supply measure failed at $level"
    let failures = failures + 1
  end
  let leak_na = leak * 1e9
  let power_uw = -supply * mean(v(vdd_bb)) * 1e6

  * --------------------------------------------------------------------------
  * Every decision
  * --------------------------------------------------------------------------
  * Decision j, taken at edge j, steers the pump from one period after edge
  * j, so its charge is centred one and a half periods after the edge. A
  * pulse fired side b when steer_alt was high at the falling edge before
  * it and ref2 was high before its edge, and its true decision is early
  * inverted. ref2's next edge after edge j+1 latches decision j into
  * early_a when ref2 falls there, or early_b when it rises, held until
  * the edge after.

  let sign_failures = 0
  let alt_b_failures = 0
  let same_b_failures = 0
  let side_failures = 0
  let off_failures = 0
  let sides_b = 0
  let j = 2
  while j le 37
    let rj = ref3 + (j - 3)*period
    let t_early = rj + 0.5e-9
    let t_steer = rj - 0.85e-9
    let t_before = rj - 0.1e-9
    let w_from = rj + period + delay
    let w_to = w_from + period
    let early_j = -1
    let steer_j = -1
    let ref2_j = -1
    let q = 1
    meas tran early_j find v(early)     at=$&t_early
    meas tran steer_j find v(steer_alt) at=$&t_steer
    meas tran ref2_j  find v(ref2)      at=$&t_before
    meas tran q integ i(Vz) from=$&w_from to=$&w_to
    if (early_j lt -0.5) | (steer_j lt -0.5) | (ref2_j lt -0.5) | (q eq 1)
      echo "error: decision measure failed at edge $&j"
      let failures = failures + 1
    end
    let side_b = (steer_j gt half) & (ref2_j gt half)
    let early_true = (early_j gt half)
    if side_b
      let early_true = 1 - early_true
      let sides_b = sides_b + 1
    end

    if j le 33
      * the pump
      let wrong = 0
      if early_true
        if q lt 0.5*qsteady
          let wrong = 1
        end
      else
        if q gt -0.5*qsteady
          let wrong = 1
        end
      end
      if wrong
        let sign_failures = sign_failures + 1
        echo "edge $&j: pump charge $&q C against decision $&early_true"
        if (ref2_j gt half) & (steer_j gt half)
          let alt_b_failures = alt_b_failures + 1
        end
        if (ref2_j gt half) & (steer_j lt half)
          let same_b_failures = same_b_failures + 1
        end
      end

      * the side outputs
      let rk = rj + period
      let ref2_before = -1
      let ref2_after = -1
      meas tran ref2_before find v(ref2) at=$&rj
      let t_after = rk + 0.6e-9
      meas tran ref2_after find v(ref2) at=$&t_after
      let t_hold1 = rk + 0.7e-9
      let t_hold2 = rk + 2.9e-9
      if ref2_after gt half
        set held = early_b
      else
        set held = early_a
      end
      let hold1 = -1
      let hold2 = -1
      meas tran hold1 find v($held) at=$&t_hold1
      meas tran hold2 find v($held) at=$&t_hold2
      if (ref2_before lt -0.5) | (ref2_after lt -0.5) | (hold1 lt -0.5) | (hold2 lt -0.5)
        echo "error: side output measure failed at edge $&j"
        let failures = failures + 1
      end
      if ((hold1 gt half) ne early_true) | ((hold2 gt half) ne early_true)
        let side_failures = side_failures + 1
        echo "edge $&j: $held holds $&hold1 V and $&hold2 V against decision $&early_true"
      end
    end
    if j ge 35
      * bb_en low, no charge
      if abs(q) gt 0.05*qsteady
        let off_failures = off_failures + 1
        echo "edge $&j: pump charge $&q C with bb_en low"
      end
    end
    let j = j + 1
  end
  let failures = failures + sign_failures + side_failures + off_failures

  echo "vzero_v_$level = $&vzero_v"
  echo "iup_na_$level = $&iup_na"
  echo "idn_na_$level = $&idn_na"
  echo "mismatch_pct_$level = $&mismatch_pct"
  echo "charge_up_fc_$level = $&charge_up_fc"
  echo "charge_dn_fc_$level = $&charge_dn_fc"
  echo "charge_up_first_fc_$level = $&charge_up_first_fc"
  echo "charge_dn_first_fc_$level = $&charge_dn_first_fc"
  echo "switch_up_fc_$level = $&switch_up_fc"
  echo "switch_dn_fc_$level = $&switch_dn_fc"
  echo "leak_na_$level = $&leak_na"
  echo "power_uw_$level = $&power_uw"
  echo "switch_delay_ps_$level = $&delay_ps"
  echo "sides_b_$level = $&sides_b"
  echo "sign_failures_$level = $&sign_failures"
  echo "alt_b_failures_$level = $&alt_b_failures"
  echo "same_b_failures_$level = $&same_b_failures"
  echo "side_output_failures_$level = $&side_failures"
  echo "off_failures_$level = $&off_failures"
  let total = $failures_v + failures
  set failures_v = $&total
end

* ----------------------------------------------------------------------------
* Verdict
* ----------------------------------------------------------------------------

echo "failures = $failures_v"
if $failures_v gt 0
  echo "error: $failures_v failed checks"
  quit 1
end
echo run_complete
.endc
