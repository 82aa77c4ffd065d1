* the bridges would cut trtol to 1 and triple the time points; they pass only clock-edge events
.option xtrtol=7

* channel
xdut vdda vccd 0 clk pd run rst chop b clkg vs vref vcm outp outn tsense

* logic in icarus
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/tsense_ctrl.vvp"]
.model to_logic adc_bridge in_low={vccd/2} in_high={vccd/2}
.model from_logic dac_bridge out_low=0 out_high={vccd} t_rise=1n t_fall=1n
vosr3 osr3 0 0
vosr2 osr2 0 {vccd}
vosr1 osr1 0 {vccd}
vosr0 osr0 0 0
ain [clkg pd osr3 osr2 osr1 osr0 b] [d_clkg d_pd d_osr3 d_osr2 d_osr1 d_osr0 d_b] to_logic
alogic [d_clkg d_pd d_osr3 d_osr2 d_osr1 d_osr0 d_b] [d_run d_rst d_chop d_c13 d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done] ctrl
aout [d_run d_rst d_chop] [run_src rst_src chop_src] from_logic
rrun run_src run 2k
rrst rst_src rst 2k
rchop chop_src chop 2k
acount [d_done d_c13 d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] [done c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] from_logic

* clock pins of the logic, a stand-in for about 50 flip-flops
cclkg clkg 0 100f
