crest_channel pole-zero trim run from the active operating point
.include $ROOT/spice/crest_channel.spice
.include $ROOT/spice/shaper.spice
.include $ROOT/spice/wake_sequencer.spice

* trim code, trim4 is the msb
.param code=16
.param bit4={floor(code/16)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vext vext 0 {vdd}

xdut vdda 0 vddd 0 in out ibias pd clk rst_n trim4 trim3 trim2 trim1 trim0 ready crest_channel

iref vext ibias 10u
cdet in 0 10p
ileak in 0 1n

* 100 fc at 4 us, the record runs just over 20 us past it
vq q 0 pwl(0 1 4u 1 4.005u 0)
rq q qs 50
cinj qs in 100f

* active from the start, switches open, clock stopped
vpd pdsrc 0 0
rpd pdsrc pd 1k
vrst rstsrc 0 {vddd}
rrst rstsrc rst_n 1k
vclk clksrc 0 0
rclk clksrc clk 50

vt4 t4 0 {vddd*bit4}
vt3 t3 0 {vddd*bit3}
vt2 t2 0 {vddd*bit2}
vt1 t1 0 {vddd*bit1}
vt0 t0 0 {vddd*bit0}
rt4 t4 trim4 1k
rt3 t3 trim3 1k
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k

cload out 0 2p
cready ready 0 50f

.save v(out) v(q) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xdut.pre_a) v(xdut.frst_a)

.control
set num_threads=1
set wr_singlescale
tran 2n 24.1u 0 10n
wrdata trim.txt v(out) v(q) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xdut.pre_a) v(xdut.frst_a)
.endc
.end
