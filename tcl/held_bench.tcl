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

# The 16 held inputs (benches/held.sp) in four runs side by side, each from its own warm-up
# period and, after the first, one conversion early (adcmeas::parts), so that the bench ends in
# about a third of one whole run's time. Only the codes and conversion times are joined: the
# deck's extremes and averages over a window would take in each run's start from power-up. KLU,
# the faster solver, since the bench is judged by its codes.
set runs [adcmeas::parts held 16 4]
if {[catch {
    benchdeck::side_by_side $root $dir $leaves [lmap run $runs {
        lassign $run name params
        list $name held $params {{.options klu}}
    }]
    set result [adcmeas::judge [adcmeas::read_parts $dir $runs]]
} msg]} {
    fail $msg
}
puts [adcmeas::report $result]
