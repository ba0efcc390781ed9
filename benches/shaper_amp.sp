shaper_amp open loop
.include $ROOT/spice/extra.spice
xdut vdd 0 a b c shaper_amp
xe vdd e extra
vdd vdd 0 {vdd}
va a 0 0.5
.control
set num_threads=1
op
print v(c)
let x = v(c)
echo "a0_db = $&x"
.endc
.end
