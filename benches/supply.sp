crest_channel supply ripple at out, detector returned to vdda or to vssa
.include $ROOT/spice/crest_channel.spice
.include $ROOT/spice/shaper.spice
.include $ROOT/spice/wake_sequencer.spice

* 1 returns the detector to vdda, 0 to vssa
.param vdda_return=1

* 10 mV of ripple on vdda alone
vdda vdda 0 dc {vdd} ac 10m
vddd vddd 0 {vddd}
vext vext 0 {vdd}

xdut vdda 0 vddd 0 in out ibias pd clk rst_n trim4 trim3 trim2 trim1 trim0 ready crest_channel

iref vext ibias 10u
ileak in 0 1n

* detector, one of the two is left at 0 F
cdet_vdda in vdda {vdda_return*10p}
cdet_vssa in 0 {(1-vdda_return)*10p}

* active mode, as in the noise bench
rpd pd 0 1k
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

.control
set num_threads=1

ac dec 1 100k 1meg
let ripple_100k_vdda_mv = 1e3*vm(out)[0]
let ripple_1meg_vdda_mv = 1e3*vm(out)[1]
print ripple_100k_vdda_mv ripple_1meg_vdda_mv

alterparam vdda_return=0
reset
ac dec 1 100k 1meg
let ripple_100k_vssa_mv = 1e3*vm(out)[0]
let ripple_1meg_vssa_mv = 1e3*vm(out)[1]
print ripple_100k_vssa_mv ripple_1meg_vssa_mv
.endc
.end
