package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl benchdeck.tcl]
set cases [file join $root tests cases]
set env(SIGNOFF_HEADER) /run/header.spice
set env(SIGNOFF_NETLIST) /run/cells.spice

proc read_text {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# benchdeck::make reads benches/DECK.sp under its root: a root whose benches/ holds the case deck
proc case_root {} {
    global root cases
    set r [makeDirectory benchdeck_root]
    file mkdir [file join $r benches] [file join $r tests cases]
    file copy -force [file join $cases benchdeck_deck.sp] [file join $r benches deck.sp]
    file copy -force [file join $cases benchdeck_inline.inc] [file join $r tests cases benchdeck_inline.inc]
    return $r
}

test make-1 {header and netlist first, the leaf's include dropped, the other inlined, a parameter replaced} -body {
    set r [case_root]
    benchdeck::make $r $r part_2 {cdac} deck {tshift 8u}
    set lines [split [read_text [file join $r part_2.sp]] "\n"]
    list [lindex $lines 1] [lindex $lines 2] [lsearch -inline -glob $lines {.param tshift*}] \
        [lsearch -inline -glob $lines {.param nconv*}] [llength [lsearch -all -glob $lines {*cdac*}]] \
        [lsearch -inline -glob $lines {Vx *}]
} -result {{.include /run/header.spice} {.include /run/cells.spice} {.param tshift = 8u} {.param nconv = 16} 0 {Vx x 0 1}}

test make-lines {extra lines go in after the netlist} -body {
    set r [case_root]
    benchdeck::make $r $r part {cdac} deck {} {{.options klu}}
    lrange [split [read_text [file join $r part.sp]] "\n"] 1 3
} -result {{.include /run/header.spice} {.include /run/cells.spice} {.options klu}}

test make-2 {a parameter the deck does not set fails} -body {
    set r [case_root]
    benchdeck::make $r $r part {cdac} deck {tstep 1n}
} -returnCodes error -match glob -result {*has no .param line for tstep*}

test log-1 {an ngspice error line, or a failed measure, fails; a clean log is returned} -body {
    global cases
    set d [makeDirectory benchdeck_logs]
    foreach n {error failed good} { file copy -force [file join $cases benchdeck_$n.log] [file join $d $n.log] }
    list [catch {benchdeck::check_log $d error} m1] [string match {*unknown subckt*} $m1] \
        [catch {benchdeck::check_log $d failed} m2] [string match {*failed!*} $m2] \
        [string match {*tau_ns = 0.7*} [benchdeck::check_log $d good]]
} -result {1 1 1 1 1}

test log-2 {a run that wrote no log fails} -body {
    benchdeck::check_log [makeDirectory benchdeck_none] missing
} -returnCodes error -match glob -result {*wrote no log*}

# an ngspice of the test's own on PATH: it notes its start and end in the folder's order.txt,
# prints a figure, and fails on a deck named fail_*
proc stub_path {} {
    set bin [makeDirectory benchdeck_bin]
    set f [open [file join $bin ngspice] w]
    puts $f {#!/bin/sh
deck=$(basename "$2" .sp)
dir=$(dirname "$2")
echo "start $deck" >> "$dir/order.txt"
sleep 0.3
echo "end $deck" >> "$dir/order.txt"
echo "x = 1"
case "$deck" in fail_*) exit 1;; esac
exit 0}
    close $f
    file attributes [file join $bin ngspice] -permissions 0755
    return $bin
}

# a sign-off's run folder for a bench's runs, below spec/ as signoff makes it, with signoff's
# header and netlist in it
proc bench_dir {signoff bench} {
    global env
    set d [file join $signoff spec $bench tt]
    file mkdir $d
    foreach {var file} {SIGNOFF_HEADER header.spice SIGNOFF_NETLIST cells.spice} {
        set f [open [file join $d $file] w]
        puts $f "* $file of bench $bench\n.param x = 1"
        close $f
        set env($var) [file join $d $file]
    }
    return $d
}

# RUNS of bench BENCH in the sign-off folder SIGNOFF with the stub ngspice, at most MOST at once
proc side_by_side_in {most runs {signoff ""} {bench a}} {
    global env
    set r [case_root]
    if {$signoff eq ""} {
        set signoff [makeDirectory benchdeck_signoff]
        file delete -force $signoff
    }
    set d [bench_dir $signoff $bench]
    file delete -force [file join $d order.txt]
    set path $env(PATH)
    set env(PATH) [stub_path]:$path
    set env(NGSPICE_PROCESSES) $most
    try {
        set rc [catch {benchdeck::side_by_side $r $d {cdac} $runs} out]
    } finally {
        set env(PATH) $path
        unset env(NGSPICE_PROCESSES)
    }
    set order {}
    if {[file exists [file join $d order.txt]]} {
        set order [split [string trim [read_text [file join $d order.txt]]] "\n"]
    }
    list $rc $out $order
}

test side-by-side-1 {every run's log by name; at most NGSPICE_PROCESSES at once} -body {
    lassign [side_by_side_in 1 {{a deck {}} {b deck {tshift 4u}}}] rc logs order
    list $rc [lsort [dict keys $logs]] [string match {*x = 1*} [dict get $logs b]] \
        [lmap line $order {lindex $line 0}]
} -result {0 {a b} 1 {start end start end}}

test slot-1 {a run slot whose holder has died is taken back} -body {
    set signoff [makeDirectory benchdeck_dead_slot]
    file delete -force $signoff
    file mkdir [file join $signoff shared_runs slot_1]
    # a process id that has ended
    set dead [exec sh -c {sh -c 'echo $$'}]
    set f [open [file join $signoff shared_runs slot_1 pid] w]
    puts $f $dead
    close $f
    lassign [side_by_side_in 1 {{a deck {}}} $signoff] rc logs order
    list $rc $order [file exists [file join $signoff shared_runs slot_1]]
} -result {0 {{start a} {end a}} 0}

test side-by-side-2 {a failed run is raised once every run started has ended} -body {
    lassign [side_by_side_in 2 {{fail_a deck {}} {b deck {tshift 4u}}}] rc msg order
    list $rc [string match {fail_a: ngspice failed*} $msg] [llength $order]
} -result {1 1 4}

test share-1 {a second bench of the same sign-off takes the same run from the first, and simulates its own} -body {
    set signoff [makeDirectory benchdeck_share]
    file delete -force $signoff
    lassign [side_by_side_in 2 {{ramp deck {}}} $signoff first] rc1 logs1 order1
    lassign [side_by_side_in 2 {{ramp deck {}} {other deck {tshift 4u}}} $signoff second] rc2 logs2 order2
    set from [read_text [file join $signoff spec second tt ramp.from]]
    list $rc1 $rc2 $order1 $order2 [string match {*x = 1*} [dict get $logs2 ramp]] \
        [string match "*[file join $signoff spec first tt ramp].log*" $from]
} -result {0 0 {{start ramp} {end ramp}} {{start other} {end other}} 1 1}

test share-2 {a run that its first bench failed fails the bench that waits for it} -body {
    set signoff [makeDirectory benchdeck_share_fail]
    file delete -force $signoff
    lassign [side_by_side_in 1 {{fail_a deck {}}} $signoff first] rc1
    lassign [side_by_side_in 1 {{fail_a deck {}}} $signoff second] rc2 msg2 order2
    list $rc1 $rc2 [string match {fail_a: the same run in * did not pass*} $msg2] $order2
} -result {1 1 1 {}}

test share-3 {a deck that differs from the claimed one is simulated again} -body {
    set signoff [makeDirectory benchdeck_share_differ]
    file delete -force $signoff
    side_by_side_in 1 {{ramp deck {}}} $signoff first
    lassign [side_by_side_in 1 {{ramp deck {tshift 4u}}} $signoff second] rc logs order
    list $rc $order
} -result {0 {{start ramp} {end ramp}}}

test store-1 {a run folder with no spec folder above it has no store} -body {
    benchdeck::store [makeDirectory benchdeck_nospec]
} -returnCodes error -match glob -result {no spec folder above*}

cleanupTests
