yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out_dir build/logic

read_liberty -lib $liberty
read_slang logic/testctl.sv
hierarchy -check -top testctl
synth -top testctl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*
opt_clean -purge

# constants and port-to-port wires become kit cells so that the netlist holds only instances
setundef -zero
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge

stat -liberty $liberty
check -assert
write_json $out_dir/testctl.json
write_verilog -noattr $out_dir/testctl_gates.v
