# signoff's post script for benches/ramp_slopes.sp: both ramps' codes, the worst of both, and
# the tracking lag. Any error (no run log, too few conversions, an unparsed line) exits 1.

source [file join [file dirname [info script]] adcmeas.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "slopes_post: SIGNOFF_DIR is not set (run under signoff)"
    exit 1
}
if {[catch {
    set convs [adcmeas::read_run [file join $env(SIGNOFF_DIR) run.log] 32]
    set r [adcmeas::slopes $convs 16]
} msg]} {
    puts stderr "slopes_post: $msg"
    exit 1
}
puts "specification's slope:"
puts [adcmeas::report [dict get $r slow] slow_]
puts "twice the slope:"
puts [adcmeas::report [dict get $r fast] fast_]
set worst [expr {max([dict get $r slow code_err_lsb], [dict get $r fast code_err_lsb])}]
puts [format "code_err_lsb = %.4f" $worst]
puts [format "lag_mean_lsb = %.4f" [dict get $r lag_mean_lsb]]
puts [format "lag_worst_lsb = %.4f" [dict get $r lag_worst_lsb]]
