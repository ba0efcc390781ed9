.subckt shaper_amp vdda vssa inp inn out
r1 inp out 1k
r2 inn vssa 1k
.ends
