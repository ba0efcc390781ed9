crest_channel charge transfer and noise spectra, 10 pf detector with 1 na leakage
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

* Cf unit alone, read at 100 kHz
xcf_ref cf_ref 0 cap_cmim w=25.8u l=25.8u
rcf_ref cf_ref 0 1g
icf_ref 0 cf_ref dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let in_v = v(in)
print in_v

tran 2n 5u 0 10n
meas tran baseline avg v(out) from=0.8u to=0.99u
meas tran peak max v(out) from=1u to=5u
let gain_mv_fc = (peak - baseline)*1e3/100
print gain_mv_fc

* The input-referred spectrum is referred to vq, whose 1 V drives 100 fC
* through cinj, so its ratio to the output spectrum is the charge transfer.
noise v(out) vq dec 20 100 100meg 1
setplot noise1
wrdata spectra.txt onoise_spectrum inoise_spectrum
setplot noise2
print all > contributions.txt

alter vq acmag=0
alter icf_ref acmag=1
ac lin 1 100k 100k
let cf_pf = 1e12*abs(imag(1/v(cf_ref)))/(2*pi*100k)
print cf_pf
.endc
.end
