crest_channel wake-up and 100 fC pulse for the model fit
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

* 100 fc at 15 us, 14 us after the release
vq q 0 pwl(0 1 15u 1 15.005u 0)
rq q qs 50
cinj qs in 100f

* Power-down is released at 1 us, after the first clock edges, so that the
* sequencer takes its reset state from a clock edge while pd is still high.
vpd pdsrc 0 pwl(0 {vddd} 1u {vddd} 1.002u 0)
rpd pdsrc pd 1k
vrst rstsrc 0 {vddd}
rrst rstsrc rst_n 1k
vclk clksrc 0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
rclk clksrc clk 50
vt4 t4 0 {vddd}
vt0 t0 0 0
rt4 t4 trim4 1k
rt3 t0 trim3 1k
rt2 t0 trim2 1k
rt1 t0 trim1 1k
rt0 t0 trim0 1k

cload out 0 2p
cready ready 0 50f

.save v(out) v(q) v(pd) v(xdut.pre_a) v(xdut.frst_a) v(ready) v(xdut.csa_out) v(xdut.pz)

.control
set num_threads=1
set wr_singlescale
tran 2n 25u 0 10n
wrdata pulse.txt v(out) v(q) v(pd) v(xdut.pre_a) v(xdut.frst_a) v(ready) v(xdut.csa_out) v(xdut.pz)
.endc
.end
