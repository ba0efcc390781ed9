crest_channel small-signal fit, transfer of each block and the noise at three detector capacitances
.include $ROOT/spice/crest_channel.spice
.include $ROOT/spice/shaper.spice
.include $ROOT/spice/wake_sequencer.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vext vext 0 {vdd}

xdut vdda 0 vddd 0 in out ibias pd clk rst_n trim4 trim3 trim2 trim1 trim0 ready crest_channel

iref vext ibias 10u
cdet in 0 10p

* leakage with its shot noise, 1 nA at every corner as in the noise bench
vleak anode 0 -1
dleak anode in dshot temp=27
.model dshot d(is=1n n=1 rs=0 cjo=0)

* charge path, ac source for .ac and .noise
vq q 0 dc 0 ac 1
rq q qs 50
cinj qs in 100f

* active, switches open, clock stopped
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

.options sparse

* ss_cold finds no operating point on its own
.nodeset v(in)=0.56

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print v(out) v(xdut.csa_out) v(xdut.pz) > operating.txt
ac dec 20 100 100meg
wrdata ac.txt v(xdut.csa_out) v(xdut.pz) v(xdut.xshaper.v1) v(xdut.xshaper.o2) v(out)

* noise at 2, 10 and 20 pF
alter cdet capacitance=2p
noise v(out) vq dec 20 100 100meg
setplot noise1
wrdata noise_2p.txt onoise_spectrum inoise_spectrum
alter cdet capacitance=10p
noise v(out) vq dec 20 100 100meg
setplot noise3
wrdata noise_10p.txt onoise_spectrum inoise_spectrum
alter cdet capacitance=20p
noise v(out) vq dec 20 100 100meg
setplot noise5
wrdata noise_20p.txt onoise_spectrum inoise_spectrum
.endc
.end
