loop
xdut vdda 0 pz out shaper
* not the csa_core_spare
.end
