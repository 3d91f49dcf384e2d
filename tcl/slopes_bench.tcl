# slopes_bench.tcl: signoff's command for bench ramp_slopes (DR6). Runs the specification's ramp
# (benches/ramp_adc.sp) and the same 16 levels sampled on lines of twice its slope
# (benches/ramp_fast.sp) as two ngspice processes side by side at the corner, then prints both
# ramps' codes, the worst error of both (code_err_lsb) and the tracking lag, the fast ramp's
# signed error less the slow one's, code by code. Any failed run or unread line exits 1.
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

if {[catch {
    set slow_pipe [benchdeck::start $root $dir ramp_adc $leaves]
    benchdeck::run $root $dir ramp_fast $leaves
    benchdeck::finish $dir ramp_adc $slow_pipe
    set convs [concat [adcmeas::read_run [file join $dir ramp_adc.log] 16] \
                      [adcmeas::read_run [file join $dir ramp_fast.log] 16]]
    set r [adcmeas::slopes $convs 16]
} msg]} {
    fail $msg
}
puts "specification's slope:"
puts [adcmeas::report [dict get $r slow] slow_]
puts "twice the slope:"
puts [adcmeas::report [dict get $r fast] fast_]
set worst [expr {max([dict get $r slow code_err_lsb], [dict get $r fast code_err_lsb])}]
puts [format "code_err_lsb = %.4f" $worst]
puts [format "lag_mean_lsb = %.4f" [dict get $r lag_mean_lsb]]
puts [format "lag_worst_lsb = %.4f" [dict get $r lag_worst_lsb]]
