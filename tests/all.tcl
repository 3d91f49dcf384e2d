# Runs every tests/*.test in a tclsh of its own; prints each file's tcltest output, then
# "N passed, N failed" on a line of its own. Exits 1 on any failure, on a file whose
# summary line is missing (a crash), or when no test ran.
set here [file dirname [file normalize [info script]]]
set passed 0; set failed 0; set broken {}
foreach t [lsort [glob -directory $here *.test]] {
    set rc [catch {exec [info nameofexecutable] $t -verbose pe 2>@1} out]
    puts $out
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> tot p s f]} {
        incr passed $p; incr failed $f
        if {$s > 0} { puts "[file tail $t]: $s skipped" }
    } else {
        lappend broken [file tail $t]
    }
}
if {[llength $broken]} { puts "test files that did not finish: $broken" }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0 || [llength $broken] > 0}]
