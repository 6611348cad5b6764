# sar: constraints for the stock flow (flow/config.mk). Units ns and pF (sky130_fd_sc_hd's Liberty).
# Read at the flow's start and again after the clock tree (flow/post_cts.tcl, with ::clock_tree_built 1),
# so that the output budgets count from the built tree's mean arrival (signoff help timing).
source /opt/signoff/sdc.tcl

current_design sar

# 1 MHz search clock from outside, through the kit inverter xclkbuf (sky130_fd_sc_hd__inv_1 on VREG,
# spice/suwave_core.spice) into clk
set period 1000.0
create_clock -name clk -period $period [get_ports clk]
# the bench clock's jitter and the inverter's supply ripple: 1 ns on setup (0.1% of the period), 50 ps on hold
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on every cell and net delay, early and late: on-chip variation that the single-corner Liberty views
# don't hold (supply drop across VREG, local mismatch); the locked rows are judged with it in force
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers as the circuit around presents them: clk from xclkbuf (inv_1); rst_n is PGOOD from the POR's
# output inverter and cmp is DATA from the demodulator's thin-oxide buffer, both no stronger than an inv_1
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports {clk rst_n cmp}]

# Loads: each TAPk drives one switch gate in demod_core over about 130 um of wire (20 fF in
# suwave_core.spice) plus the gate: 30 fF; TRIM and READY leave suwave_core for the tag's logic: 20 fF
set_load 0.030 [get_ports {tap[*]}]
set_load 0.020 [get_ports {trim[*] ready}]

# Outputs: a trial's code goes out on TAP at one edge, and DATA must answer through demod_core (switch
# and string settling, the envelope inverter's <= 200 ns, the buffer) before the synchroniser samples it at
# the next: the logic gets 500 ns of the period, the analog path the rest. Nothing outside holds a tap
# or the code on an edge, so the hold budget is 0. Budgets count from the tree's mean arrival.
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max [expr {$period - 500.0}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# rst_n (PGOOD) and cmp (DATA) are asynchronous to clk: rst_n clears rsync at once and is released
# through that 2-flop synchroniser, and cmp enters the csync 2-flop synchroniser. Neither has an input
# delay against clk; each keeps a bound instead, 20 ns from the port to the first flop's pin whatever the
# clock's latency there (2% of the period, so the synchroniser's first stage keeps nearly a whole period
# to resolve), and no hold check, which an asynchronous edge can't be held to.
set_max_delay 20.0 -ignore_clock_latency -from [get_ports {rst_n cmp}]
set_false_path -hold -from [get_ports {rst_n cmp}]
