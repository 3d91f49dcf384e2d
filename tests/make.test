# tcltest of the Makefile's guards: a wrong corner name fails with a clear message (it runs
# no simulation).
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]

proc make_says {args} {
    set rc [catch {exec make -s -C $::root {*}$args 2>@1} out]
    list $rc $out
}

test corner-nokit {an unknown corner name is a clear error} -body {
    lassign [make_says ramp CORNER=nokit] rc out
    list $rc [string match "*unknown corner 'nokit': the corners are tt ss_cold ff_hot*" $out]
} -result {1 1}

cleanupTests
