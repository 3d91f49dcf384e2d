# tcltest of tcl/logic_bench.tcl: reading the Icarus bench's log, the bench on the project's RTL,
# and the planted fault pointer_before_store applied to a copy of the RTL.
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl logic_bench.tcl]
set cases [file join $root tests cases]

proc read_case {name} {
    set f [open [file join $::cases $name] r]
    set t [read $f]
    close $f
    return $t
}

test parse-good {the two figures of a finished run} -body {
    logicbench::parse [read_case logic_good.log]
} -result {failures 0 reset_unknowns 0}

test parse-failing {failures and unknowns are read, not judged} -body {
    logicbench::parse [read_case logic_failing.log]
} -result {failures 54273 reset_unknowns 160}

foreach {name file message} {
    short      logic_short.log      "figure reset_unknowns is missing"
    unfinished logic_unfinished.log "the bench did not run to its end"
    twice      logic_twice.log      "figure failures printed twice"
    badvalue   logic_badvalue.log   "figure failures 'x' is not a count"
} {
    test parse-$name "a log that is not a whole run is an error: $name" -body {
        list [catch {logicbench::parse [read_case $file]} msg] $msg
    } -result [list 1 $message]
}

test parse-simulator-error {an error line of the simulator is an error} -body {
    list [catch {logicbench::parse "VVP error: out of memory\nfailures = 0\nreset_unknowns = 0\nlogic bench finished"} msg] $msg
} -result {1 {the simulator reported: VVP error: out of memory}}

test bench-clean {the bench passes on the project's RTL, with no unknown output after reset} -body {
    set dir [file join $root build tests logic_clean]
    file delete -force $dir
    logicbench::parse [logicbench::run $root $dir]
} -result {failures 0 reset_unknowns 0}

test bench-fault {the planted fault pointer_before_store fails the bench} -body {
    set copy [file join $root build tests logic_fault]
    file delete -force $copy
    foreach s $logicbench::sources {
        file mkdir [file join $copy [file dirname $s]]
        file copy [file join $root $s] [file join $copy $s]
    }
    exec patch -s -p1 -d $copy -i [file join $root tests faults pointer_before_store.patch]
    set fig [logicbench::parse [logicbench::run $copy [file join $copy out]]]
    expr {[dict get $fig failures] > 0}
} -result 1

test bench-missing-source {a missing source is an error, not a pass} -body {
    set copy [file join $root build tests logic_missing]
    file delete -force $copy
    file mkdir $copy
    list [catch {logicbench::run $copy [file join $copy out]} msg] $msg
} -result {1 {model/cmp_model.sv is missing}}

cleanupTests
