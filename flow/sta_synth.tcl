# Setup check after synthesis at the slow corner

set target_ns 0.8
if {[info exists ::env(SLACK_TARGET_NS)]} {
    set target_ns $::env(SLACK_TARGET_NS)
}

# Inputs must all be present
foreach name {PDK_ROOT WENDQS_SDC WENDQS_IO_SDC STA_NETLIST} {
    if {![info exists ::env($name)]} {
        puts "sta-synth: FAIL: $name is not set"
        exit 1
    }
}
set slow_lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
foreach path [list $slow_lib $::env(STA_NETLIST) $::env(WENDQS_SDC) $::env(WENDQS_IO_SDC)] {
    if {![file isfile $path]} {
        puts "sta-synth: FAIL: no file $path"
        exit 1
    }
}

# Load the netlist
read_liberty $slow_lib
read_verilog $::env(STA_NETLIST)
link_design wendqs_logic

# Constrain as the flow does, with ideal clocks
source $::env(WENDQS_SDC)

# Estimate wires from the library's smallest model, because there is no placement yet
set_wire_load_mode top
set_wire_load_model -name Small

source [file join [file dirname [info script]] names.tcl]

# Worst path of a set, as {slack cells start end}.  A path lists its pins
# from the end back to the clock port.
proc worst_of {ends} {
    if {[llength $ends] == 0} {
        return {}
    }
    set worst [lindex $ends 0]
    foreach end $ends {
        if {[$end slack] < [$worst slack]} {
            set worst $end
        }
    }
    set pins [[$worst path] pins]
    set cells 0
    set start [lindex $pins end]
    foreach pin $pins {
        if {[$pin is_driver] && ![$pin is_top_level_port]} {
            incr cells
            set start $pin
        }
    }
    if {$cells == 0 || [get_full_name [lindex $pins end]] ni {clk250 cw ck250}} {
        set start [lindex $pins end]
    }
    return [list [expr {[$worst slack] * 1e9}] [expr {max($cells - 1, 0)}] \
                [get_full_name $start] [get_full_name [lindex $pins 0]]]
}

# Judge register paths and port paths of each clock
set failed 0
set rows {}
foreach clock {clk250 cw ck250} {
    set registers [all_registers -clock $clock]
    if {[llength $registers] == 0} {
        puts "sta-synth: FAIL: no register in clock $clock"
        exit 1
    }
    # A search frees the paths of the one before, so each is read at once
    set inside [worst_of [find_timing_paths -from $registers -to $registers -path_group $clock \
                              -path_delay max -sort_by_slack -group_path_count 1 -endpoint_path_count 1]]
    set from_port [worst_of [find_timing_paths -from [all_inputs] -path_group $clock -path_delay max \
                                 -sort_by_slack -group_path_count 1 -endpoint_path_count 1]]
    set to_port [worst_of [find_timing_paths -to [all_outputs] -path_group $clock -path_delay max \
                               -sort_by_slack -group_path_count 1 -endpoint_path_count 1]]
    set port $from_port
    if {$port eq {} || ($to_port ne {} && [lindex $to_port 0] < [lindex $port 0])} {
        set port $to_port
    }
    foreach kind {register port} worst [list $inside $port] {
        if {$worst eq {}} {
            puts "sta-synth: FAIL: no $kind path in clock $clock"
            exit 1
        }
        lappend rows [list $clock $kind {*}$worst]
        if {[lindex $worst 0] < $target_ns} {
            set failed 1
        }
    }
}

# List every register below the target
set below [find_timing_paths -path_delay max -sort_by_slack -group_path_count 10000 -endpoint_path_count 1 \
               -slack_max $target_ns]
set seen {}
foreach end $below {
    set pins [[$end path] pins]
    set pin [lindex $pins 0]
    if {[string match */RESET_B [get_full_name $pin]] || [string match */SET_B [get_full_name $pin]]} {
        continue
    }
    set name [expr {[$pin is_top_level_port] ? [get_full_name $pin] : [signal_of $pin]}]
    set start [lindex $pins end]
    foreach from $pins {
        if {[$from is_driver] && ![$from is_top_level_port]} {
            set start $from
        }
    }
    if {![dict exists $seen $name]} {
        dict set seen $name [list [expr {[$end slack] * 1e9}] \
                                 [expr {[$start is_top_level_port] ? [get_full_name $start] : [signal_of $start]}]]
    }
}
puts "sta-synth: endpoints below [format %+.2f $target_ns] ns: [dict size $seen] signals"
dict for {name found} $seen {
    puts [format "  %+7.3f  %-32s from %s" {*}[lindex $found 0] $name [lindex $found 1]]
}

# Show the worst path of each clock
foreach clock {clk250 cw ck250} {
    report_checks -path_group $clock -path_delay max -fields {fanout} -digits 3
}

# Recovery at the reset pins is left to the flow, which buffers the reset net
set recovery [worst_of [find_timing_paths -path_group asynchronous -path_delay max -group_path_count 1]]
if {$recovery ne {}} {
    puts [format "sta-synth: note: reset recovery %+.3f ns, not judged (reset net unbuffered before placement)" \
              [lindex $recovery 0]]
}

# Summarise
puts "sta-synth: [llength [get_cells *]] cells"
foreach row $rows {
    lassign $row clock kind slack cells start end
    puts [format "sta-synth: %-6s %-8s %+7.3f ns over %2d cells (target %+.2f) %s  %s -> %s" \
              $clock $kind $slack $cells $target_ns [expr {$slack < $target_ns ? "FAIL" : "PASS"}] $start $end]
}
exit $failed
