# ramp_post.tcl: signoff's post script for the whole-ADC benches (ramp, held).
# Reads the conversion lines the deck printed into $SIGNOFF_DIR/run.log, prints each code
# against its ideal value with its signed error, then code_err_lsb and conv_time_ns
# (or, with a prefix argument, PREFIXcode_err_lsb and PREFIXconv_time_ns).
# Usage: tclsh tcl/ramp_post.tcl ?prefix? ?conversions?
# Any error (no run log, too few conversions, an unparsed line) exits 1 with its message.

source [file join [file dirname [info script]] adcmeas.tcl]

set prefix [lindex $argv 0]
set need [expr {[llength $argv] > 1 ? [lindex $argv 1] : 16}]
if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "ramp_post: SIGNOFF_DIR is not set (run under signoff)"
    exit 1
}
if {[catch {
    set convs [adcmeas::read_run [file join $env(SIGNOFF_DIR) run.log] $need]
    set result [adcmeas::judge $convs]
} msg]} {
    puts stderr "ramp_post: $msg"
    exit 1
}
puts [adcmeas::report $result $prefix]
