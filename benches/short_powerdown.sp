crest_channel short power-down pulses during the wake-up and in active mode
.include $ROOT/spice/crest_channel.spice
.include $ROOT/spice/shaper.spice
.include $ROOT/spice/wake_sequencer.spice

* pulse edges of pd, released at 1 us from a long power-down
.param pdon=2u pdoff=3u pdinit=1 clkamp={vddd} clkdelay=50n tq={pdoff+10u}

* signoff runs one deck for each part that the rows list, side by side. Each
* part holds two of the six cases and its own settled reference.
.param part=1
.csparam part={part}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vext vext 0 {vdd}

xdut vdda 0 vddd 0 in out ibias pd clk rst_n trim4 trim3 trim2 trim1 trim0 ready crest_channel

iref vext ibias 10u
cdet in 0 10p
ileak in 0 1n

* 100 fc 10 us after the last release
vq q 0 pwl(0 1 {tq} 1 {tq+5n} 0)
rq q qs 50
cinj qs in 100f

vpd pdsrc 0 pwl(0 {pdinit*vddd} 1u {pdinit*vddd} 1.002u 0 {pdon} 0 {pdon+2n} {pdinit*vddd} {pdoff} {pdinit*vddd} {pdoff+2n} 0)
rpd pdsrc pd 1k
vrst rstsrc 0 {vddd}
rrst rstsrc rst_n 1k
vclk clksrc 0 pulse(0 {clkamp} {clkdelay} 1n 1n 49n 100n 300)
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

.save v(out) v(q)

.control
set num_threads=1
set wr_singlescale

if part = 1
  * 2 us in active mode
  alterparam pdon=11u
  alterparam pdoff=13u
  reset
  tran 2n 26u 0 10n
  wrdata active_long.txt v(out) v(q)

  * shorter than a clock period, during the precharge
  alterparam pdon=2u
  alterparam pdoff=2.04u
  reset
  tran 2n 15u 0 10n
  wrdata precharge_glitch.txt v(out) v(q)
end

if part = 2
  * shorter than a clock period, in active mode
  alterparam pdon=11u
  alterparam pdoff=11.04u
  reset
  tran 2n 24u 0 10n
  wrdata active_glitch.txt v(out) v(q)

  * 1 us into the precharge
  alterparam pdon=2u
  alterparam pdoff=3u
  reset
  tran 2n 16u 0 10n
  wrdata precharge.txt v(out) v(q)
end

if part = 3
  * 1 us into the fast reset
  alterparam pdon=4u
  alterparam pdoff=5u
  reset
  tran 2n 18u 0 10n
  wrdata fast_reset.txt v(out) v(q)

  * between the fast reset and ready
  alterparam pdon=6u
  alterparam pdoff=6.5u
  reset
  tran 2n 19.5u 0 10n
  wrdata settle.txt v(out) v(q)
end

* reference: active operating point, switches open, clock stopped; its first
* edge is moved past the run, so that no clock breakpoint cuts the time step
alterparam pdinit=0
alterparam clkamp=0
alterparam clkdelay=1
alterparam pdon=30u
alterparam pdoff=30.1u
alterparam tq=11u
reset
tran 2n 14u 0 10n
wrdata settled.txt v(out) v(q)
.endc
.end
