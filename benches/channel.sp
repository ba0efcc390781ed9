crest_channel wake-up, gain and pulse shape
.include $ROOT/spice/crest_channel.spice
.include $ROOT/spice/shaper.spice
.include $ROOT/spice/wake_sequencer.spice

.param pdinit=1 clkamp={vddd} clkdelay=50n cdet=10p

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vext vext 0 {vdd}

xdut vdda 0 vddd 0 in out ibias pd clk rst_n trim4 trim3 trim2 trim1 trim0 ready crest_channel

* bench current from outside the ip
iref vext ibias 10u

* detector, leakage drawn out of in
cdet in 0 {cdet}
ileak in 0 1n

* 100 fc charges 10 us and 110 us after the release
vq q 0 pwl(0 1 11u 1 11.005u 0 111u 0 111.005u -1)
rq q qs 50
cinj qs in 100f

* Power-down is released at 1 us, after the first clock edges. Verilator starts
* its flops at 0 and sees no reset edge at the operating point, so the sequencer
* takes its reset state only from a clock edge while pd is still high.
vpd pdsrc 0 pwl(0 {pdinit*vddd} 1u {pdinit*vddd} 1.002u 0)
rpd pdsrc pd 1k
vrst rstsrc 0 {vddd}
rrst rstsrc rst_n 1k
vclk clksrc 0 pulse(0 {clkamp} {clkdelay} 1n 1n 49n 100n 80)
rclk clksrc clk 50
vt4 t4 0 {vddd}
vt0 t0 0 0
rt4 t4 trim4 1k
rt3 t0 trim3 1k
rt2 t0 trim2 1k
rt1 t0 trim1 1k
rt0 t0 trim0 1k

* next stage and pin loads
cload out 0 2p
cready ready 0 50f

.save v(vdda) v(vddd) v(out) v(ready) v(pd) v(xdut.csa_out) v(xdut.pre_a) v(xdut.frst_a) i(vdda) i(vddd) v(ibias)

.control
set num_threads=1
set wr_singlescale

* wake from power-down
tran 2n 131u 0 10n
wrdata wake.txt v(out) v(pd) v(xdut.pre_a) v(xdut.frst_a) v(ready)
meas tran ready_at_100 find v(ready) at=101u
meas tran p_vdda avg i(vdda) from=101u to=110u
meas tran p_vddd avg i(vddd) from=101u to=110u
meas tran v_ibias avg v(ibias) from=101u to=110u
meas tran v_vdda avg v(vdda) from=101u to=110u
meas tran v_vddd avg v(vddd) from=101u to=110u
let power = -(p_vdda * v_vdda + p_vddd * v_vddd) + v_ibias * 10u
let power_mw = power * 1e3
echo "power_mw = $&power_mw"
let ready_high = ready_at_100 / v_vddd
echo "ready_high = $&ready_high"

* reference: active operating point, switches open, clock stopped; its first
* edge is moved past the run, so that no clock breakpoint cuts the time step
alterparam pdinit=0
alterparam clkamp=0
alterparam clkdelay=1
reset
tran 2n 31u 0 10n
wrdata active.txt v(out) v(xdut.pre_a) v(xdut.frst_a)
.endc
.end
