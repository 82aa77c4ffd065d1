* supplies ramping together from zero in 10 us
vdda vdda 0 pwl(0 0 10u {vdd})
vccd vccd 0 pwl(0 0 10u {vccd})

* clock pin, started with its supply at 10 us, through a driver's resistance
vclk clk_src 0 pulse(0 {vccd} 10u 2n 2n 248n 500n)
rclk clk_src clk 1k
