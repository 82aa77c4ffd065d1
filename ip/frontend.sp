.subckt frontend vdda vss pd vgp v1 v2 vs vref iamp iota

xpair vdda vss vgp v1 v2 vs vref d1 n1 tail fe_pair
xcore vdda vss pd vgp v1 v2 vs vref iamp iota ikick fe_core
xamp vdda vss pd d1 n1 tail vgp iamp ikick fe_amp
xwires vss vgp v1 v2 vs vref d1 n1 tail iamp ikick frontend_wires

.ends frontend

* wires between the drawn blocks, estimated until the front end is assembled
.subckt frontend_wires vss vgp v1 v2 vs vref d1 n1 tail iamp ikick
cw1 v1 vss 5f
cw2 v2 vss 10f
cw3 vs vss 10f
cw4 vgp vss 5f
cw5 vref vss 5f
cw6 d1 vss 3f
cw7 n1 vss 3f
cw8 tail vss 5f
cw9 iamp vss 3f
cw10 ikick vss 2f
.ends frontend_wires
