# Crossings between cw and ck250 in the routed block

# Check the inputs
foreach name {CORNERS REPORTS_DIR} {
    if {![info exists ::env($name)]} {
        error "crossings: $name is not set"
    }
}
set report [file join $::env(REPORTS_DIR) 6_crossings.rpt]
set lines {}

proc say {text} {
    puts "crossings: $text"
    lappend ::lines $text
}

source [file join [file dirname [info script]] names.tcl]

# Find the launching register's output (the pin ahead of its clock pin) or the input port
proc start_of {path} {
    set start {}
    foreach pin [$path pins] {
        if {[sta::is_clock $pin]} {
            break
        }
        set start $pin
    }
    return $start
}

# Collect every crossing path at each corner
set unbounded {}
set worst {}
foreach corner $::env(CORNERS) {
    foreach {from to} {cw ck250 ck250 cw} {
        set ends [find_timing_paths -from [get_clocks $from] -to [get_clocks $to] -path_delay max \
                      -corner $corner -group_path_count 100000 -endpoint_path_count 1000]
        if {[llength $ends] == 0} {
            error "crossings: no path from $from to $to at corner $corner"
        }
        foreach end $ends {
            set path [$end path]
            set key [list $corner "[signal_of [start_of $path]] -> [signal_of [lindex [$path pins] 0]]"]
            if {![$end is_path_delay]} {
                dict set unbounded [lindex $key 1] $corner
                continue
            }
            set slack [$end slack]
            if {![dict exists $worst $key] || $slack < [lindex [dict get $worst $key] 0]} {
                set bound [expr {[$end data_required_time] + [$end margin]}]
                dict set worst $key [list $slack [$end data_arrival_time] $bound]
            }
        }
    }
}
if {[dict size $unbounded]} {
    error "crossings: paths with no bound: [join [dict keys $unbounded] {, }]"
}

# Print the worst path of each signal pair against its bound
say [format "%-6s %-52s %7s %9s %9s" corner crossing "bound" "arrival" "slack"]
set failed 0
dict for {key found} $worst {
    lassign $key corner pair
    lassign $found slack arrival bound
    say [format "%-6s %-52s %7.3f %9.3f %+9.3f%s" $corner $pair [expr {$bound * 1e9}] \
             [expr {$arrival * 1e9}] [expr {$slack * 1e9}] [expr {$slack < 0 ? "  VIOLATED" : ""}]]
}

# Time hold's clear through reset_sync to the last counter. The codes change
# one cw cycle after hold rises, so the clear must be in force by then. The
# clear's edge at a counter ends in no check, so it is an unconstrained path,
# and its arrival counts from hold's clock pin.
proc clock_arrival {pin corner} {
    set latest {}
    set paths [[lindex [$pin vertices] 0] path_iterator rise max]
    while {[$paths has_next]} {
        set path [$paths next]
        if {[lindex [$path tag] 1] eq $corner && ($latest eq {} || [$path arrival] > $latest)} {
            set latest [$path arrival]
        }
    }
    $paths finish
    if {$latest eq {}} {
        error "crossings: no clock arrival at [get_full_name $pin] at corner $corner"
    }
    return $latest
}

set clear_q [get_pins -quiet {u_meter.u_clear.rst_n$*/Q}]
set hold_clock [get_pins -quiet {u_seq.hold$*/CLK}]
if {[llength $clear_q] != 1 || [llength $hold_clock] != 1} {
    error "crossings: expected one u_meter.u_clear.rst_n and one u_seq.hold register"
}
set ::sta_preset_clear_arcs_enabled 1
sta::worst_slack_cmd max
foreach corner $::env(CORNERS) {
    set ends [find_timing_paths -unconstrained -from $hold_clock -through $clear_q -to [all_registers -async_pins] \
                  -path_delay max -corner $corner -group_path_count 100000 -endpoint_path_count 1]
    if {[llength $ends] == 0} {
        error "crossings: no path from hold through reset_sync to a counter's clear at corner $corner"
    }
    set latest [tcl::mathfunc::max {*}[lmap end $ends {$end data_arrival_time}]]
    set spread [expr {$latest - [clock_arrival $hold_clock $corner]}]
    say [format "%-6s hold to the last of %d counters' clears %.3f ns, at most 8 ns" \
             $corner [llength $ends] [expr {$spread * 1e9}]]
    if {$spread > 8e-9} {
        set failed 1
    }
}
set ::sta_preset_clear_arcs_enabled 0

# Write the table, then the worst path of each direction at each corner
set file [open $report w]
puts $file [join $lines "\n"]
close $file
foreach corner $::env(CORNERS) {
    foreach {from to} {cw ck250 ck250 cw} {
        report_checks -from [get_clocks $from] -to [get_clocks $to] -corner $corner -path_delay max \
            -fields {fanout cap slew} -digits 3 >> $report
    }
}

if {$failed} {
    error "crossings: hold's clear reaches a counter later than one cw cycle"
}
