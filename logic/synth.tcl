yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output build/logic/tsense_ctrl

read_liberty -lib $liberty
read_slang rtl/tsense_ctrl.sv --top tsense_ctrl
hierarchy -check -top tsense_ctrl
synth -top tsense_ctrl -flatten

# the low-power cells need rails of their own, and the probes are not logic
dfflibmap -liberty $liberty -dont_use *lpflow* -dont_use *probe*
opt
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
opt_clean

hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert
tee -o $output.stat stat -liberty $liberty
write_json $output.json
write_verilog -noattr $output.v
