# ---------------------------------------------------------------------------
# check_rows.tcl -- every row site of a placed block taken
# ---------------------------------------------------------------------------
# openroad -exit flow/check_rows.tcl, with EDRIS_ODB naming the database.
# A gap splits a row's NWell into an untied island, so any gap fails.

proc fail { message } {
    puts "rows: failed: $message"
    exit 1
}

if { ![info exists ::env(EDRIS_ODB)] } {
    fail "EDRIS_ODB is not set"
}
if { ![file readable $::env(EDRIS_ODB)] } {
    fail "missing $::env(EDRIS_ODB)"
}
if { [catch { read_db $::env(EDRIS_ODB) } message] } {
    fail "can't read $::env(EDRIS_ODB): $message"
}

set block [ord::get_db_block]
if { $block == "NULL" } {
    fail "$::env(EDRIS_ODB) holds no block"
}
set rows [$block getRows]
if { [llength $rows] == 0 } {
    fail "$::env(EDRIS_ODB) has no row"
}

if { [catch { check_placement -verbose } message] } {
    fail "check_placement: $message"
}

# ---------------------------------------------------------------------------
# Gaps
# ---------------------------------------------------------------------------

set gaps 0
foreach row $rows {
    set box    [$row getBBox]
    set bottom [$box yMin]
    set spans  {}
    foreach inst [$block getInsts] {
        set inst_box [$inst getBBox]
        if { [$inst_box yMin] == $bottom } {
            lappend spans [list [$inst_box xMin] [$inst_box xMax]]
        }
    }

    set reach [$box xMin]
    foreach span [lsort -integer -index 0 $spans] {
        if { [lindex $span 0] > $reach } {
            puts "rows: gap in [$row getName] from $reach to [lindex $span 0] dbu"
            incr gaps
        }
        set reach [expr { max($reach, [lindex $span 1]) }]
    }
    if { $reach < [$box xMax] } {
        puts "rows: gap in [$row getName] from $reach to [$box xMax] dbu"
        incr gaps
    }
}

if { $gaps != 0 } {
    fail "$gaps gap(s)"
}
puts "rows: [llength $rows] rows filled, check_placement clean"
