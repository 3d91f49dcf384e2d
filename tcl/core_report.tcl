set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl coremeas.tcl]

proc read_text {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

proc fmt {x} { format %.3g $x }

proc worst {range} { tcl::mathfunc::max {*}[lmap v $range {expr {abs($v)}}] }

if {[llength $argv] != 5} {
    puts stderr "usage: tclsh tcl/core_report.tcl TRIM_RUN NOMINAL_RUN CORNERS ENERGY_CORNERS DRAWN_CELLS"
    puts stderr "(each run: a signoff run's or sim's output folder, with netlists/ and spec/; TRIM_RUN holds"
    puts stderr "the trim bench's samples, NOMINAL_RUN the decide bench and the energy bench at ENERGY_CORNERS)"
    exit 2
}
lassign $argv run nominal_run corners energy_corners drawn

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
foreach folder [lsort -unique [list $run $nominal_run]] {
    set netlists [file join $folder netlists]
    foreach cell $drawn {
        say "$cell netlist" {
            coremeas::check_extracted $netlists $cell
            format "simulated from [file join $netlists $cell.spice]"
        }
    }
}
set netlists [file join $run netlists]

# the wiring on the nodes that swing in a race, against each cell's target
set lists [file join $root layout swinging_nodes.txt]
if {[catch {coremeas::read_swinging [read_text $lists]} swinging]} {
    puts "extracted wiring: MISSING: $swinging"
    set missing 1
    set swinging {}
}
dict for {cell entry} $swinging {
    say "$cell wiring" {
        set caps [coremeas::net_caps [read_text [file join $netlists $cell.spice]] [dict get $entry nodes]]
        set sum [tcl::mathop::+ {*}[dict values $caps]]
        set target [dict get $entry target]
        set verdict [expr {$sum <= $target ? "within it" : [format "over by %.2f fF" [expr {$sum - $target}]]}]
        set nodes [join [lmap {node c} $caps {format "%s %.3f" $node $c}] ", "]
        format "%.2f fF over its swinging nodes (target %s fF, %s): %s fF" $sum $target $verdict $nodes
    }
}

say vcdl {
    set caps [coremeas::net_caps [read_text [file join $netlists vcdl.spice]] {AP AN}]
    set ap [dict get $caps AP]
    set an [dict get $caps AN]
    format "wiring on AP %.3f fF, on AN %.3f fF, difference %.3f fF (target 0.1 fF)" $ap $an [expr {abs($ap - $an)}]
}

foreach {name folder} [list rows $run nominal_rows $nominal_run] {
    if {[catch {coremeas::read_values [read_text [file join $folder spec values.csv]]} $name]} {
        puts "extracted comparator: MISSING: [set $name]"
        set missing 1
        set $name {}
    }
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
    lassign [coremeas::row_values $nominal_rows cmp_decision ss_cold] t_valid
    format "decision time %s ns (decide.t_valid_ns, row cmp_decision: 20 ns)" [fmt $t_valid]
}

# energy from the bench's own log at each corner; only tt is a row
foreach corner $energy_corners {
    say "comparator at $corner" {
        set log [file join $nominal_run spec energy $corner run.log]
        if {![file exists $log]} {
            error "no log of the energy bench at $corner ($log)"
        }
        set energy [coremeas::printed [read_text $log] e_decision_fj]
        set row [expr {$corner eq "tt" ? "row cmp_energy: 500 fJ" : "no row at this corner"}]
        format "energy %s fJ a decision (energy.e_decision_fj, %s)" [fmt $energy] $row
    }
}
exit $missing
