source [file join [file dirname [file normalize [info script]]] coremeas.tcl]

proc read_text {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

proc fmt {x} { format %.3g $x }

if {[llength $argv] != 5} {
    puts stderr "usage: tclsh tcl/core_report.tcl VCDL_NETLIST NOMINAL_LOG ROWS_LOG CORNERS DRAWN_CELLS"
    exit 2
}
lassign $argv netlist nominal_log rows_log corners drawn

if {[catch {
    set caps [coremeas::net_caps [read_text $netlist] {AP AN}]
    set nominal [coremeas::read_sim [read_text $nominal_log]]
    set rows [coremeas::read_sim [read_text $rows_log]]

    # every figure below must come from the drawn cells' extracted netlists; kit cells that stand
    # for the comparator's driver and loads are simulated from their schematics
    foreach {what sim} [list $nominal_log $nominal $rows_log $rows] {
        foreach cell $drawn {
            if {$cell in [dict get $sim schematic]} {
                error "$what: signoff simulated the schematic of $cell, not its layout"
            }
        }
    }

    set lines {}
    set ap [dict get $caps AP]
    set an [dict get $caps AN]
    lappend lines [format "extracted vcdl: AP %.3f fF, AN %.3f fF, difference %.3f fF (target 0.1 fF)" \
                       $ap $an [expr {abs($ap - $an)}]]

    foreach corner $corners {
        lassign [coremeas::figure $nominal trim $corner nominal offset_raw_mv] off
        lappend lines "extracted comparator, no mismatch, trim 0000: |offset| [fmt $off] mV at $corner (budget 0.6 mV)"
    }
    foreach corner $corners {
        lassign [coremeas::figure $rows trim $corner mismatch offset_raw_mv] -> raw
        lassign [coremeas::figure $rows trim $corner mismatch offset_mv] -> trimmed
        lappend lines "extracted comparator, mismatch samples: offset before trim up to [fmt $raw] mV, after trim up to [fmt $trimmed] mV at $corner (row cmp_offset: 2 mV)"
    }
    lassign [coremeas::figure $rows decide ss_cold nominal t_valid_ns] -> t_valid
    lappend lines "extracted comparator: decision time [fmt $t_valid] ns at ss_cold (decide.t_valid_ns, row cmp_decision: 20 ns)"
    lassign [coremeas::figure $rows energy tt nominal e_decision_fj] -> energy
    lappend lines "extracted comparator: energy [fmt $energy] fJ a decision at tt (energy.e_decision_fj, row cmp_energy: 500 fJ)"
} msg]} {
    puts stderr "core_report: $msg"
    exit 1
}
puts [join $lines "\n"]
