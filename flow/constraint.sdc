# wendqs_logic constraints

set period 4.0
set period_w 8.0
set budget [expr {0.4 * $period}]
set budget_w [expr {0.4 * $period_w}]

# Clocks: clk250 (c4) and the word clock cw leave one divider chain in
# tx_clkgen, so paths between them are synchronous and timed (cw's lag behind
# c4 comes from the lane's Liberty view, in io.sdc). ck250 comes from the
# strobe, mesochronous with an unknown phase: every crossing between it and
# cw goes through a toggle handshake into sync2 or through reset_sync, and
# each is bounded below (Crossings).
create_clock -name clk250 -period $period [get_ports clk250]
create_clock -name cw -period $period_w [get_ports cw]
create_clock -name ck250 -period $period [get_ports ck250]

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
# are held, and every decision that a count uses is sampled at least 64 ns
# after a change at the lane where the settings take this whole cw cycle from
# cw's edge at the port to the pins, the tree included (the logic bench
# delays them by 8 ns and checks it in every case). They need no hold.
set settings [get_ports {en_b en_rx deser_rst dl[*] s0c[*] s1c[*]}]
set_max_delay $period_w -from [get_clocks cw] -to $settings
set_false_path -hold -to $settings

# Power-on reset
# rst_n only clears registers asynchronously, and reset_sync releases them in
# each clock, so it carries no timed path of its own.
set_false_path -from [get_ports rst_n]

# Crossings between cw and ck250
# Each crossing is bounded from the launching register's clock pin, with the
# trees left out (-ignore_clock_latency, OpenSTA's form of -datapath_only).
# Clock groups or a false path between the clocks would override these
# bounds, so there are none. Any other path between cw and ck250 is timed as
# if the clocks were synchronous, and the flow's crossing report
# (crossings.tcl) stops the run on it.

# Find registers, failing where a pattern matches nothing
proc registers_of {patterns} {
    set found {}
    foreach pattern $patterns {
        set cells [get_cells -quiet $pattern]
        if {[llength $cells] == 0} {
            error "constraint.sdc: no register matches $pattern"
        }
        lappend found {*}$cells
    }
    return $found
}

# Answer bus, ck250 to cw
# The counts and frame_run load at the ck250 edge that toggles ack, and seq
# takes them two cw edges after sync2 first samples the toggle, so they have
# two cw cycles. One is allowed.
set answer [registers_of {u_meter.err0[*]$* u_meter.err1[*]$* u_meter.ones0[*]$*
                          u_meter.ones1[*]$* u_meter.frame_run[*]$*}]
set_max_delay -ignore_clock_latency $period_w -from $answer -to [get_clocks cw]

# Point settings, cw to ck250
# window and slip change one cw cycle after hold rises, while the counters
# are held clear, and the count first uses them at least 20 ns later (hold
# falls a cycle after them at the shortest settle, and reset_sync and the
# fill take three ck250 cycles more). One cw cycle is allowed.
set point [registers_of {u_seq.window[*]$* u_seq.slip[*]$*}]
set_max_delay -ignore_clock_latency $period_w -from $point -to [get_clocks ck250]

# hold drives reset_sync's asynchronous clear. The codes change one cw cycle
# after hold rises, so the clear must reach every counter within that cycle.
# hold gets half of it, and reset_sync with the clear's net the other half,
# which the crossing report checks.
set hold_register [registers_of {u_seq.hold$*}]
set_max_delay -ignore_clock_latency [expr {$period_w / 2}] -from $hold_register -to [get_clocks ck250]

# Synchroniser inputs
# req, run, ack and the clock-presence toggle get one cw cycle into sync2,
# which the point's time-out allows for.
set sync_ck250 [registers_of {u_meter.u_req.meta$* u_meter.u_run.meta$*}]
set sync_cw [registers_of {u_ack.meta$* u_toggle.meta$*}]
set_max_delay -ignore_clock_latency $period_w -from [get_clocks cw] -to $sync_ck250
set_max_delay -ignore_clock_latency $period_w -from [get_clocks ck250] -to $sync_cw

# No hold check between clocks with no fixed phase
set_false_path -hold -from [get_clocks cw] -to [get_clocks ck250]
set_false_path -hold -from [get_clocks ck250] -to [get_clocks cw]
