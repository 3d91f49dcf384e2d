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

# the 16 held inputs (benches/held.sp, adcmeas::runs); only the codes and conversion times are
# judged
if {[catch {
    set runs [adcmeas::runs held]
    benchdeck::side_by_side $root $dir $leaves [adcmeas::specs held $runs]
    set result [adcmeas::judge [adcmeas::read_parts $dir $runs]]
} msg]} {
    fail $msg
}
puts [adcmeas::report $result]
