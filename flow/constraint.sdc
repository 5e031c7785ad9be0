# wendqs_logic constraints

set period 4.0
set budget [expr {0.4 * $period}]

# Clocks
create_clock -name clk250 -period $period [get_ports clk250]
create_clock -name ck250 -period $period [get_ports ck250]

# The two clocks are mesochronous with an unknown phase. Every crossing goes
# through a toggle handshake into sync2 or through reset_sync.
set_clock_groups -asynchronous -group clk250 -group ck250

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

# Lane pins (d, q) from the macro's Liberty view
if {![info exists ::env(WENDQS_IO_SDC)]} {
    error "WENDQS_IO_SDC is not set: run the flow through wendqs.flow"
}
source $::env(WENDQS_IO_SDC)

# Word-side budgets
# Neighbours on the word side share the tree, so budgets count from the
# tree's mean arrival once it is built.
source /opt/signoff/sdc.tcl
set word_in  [get_ports {tx_word[*] reg_addr[*] reg_wr reg_wdata[*]}]
set word_out [get_ports {tx_ready reg_rdata[*] done status[*]}]
set rx_out   [get_ports {rx_word[*] rx_valid}]

set at_clk250 [at_mean_arrival clk250]
set_input_delay  {*}$at_clk250 -max $budget $word_in
set_input_delay  {*}$at_clk250 -min 0.0 $word_in
set_output_delay {*}$at_clk250 -max $budget $word_out
set_output_delay {*}$at_clk250 -min 0.0 $word_out

# rx_word and rx_valid leave the ck250 side
set at_ck250 [at_mean_arrival ck250]
set_output_delay {*}$at_ck250 -max $budget $rx_out
set_output_delay {*}$at_ck250 -min 0.0 $rx_out

# Lane settings
# The lane takes codes, enables and deser_rst at c4, which is the clk250 port
# with no tree, and lets them settle over the sequencer's waits, so they get
# the word budget against the port clock.
set settings [get_ports {en_b en_rx deser_rst dl[*] s0c[*] s1c[*]}]
set_output_delay -clock clk250 -max $budget $settings
set_output_delay -clock clk250 -min 0.0 $settings

# Power-on reset
# rst_n only clears registers asynchronously, and reset_sync releases them in
# each clock, so it carries no timed path of its own.
set_false_path -from [get_ports rst_n]
