# The trim search (rtl/sar.sv) synthesised to simple generic gates and flip-flops, for the event-driven
# (XSPICE digital) stand-in of the logic in carrier-rate benches. `make sar` runs it: yosys -c rtl/sar_evt.tcl
yosys -import
read_slang rtl/sar.sv --top sar
hierarchy -check -top sar
synth -top sar -flatten
# flip-flops with an asynchronous reset or set only (enables become logic), then gates that XSPICE has
dfflegalize -cell {$_DFF_PN0_} 01 -cell {$_DFF_PN1_} 01
abc -g AND,NAND,OR,NOR,XOR,XNOR,ANDNOT,ORNOT
opt_clean -purge
stat
check -assert
write_json build/sar/sar_evt.json
