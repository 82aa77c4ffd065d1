* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH=0
.temp 27
xdut a b c tsense
.end
