source [file join [file dirname [file normalize [info script]]] coremeas.tcl]

proc read_text {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

proc fmt {x} { format %.3g $x }

proc worst {range} { tcl::mathfunc::max {*}[lmap v $range {expr {abs($v)}}] }

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh tcl/core_report.tcl RUN_DIR CORNERS DRAWN_CELLS"
    puts stderr "(RUN_DIR: a signoff run's or sim's output folder, with netlists/ and spec/values.csv)"
    exit 2
}
lassign $argv run corners drawn

# each line is printed, or the reason it can't be, and any missing line fails the script
set missing 0
proc say {what script} {
    global missing
    if {[catch {uplevel 1 $script} line]} {
        puts "extracted $what: MISSING: $line"
        set missing 1
    } else {
        puts "extracted $what: $line"
    }
}

# the figures below must come from the drawn cells' extractions; the kit cells that stand for
# the comparator's driver and loads are simulated from their schematics
set netlists [file join $run netlists]
foreach cell $drawn {
    say "$cell netlist" {
        coremeas::check_extracted $netlists $cell
        format "simulated from [file join $netlists $cell.spice]"
    }
}

say vcdl {
    set caps [coremeas::net_caps [read_text [file join $netlists vcdl.spice]] {AP AN}]
    set ap [dict get $caps AP]
    set an [dict get $caps AN]
    format "wiring on AP %.3f fF, on AN %.3f fF, difference %.3f fF (target 0.1 fF)" $ap $an [expr {abs($ap - $an)}]
}

if {[catch {coremeas::read_values [read_text [file join $run spec values.csv]]} rows]} {
    puts "extracted comparator: MISSING: $rows"
    set missing 1
    set rows {}
}

foreach corner $corners {
    say "comparator at $corner, no mismatch, trim 0000" {
        set off [lindex [coremeas::row_values $rows cmp_offset_trim0 $corner] 0]
        set line [format "|offset| %s mV (budget 0.6 mV)" [fmt $off]]
        # the bench searches +/-32 mV: an offset at the bound means DEC never flipped
        if {$off > 31.9} { append line ", at the search's bound: DEC read the same at every input" }
        set line
    }
}
foreach corner $corners {
    say "comparator at $corner, mismatch samples" {
        set raw [coremeas::row_values $rows cmp_offset_raw "$corner sample *"]
        set trimmed [coremeas::row_values $rows cmp_offset "$corner sample *"]
        format "%d samples, offset before trim up to %s mV, after trim up to %s mV (row cmp_offset: 2 mV)" \
            [llength $trimmed] [fmt [worst $raw]] [fmt [worst $trimmed]]
    }
}
say "comparator at ss_cold" {
    lassign [coremeas::row_values $rows cmp_decision ss_cold] t_valid
    format "decision time %s ns (decide.t_valid_ns, row cmp_decision: 20 ns)" [fmt $t_valid]
}
say "comparator at tt" {
    lassign [coremeas::row_values $rows cmp_energy tt] energy
    format "energy %s fJ a decision (energy.e_decision_fj, row cmp_energy: 500 fJ)" [fmt $energy]
}
exit $missing
