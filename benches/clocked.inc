* supplies, logic supply equal to vdda
vdda vdda 0 {vdd}
vccd vccd 0 {vdd}

* clock pin through a driver's resistance
vclk clk_src 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
rclk clk_src clk 1k

* channel
xdut vdda vccd 0 clk pd run rst chop b clkg vs vref vcm outp outn tsense

* control pins from the bench in place of the logic, each through a driver's resistance
vrun run_src 0 {vdd}
rrun run_src run 2k
vchop chop_src 0 0
rchop chop_src chop 2k
rrst rst_src rst 2k
cclkg clkg 0 100f
