# ramp_bench.tcl: signoff's command for bench ramp. Runs the whole ADC's 16-code ramp
# (benches/ramp_adc.sp) and the DAC's own time constant (benches/dac_tau.sp) as two ngspice
# processes side by side at the corner, then prints the codes against their ideal values,
# code_err_lsb and conv_time_ns, the ramp deck's figures, the DAC's dac_settle_ns and tau_ns,
# and plate_race_taus, the least time from a plate switching to the next race over tau_ns.
# Any failed run, missing figure or unread line exits 1.
set root [file normalize [pwd]]
source [file join $root tcl benchdeck.tcl]
source [file join $root tcl adcmeas.tcl]
source [file join $root tcl modelmeas.tcl]

proc fail {msg} {
    puts stderr "ramp: $msg"
    exit 1
}

if {[catch {benchdeck::begin} dir]} {
    fail $dir
}
set leaves {boot_sw cdac vcdl pd_latch settle_dly}
# the ramp deck's own figures (benches/adc.inc), each printed again here
set adc_figures {t_plate_race_ns t_code_to_en_ns lsb_min_v lsb_max_v lsb_headroom_v top_min_v
    top_max_v vcm_v vbn_v vdiode_v vbn_diode_mv t_settle_ns}

if {[catch {
    set adc_pipe [benchdeck::start $root $dir ramp_adc $leaves]
    benchdeck::run $root $dir dac_tau $leaves
    benchdeck::finish $dir ramp_adc $adc_pipe
} msg]} {
    fail $msg
}
if {[catch {
    set convs [adcmeas::read_run [file join $dir ramp_adc.log] 16]
    set result [adcmeas::judge $convs]
    set adc [modelmeas::figures [file join $dir ramp_adc.log] $adc_figures]
    set tau [modelmeas::figures [file join $dir dac_tau.log] {dac_settle_ns tau_ns}]
} msg]} {
    fail $msg
}
if {[dict get $tau tau_ns] <= 0} {
    fail "tau_ns [dict get $tau tau_ns] is not a time constant; see [file join $dir dac_tau.log]"
}
puts [adcmeas::report $result]
foreach name $adc_figures { puts "$name = [dict get $adc $name]" }
puts "dac_settle_ns = [dict get $tau dac_settle_ns]"
puts "tau_ns = [dict get $tau tau_ns]"
puts [format "plate_race_taus = %.4f" [expr {[dict get $adc t_plate_race_ns] / [dict get $tau tau_ns]}]]
