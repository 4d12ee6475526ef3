# ---------------------------------------------------------------------------
# sta.tcl -- setup, hold and clock tree of edris_ctrl at both corners
# ---------------------------------------------------------------------------

set design   edris_ctrl
set results  build/edris_ctrl/results/ed_hv/edris_ctrl/base
if { [info exists ::env(EDRIS_RESULTS)] } {
    set results $::env(EDRIS_RESULTS)
}

set netlist  $results/6_final.v
set spef     $results/6_final.spef
set sdc      flow/edris_ctrl/constraint.sdc

set corners {
    typ_3p30V_25C   views/liberty/ed_hv_typ_3p30V_25C.lib
    slow_3p00V_125C views/liberty/ed_hv_slow_3p00V_125C.lib
}

proc fail { message } {
    puts "timing: failed: $message"
    exit 1
}

# Latency of a clock sink: the arrival of the rising edge at its clock pin
# less the time of the SCAN_CLK edge that sends it, so that the falling-edge
# flip-flop behind its inverter is measured like the others
proc sink_latency { pin corner clock } {
    sta::redirect_string_begin
    report_arrival -scene $corner -digits 3 $pin
    set text [sta::redirect_string_end]

    set edges  [$clock waveform]
    set found  {}
    set name   [get_full_name $pin]
    foreach line [split [string trim $text] \n] {
        if { ![regexp {^\((\S+) ([\^v])\) r (\S+):(\S+) f (\S+):(\S+)$} [string trim $line] \
                   -> source edge rise_min rise_max fall_min fall_max] } {
            fail "clock arrival at $name at $corner can't be read ('$line')"
        }
        if { $rise_max eq "---" } {
            continue
        }
        if { ![string is double -strict $rise_max] } {
            fail "clock arrival at $name at $corner can't be read ('$line')"
        }
        set sent [sta::time_sta_ui [lindex $edges [expr { $edge eq "^" ? 0 : 1 }]]]
        lappend found [expr { $rise_max - $sent }]
    }
    if { [llength $found] != 1 } {
        fail "$name has [llength $found] rising clock arrivals at $corner"
    }
    return [lindex $found 0]
}

# rising and falling slew at a clock sink
proc sink_slews { pin corner } {
    sta::redirect_string_begin
    report_slews -scenes $corner -digits 3 $pin
    set text [string trim [sta::redirect_string_end]]

    set name [get_full_name $pin]
    if { ![regexp {^(\S+) \^ (\S+):(\S+) v (\S+):(\S+)$} $text \
               -> reported rise_min rise_max fall_min fall_max]
         || ![string is double -strict $rise_max] || ![string is double -strict $fall_max] } {
        fail "clock slew at $name at $corner can't be read ('$text')"
    }
    return [list $rise_max $fall_max]
}

# pins and ports on the net of a driver pin or port
proc net_pins { driver } {
    if { [string first / $driver] >= 0 } {
        set net [get_nets -of_objects [get_pins $driver]]
    } else {
        set net [get_nets -quiet $driver]
    }
    if { [llength $net] == 0 } {
        return 1
    }
    return [expr { [llength [get_pins -of_objects $net]] + [llength [get_ports -of_objects $net]] }]
}

# ---------------------------------------------------------------------------
# Read
# ---------------------------------------------------------------------------

foreach file [list $netlist $spef $sdc {*}[dict values $corners]] {
    if { ![file readable $file] } {
        fail "missing $file"
    }
}

define_corners {*}[dict keys $corners]
dict for {corner liberty} $corners {
    read_liberty -corner $corner $liberty
}

read_verilog $netlist
link_design $design
if { [llength [all_registers]] == 0 } {
    fail "no register in $netlist"
}
read_sdc $sdc
read_spef $spef

# the clock arrives through its tree as routed
set_propagated_clock [all_clocks]

sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts -nonewline $annotation

# A SPEF cut off between two nets reads without error, so a driven net
# missing from it fails here. A net of one pin (an unused Q_N output) gets no
# SPEF net and is let through.
set bare {}
foreach line [split $annotation \n] {
    if { ![regexp {^ (\S+)$} $line -> driver] } {
        continue
    }
    if { [catch { net_pins $driver } pins] || $pins > 1 } {
        lappend bare $driver
    }
}
if { [llength $bare] != 0 } {
    fail "[llength $bare] driven net(s) not in $spef, first at [lindex $bare 0]"
}

check_setup -verbose

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

set summary {}
set clock_paths {}
dict for {corner liberty} $corners {
    foreach {check min_max} {setup max hold min} {
        puts "\n=== $check at $corner"
        set paths [find_timing_paths -path_delay $min_max -scenes $corner \
                       -group_path_count 1 -sort_by_slack]
        if { [llength $paths] == 0 } {
            fail "no $check path at $corner"
        }
        set worst    [lindex $paths 0]
        set slack    [get_property $worst slack]
        set endpoint [get_full_name [get_property $worst endpoint]]
        if { ![string is double -strict $slack] } {
            fail "$check slack at $corner can't be read ('$slack')"
        }
        report_checks -path_delay $min_max -scenes $corner -format full_clock_expanded \
            -fields {slew capacitance fanout} -digits 3
        lappend summary [list $corner $check $slack $endpoint]
    }

    # worst paths of the clock group, for the short report
    foreach {check min_max} {setup max hold min} {
        set paths [find_timing_paths -path_delay $min_max -scenes $corner \
                       -group_path_count 1 -sort_by_slack -path_group SCAN_CLK]
        if { [llength $paths] == 0 } {
            fail "no $check path of SCAN_CLK at $corner"
        }
        sta::redirect_string_begin
        report_checks -path_delay $min_max -scenes $corner -path_group SCAN_CLK \
            -format full_clock_expanded -fields {slew capacitance input_pin} -digits 3
        lappend clock_paths "$check path of SCAN_CLK at $corner" [sta::redirect_string_end]
    }
}

# The worst pin of each rule, violated or not: -violators leaves out a
# capacitance less than 1 fF over its limit.
puts "\n=== design rules"
sta::redirect_string_begin
report_check_types -max_slew -max_capacitance -max_fanout -digits 3
set rules [sta::redirect_string_end]
puts $rules

set rule_lines {}
foreach {rule unit slack} [list "max slew"        ns [sta::max_slew_check_slack] \
                                "max capacitance" pF [sta::max_capacitance_check_slack]] {
    if { ![string is double -strict $slack] } {
        fail "$rule slack can't be read ('$slack')"
    }
    lappend rule_lines [format "%-16s %10.4f  %s" $rule $slack $unit]
}

# ---------------------------------------------------------------------------
# Clock tree
# ---------------------------------------------------------------------------

set clock [get_clocks SCAN_CLK]
set sinks {}
foreach pin [all_registers -clock_pins] {
    lappend sinks [get_full_name $pin]
}
set sinks [lsort $sinks]

set tree  {}
set table {}
dict for {corner liberty} $corners {
    set latencies  {}
    set worst_slew -1.0
    set worst_sink {}
    foreach name $sinks {
        set pin     [get_pins $name]
        set latency [sink_latency $pin $corner $clock]
        lassign [sink_slews $pin $corner] rise fall
        lappend latencies $latency
        foreach slew [list $rise $fall] {
            if { $slew > $worst_slew } {
                set worst_slew $slew
                set worst_sink $name
            }
        }
        lappend table [format "%-16s %-40s %12.3f %10.3f %10.3f" $corner $name $latency $rise $fall]
    }
    set skew [expr { [tcl::mathfunc::max {*}$latencies] - [tcl::mathfunc::min {*}$latencies] }]
    lappend tree [format "%-16s %5d %10.3f %10.3f  %s" $corner [llength $sinks] $skew $worst_slew $worst_sink]
}

# ---------------------------------------------------------------------------
# Summary
# ---------------------------------------------------------------------------

set period [get_property [get_clocks SCAN_CLK] period]
set lines  [list [format "%-16s %-6s %10s  %s" corner check "slack (ns)" endpoint]]
foreach row $summary {
    lassign $row corner check slack endpoint
    lappend lines [format "%-16s %-6s %10.3f  %s" $corner $check $slack $endpoint]
}
set tree_header  [format "%-16s %5s %10s %10s  %s" corner sinks "skew (ns)" "slew (ns)" "worst slew at"]
set table_header [format "%-16s %-40s %12s %10s %10s" corner sink "latency (ns)" "rise (ns)" "fall (ns)"]
set rules_header [format "%-16s %10s  %s" rule "slack" unit]

puts "\n[join $lines \n]"
puts "\n$tree_header\n[join $tree \n]"
puts "\n$table_header\n[join $table \n]"
puts "\n$rules_header\n[join $rule_lines \n]"
puts "timing: read [llength $summary] checks, SCAN_CLK period [format %.1f $period] ns"

# short report, committed as flow/edris_ctrl/timing.txt
if { [info exists ::env(EDRIS_TIMING_REPORT)] } {
    set rule [string repeat - 75]
    set out [open $::env(EDRIS_TIMING_REPORT) w]
    puts $out "# $rule"
    puts $out "# timing.txt -- edris_ctrl slack and clock tree at both ed_hv corners"
    puts $out "# $rule"
    puts $out "# Written by flow/sta.tcl from the routed block of make block."
    puts $out ""
    puts $out "SCAN_CLK period [format %.1f $period] ns, parasitics from 6_final.spef"
    puts $out ""
    puts $out [join $lines \n]
    puts $out ""
    puts $out "Clock tree of SCAN_CLK: skew is the spread of latency over the sinks,"
    puts $out "slew the greater of the rising and falling slew at a sink."
    puts $out ""
    puts $out $tree_header
    puts $out [join $tree \n]
    puts $out "\nDesign rules, worst slack over both corners\n"
    puts $out $rules_header
    puts $out [join $rule_lines \n]
    puts $out "\n[string trim $rules]"
    puts $out "\nClock sinks of SCAN_CLK\n\n$table_header\n[join $table \n]"
    foreach {title text} $clock_paths {
        puts $out "\nWorst $title\n\n[string trim $text]"
    }
    close $out
}
