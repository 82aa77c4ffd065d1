.subckt tsense vdda vccd vss clk pd run rst chop b clkg vs vref vcm outp outn

* front end
xfe vdda vss pd vgp v1 v2 vs vref iamp iota frontend

* clocks and switch drivers
xclk vdda vccd vss clk pd run rst b clkg p1 p1b p1d p1db p2 p2b p2d p2db fb1 fb1b fb2 fb2b rsti rstib stb clkgen

* integrator
xsample vdda vss vs vref vcm sump sumn outp outn p1 p1b p1d p1db p2 p2b p2d p2db fb1 fb1b fb2 fb2b rsti rstib sampler
xota vdda vss pd iota sump sumn outp outn vcm chop p1 p1b p2 p2b int_ota

* quantiser
xcmp vdda vss outn outp stb b bb comparator

.ends
