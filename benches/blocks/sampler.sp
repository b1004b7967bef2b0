* cells: sampler
* ----------------------------------------------------------------------------
* sampler.sp    aperture and decision delay on the ring tap's slew
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* The tap's differential slew at its crossing, 31.6 mV/ps about a common mode
* of 0.262 V, is the injection deck's at tt with the switches held off (held
* kickback run of signoff sim signoff/gumlock.toml sampler --corner tt,
* schematic). Pulse k of the clock, every 400 ps, meets a ramp that rises
* for even k and falls for odd k. Each pair crosses 0.15 ps later than the
* last, from 19 ps before the clock's edge at the source. The source
* resistance and the pins' load delay the crossing at the pins by about 9
* to 12 ps, and the offsets are read there. The thresholds lay 15, 12 and
* 7 ps before the clock's edge at the source at ff, tt and ss.

.param period = 400p
.param first  = 1n
.param start  = -19p
.param step   = 0.15p
.param slew   = 31.6e9
.param swing  = 0.6
.param level  = 0.262

Vdd       vdd       0 {vdd}
Vsampler  vsampler  0 {vdd}

* clock through injgen's gate and drive sizes
Vclk      clk_src   0 pulse(0 {vdd} {first-30p} 15p 15p 40p {period})
Ngate_n   gate      clk_src 0   0   nmos_lvt l=20n nfin=3
Ngate_p   gate      clk_src vdd vdd pmos_lvt l=20n nfin=2
Ndrive_n  clk       gate    0   0   nmos_lvt l=20n nfin=3
Ndrive_p  clk       gate    vdd vdd pmos_lvt l=20n nfin=3
Cgate     gate      0 {0.15f*wire_scale}
Cclk      clk       0 {1f*wire_scale}

* differential ramp, held at the swing's ends between crossings
Bramp     ramp      0 v = (1 - 2*(floor((time+period/2-first)/period) - 2*floor((time+period/2-first)/period/2)))
+ * max(-swing/2, min(swing/2, slew*(time - first - floor((time+period/2-first)/period)*period - start
+ - floor(floor((time+period/2-first)/period)/2)*step)))
Bplus     plus_src  0 v = level + 0.5*v(ramp)
Bminus    minus_src 0 v = level - 0.5*v(ramp)
Rplus     plus_src  inp 300
Rminus    minus_src inn 300
Cinp      inp       0 {1f*wire_scale}
Cinn      inn       0 {1f*wire_scale}

* ----------------------------------------------------------------------------
* Sampler and its loads
* ----------------------------------------------------------------------------

Xs        vsampler 0 inp inn clk early early_n sampler
Cearly    early     0 {1f*wire_scale}
Cearly_n  early_n   0 {1f*wire_scale}

.control
tran 2p 98n 0 2p
let tap = v(inp) - v(inn)
let decision = v(early) - v(early_n)
let spread = abs(v(xs.decide_p) - v(xs.decide_n))

* ----------------------------------------------------------------------------
* Every pulse
* ----------------------------------------------------------------------------
* A rising ramp that crosses after the decided instant reads late (early
* low), a falling one early. The threshold of each direction lies between
* the last offset read before it and the first read after it.

let half = mean(v(vdd))/2
let failures = 0
let rise_before = -1
let rise_after = 1
let fall_before = -1
let fall_after = 1
let order_errors = 0
let rise_seen_after = 0
let fall_seen_after = 0
let delay_worst = 0

let k = 2
while k lt 242
  let from_time = 1n + k*400p - 60p
  let to_time = from_time + 120p
  let tclk = -1
  let tcross = -1
  meas tran tclk when v(clk)=$&half rise=1 from=$&from_time to=$&to_time
  meas tran tcross when tap=0 cross=1 from=$&from_time to=$&to_time
  let read_time = tclk + 200p
  let decided = -1
  meas tran decided find decision at=$&read_time
  let tdecide = -1
  meas tran tdecide when spread=$&half rise=1 from=$&tclk to=$&read_time
  if (tclk lt 0) | (tcross lt 0) | (abs(decided) lt half)
    let failures = failures + 1
  else
    let offset = tcross - tclk
    let early_read = decided gt 0
    let rising = (k - 2*floor(k/2)) eq 0
    if rising
      if early_read
        if rise_seen_after
          let order_errors = order_errors + 1
        end
        let rise_before = offset
      else
        if rise_seen_after eq 0
          let rise_after = offset
        end
        let rise_seen_after = 1
      end
    else
      if early_read
        if fall_seen_after eq 0
          let fall_after = offset
        end
        let fall_seen_after = 1
      else
        if fall_seen_after
          let order_errors = order_errors + 1
        end
        let fall_before = offset
      end
    end
    if tdecide lt 0
      let failures = failures + 1
    else
      if tdecide - tclk gt delay_worst
        let delay_worst = tdecide - tclk
      end
    end
  end
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Summary
* ----------------------------------------------------------------------------
* The offset-free aperture is the mean of the two directions' thresholds.
* The decision delay is the clock edge to the comparator's outputs lying half
* of vdd apart, the longest over the pulses, which is that of the smallest
* input next to the threshold.

let rise_threshold = (rise_before + rise_after)/2
let fall_threshold = (fall_before + fall_after)/2
let aperture_ps = (rise_threshold + fall_threshold)/2*1e12
let offset_ps = (fall_threshold - rise_threshold)/2*1e12
let bracket_ps = max(rise_after - rise_before, fall_after - fall_before)*1e12
let decision_delay_ps = delay_worst*1e12
let bracketed = (rise_seen_after ne 0) & (fall_seen_after ne 0) & (rise_before gt -1) & (fall_before gt -1)

echo "aperture_ps = $&aperture_ps"
echo "offset_ps = $&offset_ps"
echo "bracket_ps = $&bracket_ps"
echo "decision_delay_ps = $&decision_delay_ps"
echo "failures = $&failures"
echo "order_errors = $&order_errors"
echo "bracketed = $&bracketed"
echo run_complete
.endc
