loop
xdut vdda 0 pz out shaper
* as in csa_core, a comment
.end
