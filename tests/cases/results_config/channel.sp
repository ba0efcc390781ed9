channel
xdut vdda 0 in out crest_channel
.end
