crest_channel linearity, 0 to 200 fc
.include $ROOT/spice/crest_channel.spice
.include $ROOT/spice/shaper.spice
.include $ROOT/spice/wake_sequencer.spice

.param qvolts=0

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vext vext 0 {vdd}

xdut vdda 0 vddd 0 in out ibias pd clk rst_n trim4 trim3 trim2 trim1 trim0 ready crest_channel

iref vext ibias 10u
cdet in 0 10p
ileak in 0 1n

* qvolts of 1 v gives 100 fc
vq q 0 pwl(0 0 1u 0 1.005u {-qvolts})
rq q qs 50
cinj qs in 100f

* active operating point, switches open, clock stopped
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

.save v(out)

.control
set num_threads=1
set wr_singlescale
let step = 0
while step < 9
  let qv = step * 0.25
  alterparam qvolts = $&qv
  reset
  tran 2n 5u 0 10n
  set tag = "$&step"
  wrdata step{$tag}.txt v(out)
  let step = step + 1
end
.endc
.end
