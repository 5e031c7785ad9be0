# wendqs_logic constraints

set period 4.0
set period_w 8.0
set budget [expr {0.4 * $period}]
set budget_w [expr {0.4 * $period_w}]

# Clocks: clk250 (c4) and the word clock cw leave one divider chain in
# tx_clkgen, so paths between them are synchronous and timed (cw's lag behind
# c4 comes from the lane's Liberty view, in io.sdc). ck250 comes from the
# strobe, mesochronous with an unknown phase: every crossing between it and
# cw goes through a toggle handshake into sync2 or through reset_sync.
create_clock -name clk250 -period $period [get_ports clk250]
create_clock -name cw -period $period_w [get_ports cw]
create_clock -name ck250 -period $period [get_ports ck250]
set_clock_groups -asynchronous -group {clk250 cw} -group ck250

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# On-chip variation, one side at a time because OpenSTA takes one of
# -early and -late in each command
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Lane pins (d, q) and cw's lag from the macro's Liberty view
if {![info exists ::env(WENDQS_IO_SDC)]} {
    error "WENDQS_IO_SDC is not set: run the flow through wendqs.flow"
}
source $::env(WENDQS_IO_SDC)

# Word-side budgets
# Neighbours on the word side share the tree, so budgets count from the
# tree's mean arrival once it is built.
source /opt/signoff/sdc.tcl
# The word side and the register port run on cw, registered at the ports.
set word_in  [get_ports {tx_word[*] reg_addr[*] reg_wr reg_wdata[*]}]
set word_out [get_ports {tx_ready reg_rdata[*] done status[*]}]
set rx_out   [get_ports {rx_word[*] rx_valid}]

set at_cw [at_mean_arrival cw]
set_input_delay  {*}$at_cw -max $budget_w $word_in
set_input_delay  {*}$at_cw -min 0.0 $word_in
set_output_delay {*}$at_cw -max $budget_w $word_out
set_output_delay {*}$at_cw -min 0.0 $word_out

# rx_word and rx_valid leave the ck250 side
set at_ck250 [at_mean_arrival ck250]
set_output_delay {*}$at_ck250 -max $budget $rx_out
set_output_delay {*}$at_ck250 -min 0.0 $rx_out

# Lane settings
# Codes, enables and deser_rst are static levels into the analog blocks,
# which capture none of them. seq changes them only while the ck250 counters
# are held, and no count opens within 72 ns of a change at their registers
# (the logic bench checks it in every case), so that the lane has its 64 ns
# of settle where they take up to one cw cycle from cw's edge at the port to
# the pins, the tree included. They need no hold.
set settings [get_ports {en_b en_rx deser_rst dl[*] s0c[*] s1c[*]}]
set_max_delay $period_w -from [get_clocks cw] -to $settings
set_false_path -hold -to $settings

# Power-on reset
# rst_n only clears registers asynchronously, and reset_sync releases them in
# each clock, so it carries no timed path of its own.
set_false_path -from [get_ports rst_n]
