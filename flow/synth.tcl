yosys -import

set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v40.lib

read_liberty -lib $lib
read_slang rtl/wake_ctrl.sv
hierarchy -check -top wake_ctrl
synth -top wake_ctrl -flatten
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean

# Outputs that share one net get a buffer each, so every port has its own driver.
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean
check -assert
stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec build/logic/wake_ctrl.v
