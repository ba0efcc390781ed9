csa placeholder
vdd vdd 0 {vdd}
r1 vdd 0 1k
.control
echo "phase_margin_deg = 0"
.endc
.end
