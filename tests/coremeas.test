# tcltest of tcl/coremeas.tcl: the extracted line capacitance, the drawn cells' netlists and
# signoff's values.csv.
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

cleanupTests
