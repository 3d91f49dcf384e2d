# tcltest of the flow's open-net check (flow/spef_opens.tcl) on small SPEF cases (.txt, since
# .gitignore keeps built .spef files out)
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow spef_opens.tcl]
set cases [file join $root tests cases]

test spef-joined {every pin of both nets joined by resistors} -body {
    spef_opens [file join $cases spef_joined.txt]
} -result {}

test spef-open {a port left apart from its net's other pins} -body {
    spef_opens [file join $cases spef_open.txt]
} -result {{*2 2}}

test spef-no-net {a file with no net is an error, not a clean result} -body {
    spef_opens [file join $cases spef_no_net.txt]
} -returnCodes error -match glob -result {no net in *}

cleanupTests
