# ---------------------------------------------------------------------------
# sta.tcl -- setup and hold of edris_ctrl at both corners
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

# no clock tree, so the clock arrives through its routed net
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
            -format full_clock_expanded -fields {slew capacitance} -digits 3
        lappend clock_paths "$check path of SCAN_CLK at $corner" [sta::redirect_string_end]
    }
}

puts "\n=== design rules"
sta::redirect_string_begin
report_check_types -max_slew -max_capacitance -max_fanout -violators
set rules [sta::redirect_string_end]
puts $rules

# ---------------------------------------------------------------------------
# Summary
# ---------------------------------------------------------------------------

set period [get_property [get_clocks SCAN_CLK] period]
set lines  [list [format "%-16s %-6s %10s  %s" corner check "slack (ns)" endpoint]]
foreach row $summary {
    lassign $row corner check slack endpoint
    lappend lines [format "%-16s %-6s %10.3f  %s" $corner $check $slack $endpoint]
}
puts "\n[join $lines \n]"
puts "timing: read [llength $summary] checks, SCAN_CLK period [format %.1f $period] ns"

# short report, committed as flow/edris_ctrl/timing.txt
if { [info exists ::env(EDRIS_TIMING_REPORT)] } {
    set rule [string repeat - 75]
    set out [open $::env(EDRIS_TIMING_REPORT) w]
    puts $out "# $rule"
    puts $out "# timing.txt -- edris_ctrl worst slack at both ed_hv corners"
    puts $out "# $rule"
    puts $out "# Written by flow/sta.tcl from the routed block of make block."
    puts $out ""
    puts $out "SCAN_CLK period [format %.1f $period] ns, parasitics from 6_final.spef"
    puts $out ""
    puts $out [join $lines \n]
    puts $out "\nDesign rules\n\n[string trim $rules]"
    foreach {title text} $clock_paths {
        puts $out "\nWorst $title\n\n[string trim $text]"
    }
    close $out
}
