set root [file normalize [pwd]]
source [file join $root tcl benchdeck.tcl]
source [file join $root tcl adcmeas.tcl]

proc fail {msg} {
    puts stderr "ramp_slopes: $msg"
    exit 1
}

if {[catch {benchdeck::begin} dir]} {
    fail $dir
}
set leaves {boot_sw cdac vcdl pd_latch settle_dly}

# the specification's ramp (benches/ramp_adc.sp, the ramp bench's own runs at ss_cold) and the
# same 16 levels sampled on lines of twice its slope (benches/ramp_fast.sp), side by side
set runs [dict create]
if {[catch {
    foreach deck {ramp_adc ramp_fast} {
        dict set runs $deck [adcmeas::runs $deck]
    }
    benchdeck::side_by_side $root $dir $leaves [concat {*}[lmap deck {ramp_adc ramp_fast} {
        adcmeas::specs $deck [dict get $runs $deck]
    }]]
    set convs [concat [adcmeas::read_parts $dir [dict get $runs ramp_adc]] \
                      [adcmeas::read_parts $dir [dict get $runs ramp_fast]]]
    set r [adcmeas::slopes $convs 16]
} msg]} {
    fail $msg
}

# both ramps' codes, the worst error of both and the tracking lag, the fast ramp's signed error
# less the slow one's, code by code
puts "specification's slope:"
puts [adcmeas::report [dict get $r slow] slow_]
puts "twice the slope:"
puts [adcmeas::report [dict get $r fast] fast_]
set worst [expr {max([dict get $r slow code_err_lsb], [dict get $r fast code_err_lsb])}]
puts [format "code_err_lsb = %.4f" $worst]
puts [format "lag_mean_lsb = %.4f" [dict get $r lag_mean_lsb]]
puts [format "lag_worst_lsb = %.4f" [dict get $r lag_worst_lsb]]
