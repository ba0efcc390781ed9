crest_channel power-down current, clock stopped
.include $ROOT/spice/crest_channel.spice
.include $ROOT/spice/shaper.spice
.include $ROOT/spice/wake_sequencer.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vext vext 0 {vdd}

xdut vdda 0 vddd 0 in out ibias pd clk rst_n trim4 trim3 trim2 trim1 trim0 ready crest_channel

iref vext ibias 10u
cdet in 0 10p
ileak in 0 1n

vpd pdsrc 0 {vddd}
rpd pdsrc pd 1k
vrst rstsrc 0 {vddd}
rrst rstsrc rst_n 1k
rclk clk 0 50
vt4 t4 0 {vddd}
vt0 t0 0 0
rt4 t4 trim4 1k
rt3 t0 trim3 1k
rt2 t0 trim2 1k
rt1 t0 trim1 1k
rt0 t0 trim0 1k
cload out 0 2p
cready ready 0 50f

.save i(vdda) i(vddd) v(in) v(xdut.vref1)

.control
set num_threads=1
tran 10n 40u
meas tran i_vdda avg i(vdda) from=30u to=40u
meas tran i_vddd avg i(vddd) from=30u to=40u
meas tran in_min min v(in) from=30u to=40u
meas tran vref1_max max v(xdut.vref1) from=30u to=40u
let ivdda_ua = -i_vdda * 1e6
let ivddd_ua = -i_vddd * 1e6
echo "ivdda_ua = $&ivdda_ua"
echo "ivddd_ua = $&ivddd_ua"
* the input device's gate oxide sees vdda minus v(in), so report how far in sits below vssa
let in_below_vssa_mv = 0
if in_min < 0
  let in_below_vssa_mv = -in_min * 1e3
end
echo "in_below_vssa_mv = $&in_below_vssa_mv"
let vref1_mv = abs(vref1_max) * 1e3
echo "vref1_mv = $&vref1_mv"
.endc
.end
