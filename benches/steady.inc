* supplies
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* clock pin through a driver's resistance
vclk clk_src 0 pulse(0 {vccd} 0 2n 2n 248n 500n)
rclk clk_src clk 1k
