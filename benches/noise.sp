crest_channel noise, 10 pf detector with 1 na leakage
.include $ROOT/spice/crest_channel.spice
.include $ROOT/spice/shaper.spice
.include $ROOT/spice/wake_sequencer.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vext vext 0 {vdd}

xdut vdda 0 vddd 0 in out ibias pd clk rst_n trim4 trim3 trim2 trim1 trim0 ready crest_channel

iref vext ibias 10u
cdet in 0 10p

* Leakage as a reverse-biased junction, so that it carries its shot noise 2qI.
* The junction is held at 27 C, so it draws exactly 1 nA at every corner.
vleak anode 0 -1
dleak anode in dshot temp=27
.model dshot d(is=1n n=1 rs=0 cjo=0)

* 100 fc at 1 us for the gain, ac source for .noise
vq q 0 pwl(0 0 1u 0 1.005u -1) ac 1
rq q qs 50
cinj qs in 100f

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
tran 2n 5u 0 10n
wrdata pulse.txt v(out)
noise v(out) vq dec 20 100 100meg 1
setplot noise1
wrdata spectrum.txt onoise_spectrum
setplot noise2
print all > contributions.txt
.endc
.end
