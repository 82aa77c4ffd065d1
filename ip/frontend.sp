.subckt frontend vdda vss pd vgp v1 v2 vs vref iamp iota

xpair vdda vss vgp v1 v2 vs vref d1 n1 tail fe_pair
xcore vdda vss pd vgp v1 v2 vs vref iamp iota ikick fe_core
xamp vdda vss pd d1 n1 tail vgp iamp ikick fe_amp

.ends frontend
