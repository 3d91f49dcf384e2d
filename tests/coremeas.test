# tcltest of tcl/coremeas.tcl: the extracted line capacitance and what signoff sim prints.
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

set sim_good {decide ss_cold: tf1=5.005e-08, t_valid_ns=7.25, dec_ok=1
energy tt: e_decision_fj=331.5, e_static_fj=40.1
trim tt mismatch: offset_raw_mv=-0.5..3.0156(sigma 0.972), offset_mv=0.15..0.19617(sigma 0.0326), trim_monotonic=1
row cmp_decision, met on the schematic: 7.25 ns (at most 20) at ss_cold
Not a sign-off. Runs in build/core/rows/spec
}

test caps-1 {each net sums every capacitor on either side, case aside} -body {
    set c [coremeas::net_caps $netlist {AP AN}]
    list [format %.3f [dict get $c AP]] [format %.3f [dict get $c AN]]
} -result {5.950 4.600}

test caps-missing {a net with no capacitor is an error} -body {
    coremeas::net_caps $netlist {AP BN}
} -returnCodes error -result {no capacitor on net BN}

test caps-garbled {a capacitor whose value is not a number is an error} -body {
    coremeas::net_caps "Cw0 ap VSS 4.5x-15\n" {AP}
} -returnCodes error -match glob -result {not a SPICE value*}

test caps-short {a capacitor line with no value is an error} -body {
    coremeas::net_caps "Cw0 ap VSS\n" {AP}
} -returnCodes error -match glob -result {line 1: capacitor with no value*}

test sim-read {bench lines, single and ranged figures} -body {
    set s [coremeas::read_sim $sim_good]
    list [coremeas::figure $s decide ss_cold nominal t_valid_ns] \
        [coremeas::figure $s energy tt nominal e_decision_fj] \
        [coremeas::figure $s trim tt mismatch offset_raw_mv] \
        [coremeas::figure $s trim tt mismatch trim_monotonic] [dict get $s schematic]
} -result {{7.25 7.25} {331.5 331.5} {-0.5 3.0156} {1 1} {}}

test sim-schematic {the cells simulated from schematics are reported} -body {
    set s [coremeas::read_sim "decide tt: t_valid_ns=6.8\nNot a sign-off. Schematic of sky130_fd_sc_hd__buf_2, vcdl; runs in x/spec\n"]
    dict get $s schematic
} -result {sky130_fd_sc_hd__buf_2 vcdl}

test sim-missing {a figure or a run that was not printed is an error} -body {
    set s [coremeas::read_sim $sim_good]
    list [catch {coremeas::figure $s decide ss_cold nominal t_reset_ns} m1] $m1 \
        [catch {coremeas::figure $s energy ff_hot nominal e_decision_fj} m2] $m2
} -result {1 {decide at ss_cold (nominal) printed no t_reset_ns} 1 {no nominal run of energy at ff_hot}}

test sim-garbled-value {a figure that is not a number fails where it is used} -body {
    set s [coremeas::read_sim "energy tt: nv1=none, e_decision_fj=nan, e_static_fj=34.4\nNot a sign-off.\n"]
    list [coremeas::figure $s energy tt nominal e_static_fj] \
        [catch {coremeas::figure $s energy tt nominal e_decision_fj} m] $m
} -result {{34.4 34.4} 1 {energy at tt (nominal): e_decision_fj is not a number: 'nan'}}

test sim-garbled-line {a line of no known form fails} -body {
    coremeas::read_sim "decide ss_cold: t_valid_ns=7.2\nTraceback (most recent call last):\nNot a sign-off.\n"
} -returnCodes error -result {line 2: not a line of signoff sim: 'Traceback (most recent call last):'}

test sim-garbled-item {a figure with no value fails} -body {
    coremeas::read_sim "energy tt: e_decision_fj=, e_static_fj=40\nNot a sign-off.\n"
} -returnCodes error -result {line 1: unreadable figure 'e_decision_fj='}

test sim-cut {output with no closing line fails} -body {
    coremeas::read_sim "decide ss_cold: t_valid_ns=7.2\n"
} -returnCodes error -result {no closing line: signoff sim stopped early}

test sim-failed {a bench whose runs failed is recorded, and its figures are errors} -body {
    set s [coremeas::read_sim "decide tt mismatch: 2 of 2 runs failed: the measure c1 found nothing\nenergy tt: e_decision_fj=400.5\nNot a sign-off.\n"]
    list [catch {coremeas::figure $s decide tt mismatch t_valid_ns} m] $m \
        [coremeas::figure $s energy tt nominal e_decision_fj]
} -result {1 {decide at tt (mismatch) failed: the measure c1 found nothing} {400.5 400.5}}

test sim-cut-line {a long line's "and N more" is dropped, and its hidden figures are missing} -body {
    set s [coremeas::read_sim "decide ss_cold: m4=0.0018, t_valid_ns=7.5119, dec_ok=1 and 6 more\nNot a sign-off.\n"]
    list [coremeas::figure $s decide ss_cold nominal dec_ok] \
        [catch {coremeas::figure $s decide ss_cold nominal t_reset_ns}]
} -result {{1 1} 1}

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
