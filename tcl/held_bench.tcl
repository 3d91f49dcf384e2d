set root [file normalize [pwd]]
source [file join $root tcl benchdeck.tcl]
source [file join $root tcl adcmeas.tcl]

proc fail {msg} {
    puts stderr "held: $msg"
    exit 1
}

if {[catch {benchdeck::begin} dir]} {
    fail $dir
}
set leaves {boot_sw cdac vcdl pd_latch settle_dly}

# The 16 held inputs (benches/held.sp) in four runs of 4 conversions side by side, each from its
# own warm-up period, so that the bench ends in about a third of one whole run's time. Only the
# codes and conversion times are joined: the deck's extremes and averages over a window would
# take in each run's start from power-up. KLU, the faster solver, since the bench is judged by
# its codes.
set parts 4
set nconv 4
set runs {}
for {set p 0} {$p < $parts} {incr p} {
    lappend runs [list held_$p held [list nconv $nconv tshift [expr {$nconv * $p}]u] {{.options klu}}]
}
if {[catch {
    benchdeck::side_by_side $root $dir $leaves $runs
    set convs [adcmeas::join_runs [lmap run $runs {
        adcmeas::read_run [file join $dir [lindex $run 0].log] $nconv
    }] $nconv]
    set result [adcmeas::judge $convs]
} msg]} {
    fail $msg
}
puts [adcmeas::report $result]
