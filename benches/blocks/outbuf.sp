* cells: outbuf DFFHQNx2_ASAP7_75t_L
* ----------------------------------------------------------------------------
* outbuf.sp    duty cycle, delay, power and input capacitance
* ----------------------------------------------------------------------------

.param cm=0.45 swing=0.4 period=213.33p edge=25p

* Supply and ring-side drive
Vdd      vdd      0 {vdd}
V_inp    src_p    0 pulse({cm-swing/2} {cm+swing/2} 20p {edge} {edge} {period/2-edge} {period})
V_inn    src_n    0 pulse({cm+swing/2} {cm-swing/2} 20p {edge} {edge} {period/2-edge} {period})
R_inp    src_p    wire_p 1k
R_inn    src_n    wire_n 1k
C_inp    wire_p   0 {1f*wire_scale}
C_inn    wire_n   0 {1f*wire_scale}
V_meter  wire_p   inp 0
V_metern wire_n   inn 0

* Buffer and serializer clock load
X_buffer vdd 0 inp inn out outbuf
C_out    out      0 {4f*wire_scale}
X_ser0   0 vdd out 0 ser0 DFFHQNx2_ASAP7_75t_L
X_ser1   0 vdd out 0 ser1 DFFHQNx2_ASAP7_75t_L
X_ser2   0 vdd out 0 ser2 DFFHQNx2_ASAP7_75t_L
X_ser3   0 vdd out 0 ser3 DFFHQNx2_ASAP7_75t_L

.control
* The kit flip-flops fail the operating point at -40 C in ss and ff, so every
* run starts from zero with uic and the first 400 ps are left out.

* Nominal drive at 4.6875 GHz
tran 2p 1.6n uic
let half = v(vdd)[0]/2
let low = 0.2*v(vdd)[0]
let high = 0.8*v(vdd)[0]
meas tran rise1 when v(out)=$&half rise=3
meas tran fall1 when v(out)=$&half fall=3
meas tran rise2 when v(out)=$&half rise=4
let duty_pct = 100*(fall1-rise1)/(rise2-rise1)
let differential = v(inp)-v(inn)
meas tran delay_ps trig differential val=0 rise=1 td=440p targ v(out) val=$&half rise=1 td=440p
meas tran rise_ps trig v(out) val=$&low rise=1 td=440p targ v(out) val=$&high rise=1 td=440p
meas tran fall_ps trig v(out) val=$&high fall=1 td=440p targ v(out) val=$&low fall=1 td=440p
meas tran supply avg i(vdd) from=rise1 to=rise2
meas tran charge integ i(v_meter) from=440p to=546.7p
let power_uw = -1e6*supply*v(vdd)[0]
let cin_ff = 1e15*charge/0.4
let delay_ps = 1e12*delay_ps
let rise_ps = 1e12*rise_ps
let fall_ps = 1e12*fall_ps
print duty_pct delay_ps rise_ps fall_ps power_uw cin_ff

* Common mode and swing
foreach level 35 45 55
  foreach size 30 45
    alterparam cm=0.$level
    alterparam swing=0.$size
    reset
    tran 2p 1.6n uic
    let half = v(vdd)[0]/2
    meas tran rise1 when v(out)=$&half rise=3
    meas tran fall1 when v(out)=$&half fall=3
    meas tran rise2 when v(out)=$&half rise=4
    meas tran charge integ i(v_meter) from=440p to=546.7p
    let duty = 100*(fall1-rise1)/(rise2-rise1)
    let cin = 1e15*charge/0.$size
    echo "duty_cm{$level}_sw$size = $&duty"
    echo "cin_cm{$level}_sw$size = $&cin"
  end
end

* Lowest and highest ratio
alterparam cm=0.45
alterparam swing=0.4
alterparam period=246.15p
reset
tran 2p 1.6n uic
let half = v(vdd)[0]/2
meas tran rise1 when v(out)=$&half rise=3
meas tran fall1 when v(out)=$&half fall=3
meas tran rise2 when v(out)=$&half rise=4
let duty_4g06 = 100*(fall1-rise1)/(rise2-rise1)
print duty_4g06

alterparam period=200p
reset
tran 2p 1.6n uic
let half = v(vdd)[0]/2
meas tran rise1 when v(out)=$&half rise=3
meas tran fall1 when v(out)=$&half fall=3
meas tran rise2 when v(out)=$&half rise=4
let duty_5g00 = 100*(fall1-rise1)/(rise2-rise1)
print duty_5g00

echo run_complete
.endc
