csa input device alone at 800 uA, noise, gate current and gate capacitance over sizes
.param wdev=800u ldev=0.45u ngdev=80

vdda vdda 0 {vdd}
vg g 0 dc 0.7 ac 1
vd d 0 dc 0.41
xdev d g vdda vdda sg13_lv_pmos w={wdev} l={ldev} ng={ngdev}

* drain current as a voltage, so that .noise refers it to the gate
hsense sense 0 vd 1

.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The drain is held at 0.41 V, inside the fold levels of the corners. Gate
* fingers are 10 um wide. The first size is the landed device.
set lengths = ( 0.45 0.13 0.15 0.2 0.3 0.6 0.8 1.0 1.3 1.6 )
set widths = ( 800 100 150 200 250 300 350 390 450 500 550 600 700 900 1000 1100 1300 1600 2000 2500 3000 )
echo "index w_um l_um ng vsg_v id_ua ig_na cgg_pf en_1k en_10k en_100k en_1m en_10m ig_350_na ig_450_na ig_550_na ig_650_na" > sizes.txt
set index = 0
foreach length $lengths
  foreach width $widths
    let fingers = floor($width/10 + 0.5)
    if fingers < 1
      let fingers = 1
    end
    let w_m = $width*1e-6
    let l_m = $length*1e-6
    set fingers = "$&fingers"
    set w_m = "$&w_m"
    set l_m = "$&l_m"
    alterparam wdev = $w_m
    alterparam ldev = $l_m
    alterparam ngdev = $fingers
    reset

    dc vg 0 1.32 2m
    meas dc vgate find v(g) when i(vd)=800u
    set vgate = "$&vgate"
    alter vg dc = $vgate
    op
    let vsg = v(vdda) - v(g)
    let id_ua = 1e6*i(vd)
    let ig_na = 1e9*abs(i(vg))
    set vsg = "$&vsg"
    set id_ua = "$&id_ua"
    set ig_na = "$&ig_na"

    ac lin 1 100k 100k
    let cgg_pf = 1e12*abs(imag(i(vg)))/(2*pi*100k)
    set cgg_pf = "$&cgg_pf"

    noise v(sense) vg dec 10 100 100meg
    setplot noise1
    let density = inoise_spectrum
    let en_1k = density[10]
    let en_10k = density[20]
    let en_100k = density[30]
    let en_1m = density[40]
    let en_10m = density[50]
    let f_10m = frequency[50]
    set en_1k = "$&en_1k"
    set en_10k = "$&en_10k"
    set en_100k = "$&en_100k"
    set en_1m = "$&en_1m"
    set en_10m = "$&en_10m"
    set f_10m = "$&f_10m"
    wrdata device_$index inoise_spectrum

    * Gate current into in, signed, with the drain at the fold levels that the
    * corners span. It flows through Rf in the channel, against the leakage.
    alter vd dc = 0.35
    op
    let ig_350 = 1e9*i(vg)
    set ig_350 = "$&ig_350"
    alter vd dc = 0.45
    op
    let ig_450 = 1e9*i(vg)
    set ig_450 = "$&ig_450"
    alter vd dc = 0.55
    op
    let ig_550 = 1e9*i(vg)
    set ig_550 = "$&ig_550"
    alter vd dc = 0.65
    op
    let ig_650 = 1e9*i(vg)
    set ig_650 = "$&ig_650"

    echo "$index $width $length $fingers $vsg $id_ua $ig_na $cgg_pf $en_1k $en_10k $en_100k $en_1m $en_10m $ig_350 $ig_450 $ig_550 $ig_650" >> sizes.txt
    if $index = 0
      set landed_vsg = $vsg
      set landed_ig_na = $ig_na
      set landed_cgg_pf = $cgg_pf
      set landed_white = $en_10m
      set landed_en_10k = $en_10k
      set landed_en_100k = $en_100k
      set frequency_check = $f_10m
    end
    destroy all
    let next = $index + 1
    set index = "$&next"
  end
end

let landed_vsg_mv = 1e3*$landed_vsg
let landed_white_nv = 1e9*$landed_white
let landed_en_10k_nv = 1e9*$landed_en_10k
let landed_en_100k_nv = 1e9*$landed_en_100k
print landed_vsg_mv landed_white_nv landed_en_10k_nv landed_en_100k_nv
echo "landed_ig_na = $landed_ig_na"
echo "landed_cgg_pf = $landed_cgg_pf"
echo "white_frequency_hz = $frequency_check"
echo "sizes_done = $index"
.endc
.end
