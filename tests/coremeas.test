package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl coremeas.tcl]

set netlist {* vcdl, extracted by Magic
.subckt vcdl VDD VSS AP_PORT
X0 ap INP s VSS sky130_fd_pr__nfet_01v8 w=4 l=2
Cw0 ap VSS 4.5e-15
Cw1 VDD AP 1.25e-15
Cw2 an VSS 4.4e-15
Cw3 an ap 0.2f
Cw4 ap_port VSS 9e-15
.ends vcdl
}

# a run's netlists/ folder, as signoff leaves it
proc netlists {files} {
    set dir [makeDirectory netlists_[incr ::nl]]
    foreach {name first} $files {
        set f [open [file join $dir $name] w]
        puts $f "$first\n.subckt x a b\n.ends"
        close $f
    }
    return $dir
}

test drawn-extracted {an extracted netlist passes} -body {
    coremeas::check_extracted [netlists {vcdl.spice {* vcdl, extracted by Magic}}] vcdl
} -result {}

test drawn-schematic {a cell simulated from its schematic fails} -body {
    set dir [netlists {vcdl.schematic.spice {* vcdl}}]
    list [catch {coremeas::check_extracted $dir vcdl} m] $m
} -result {1 {the run simulated the schematic of vcdl, not its layout}}

test drawn-missing {a run with no netlist of the cell fails} -body {
    set dir [netlists {pd_latch.spice {* pd_latch, extracted by Magic}}]
    list [catch {coremeas::check_extracted $dir vcdl} m] [string match "the run has no netlist of vcdl *" $m]
} -result {1 1}

test drawn-other-first-line {a netlist that does not open as an extraction fails} -body {
    set dir [netlists {vcdl.spice {* vcdl}}]
    list [catch {coremeas::check_extracted $dir vcdl} m] [string match "*is not an extraction*" $m]
} -result {1 1}

set values {row,where,value,unit,netlist
cmp_offset,tt sample 1,0.390885,mV,schematic
cmp_offset,tt sample 2,-0.272507,mV,schematic
cmp_offset,ss_cold sample 1,0.203199,mV,schematic
cmp_decision,ss_cold,7.51191,ns,extracted
cmp_energy,tt,nan,fJ,extracted
}

test values-read {rows of values.csv, picked by row and place} -body {
    set v [coremeas::read_values $values]
    list [llength $v] [coremeas::row_values $v cmp_offset "tt sample *"] \
        [coremeas::row_values $v cmp_decision ss_cold]
} -result {5 {0.390885 -0.272507} 7.51191}

test values-not-number {a row's value that is not a number fails} -body {
    coremeas::row_values [coremeas::read_values $values] cmp_energy tt
} -returnCodes error -result {row cmp_energy at tt: 'nan' is not a number}

test values-missing {a row with no value at that place fails} -body {
    coremeas::row_values [coremeas::read_values $values] cmp_offset "ff_hot sample *"
} -returnCodes error -result {no value of row cmp_offset at ff_hot sample *}

test values-garbled {a garbled values.csv fails} -body {
    list [catch {coremeas::read_values "row;where;value\n"} m1] $m1 \
        [catch {coremeas::read_values "row,where,value,unit,netlist\ncmp_energy,tt,430\n"} m2] $m2
} -result {1 {values.csv: unexpected header 'row;where;value'} 1 {values.csv line 2: not 5 fields: 'cmp_energy,tt,430'}}

test caps-both-sides {a net's capacitors to ground and to other nets, in fF} -body {
    set caps [coremeas::net_caps $netlist {AP AN}]
    list [format %.3f [dict get $caps AP]] [format %.3f [dict get $caps AN]]
} -result {5.950 4.600}

test caps-node-missing {a node that the netlist does not hold fails} -body {
    coremeas::net_caps $netlist {AP F}
} -returnCodes error -result {node F is not in the netlist}

test caps-no-capacitor {a node with no capacitor fails} -body {
    coremeas::net_caps $netlist {AP INP}
} -returnCodes error -result {no capacitor on net INP}

test caps-garbled {a capacitor line with no value, or a value that is no number, fails} -body {
    list [catch {coremeas::net_caps "$netlist\nCw9 ap VSS\n" {AP}} m1] $m1 \
        [catch {coremeas::net_caps "$netlist\nCw9 ap VSS 4.5x\n" {AP}} m2] $m2
} -result {1 {line 11: capacitor with no value: 'Cw9 ap VSS'} 1 {line 11: not a SPICE value: '4.5x'}}

test swinging-read {the swinging-node list: each cell's target and nodes} -body {
    set lists [coremeas::read_swinging "# a comment\n\nvcdl 25 AP AN\npd_latch 12 INP Q\n"]
    list [dict keys $lists] [dict get $lists vcdl target] [dict get $lists pd_latch nodes]
} -result {{vcdl pd_latch} 25 {INP Q}}

test swinging-garbled {a line with no target or no nodes, or a cell listed twice, fails} -body {
    list [catch {coremeas::read_swinging "vcdl AP AN\n"} m1] $m1 \
        [catch {coremeas::read_swinging "vcdl 25\n"} m2] $m2 \
        [catch {coremeas::read_swinging "vcdl 25 AP\nvcdl 25 AN\n"} m3] $m3
} -result {1 {swinging nodes line 1: not a cell, a target in fF and its nodes: 'vcdl AP AN'} 1 {swinging nodes line 1: not a cell, a target in fF and its nodes: 'vcdl 25'} 1 {swinging nodes line 2: vcdl is listed twice}}

# the list that make core reads names nodes of each cell's schematic, so a list left behind by a
# changed circuit fails here
proc read_file {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}
test swinging-file {the project's list names both drawn cells and only nodes of their schematics} -body {
    set lists [coremeas::read_swinging [read_file [file join $root layout swinging_nodes.txt]]]
    set absent {}
    dict for {cell entry} $lists {
        set words [lmap w [regexp -all -inline {\S+} [read_file [file join $root spice $cell.spice]]] {string tolower $w}]
        foreach node [dict get $entry nodes] {
            if {[string tolower $node] ni $words} { lappend absent $cell/$node }
        }
    }
    list [lsort [dict keys $lists]] $absent
} -result {{pd_latch vcdl} {}}

test printed-figure {a figure a bench printed, the last where there are two} -body {
    coremeas::printed "e_dyn_run           =  1.2668e-11\ne_decision_fj = 633.395\nx\ne_decision_fj = 640.1\n" e_decision_fj
} -result 640.1

test printed-missing {a figure missing from the log, or one that is no number, fails} -body {
    list [catch {coremeas::printed "e_static_fj = 34.4\n" e_decision_fj} m1] $m1 \
        [catch {coremeas::printed "e_decision_fj = nan\n" e_decision_fj} m2] $m2
} -result {1 {no e_decision_fj in the log} 1 {e_decision_fj is 'nan', not a number}}

# core_report on a run folder made up here: netlists of both drawn cells with a capacitor on
# every swinging node, values.csv with every row it reads, and the energy bench's log at each
# corner; each test then breaks one part
proc write_file {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}
proc fake_run {name args} {
    set dir [makeDirectory $name]
    set lists [coremeas::read_swinging [read_file [file join $::root layout swinging_nodes.txt]]]
    dict for {cell entry} $lists {
        set text "* $cell, extracted by Magic\n.subckt $cell VDD VSS\n"
        set n 0
        foreach node [dict get $entry nodes] {
            if {"drop $cell/$node" in $args} { continue }
            append text "Cw[incr n] $node VSS 0.5f\n"
        }
        if {"garble $cell" in $args} { append text "Cw[incr n] AP VSS\n" }
        write_file [file join $dir netlists $cell.spice] "$text.ends $cell\n"
    }
    set values "row,where,value,unit,netlist\ncmp_decision,ss_cold,9.7,ns,schematic\n"
    foreach corner {tt ss_cold ff_hot} {
        append values "cmp_offset_trim0,$corner,0.2,mV,schematic\n"
        append values "cmp_offset_raw,$corner sample 1,1.5,mV,schematic\n"
        append values "cmp_offset,$corner sample 1,0.3,mV,schematic\n"
        if {"no energy $corner" ni $args} {
            write_file [file join $dir spec energy $corner run.log] "e_decision_fj = 400\n"
        }
    }
    write_file [file join $dir spec values.csv] $values
    return $dir
}
proc report {dir} {
    set rc [catch {exec [info nameofexecutable] [file join $::root tcl core_report.tcl] $dir $dir \
        "tt ss_cold ff_hot" "tt ss_cold ff_hot" "vcdl pd_latch" 2>@1} out]
    list $rc [lsearch -all -inline [split $out "\n"] "*MISSING*"]
}

test report-whole {a run with every figure gives the report and exits 0} -body {
    report [fake_run run_whole]
} -result {0 {}}

test report-node-missing {a swinging node missing from a netlist fails the report} -body {
    report [fake_run run_node "drop pd_latch/HOLD"]
} -result {1 {{extracted pd_latch wiring: MISSING: node HOLD is not in the netlist}}}

test report-garbled {a garbled capacitor fails the report} -body {
    lassign [report [fake_run run_garbled "garble vcdl"]] rc lines
    list $rc [llength $lines] [string match "*vcdl wiring: MISSING: line * capacitor with no value*" [lindex $lines 0]]
} -result {1 2 1}

test report-energy-missing {a corner's energy missing fails the report} -body {
    report [fake_run run_energy "no energy ss_cold"]
} -match glob -result {1 {{extracted comparator at ss_cold: MISSING: no log of the energy bench at ss_cold *}}}

cleanupTests
