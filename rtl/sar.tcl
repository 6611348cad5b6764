# Synthesis of the trim search (rtl/sar.sv) to sky130_fd_sc_hd cells, for the transistor benches.
# `make sar` runs it from the project's root: yosys -c rtl/sar.tcl; LIB is the typical Liberty.
yosys -import
set lib $::env(LIB)
read_liberty -lib $lib
read_slang rtl/sar.sv --top sar
hierarchy -check -top sar
synth -top sar -flatten
dfflibmap -liberty $lib -dont_use *lpflow*
abc -liberty $lib -dont_use *lpflow*
opt_clean -purge
# constants come from tie cells, never from a rail in the netlist
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
stat -liberty $lib
check -assert
write_verilog -noattr -noexpr build/sar/sar_gl.v
write_json build/sar/sar_gl.json
