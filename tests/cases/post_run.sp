* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH=0
.include /models/corner.spice
.option seed=1 method=gear
.temp 27
.param vdd=1.8
.include cells.spice
xdut a b c tsense
.end
