# ramp_bench.tcl: signoff's command for bench ramp. Runs the whole ADC's 16-code ramp
# (benches/ramp_adc.sp, adcmeas::runs) and beside it the DAC's own time constant
# (benches/dac_tau.sp) at the corner, then prints the codes against their ideal values,
# code_err_lsb and conv_time_ns, the ramp deck's figures joined over the runs, the DAC's
# dac_settle_ns and tau_ns, and plate_race_taus, the least time from a plate switching to the
# next race over tau_ns. Any failed run, missing figure or unread line exits 1. The runs that
# --start names at the corner run beside these, and the bench waits for them too.
set root [file normalize [pwd]]
source [file join $root tcl benchdeck.tcl]
source [file join $root tcl adcmeas.tcl]
source [file join $root tcl modelmeas.tcl]

proc fail {msg} {
    puts stderr "ramp: $msg"
    exit 1
}

if {[catch {benchdeck::begin {SIGNOFF_CORNER}} dir]} {
    fail $dir
}
set leaves {boot_sw cdac vcdl pd_latch settle_dly}
# the ramp deck's own figures (benches/adc.inc), each printed again here
set adc_figures {t_plate_race_ns t_code_to_en_ns lsb_min_v lsb_max_v lsb_headroom_v top_min_v
    top_max_v vcm_v vbn_v vdiode_v vbn_diode_mv t_settle_ns}

# --start DECK@CORNER: at that corner the whole-ADC runs of DECK (benches/DECK.sp, adcmeas::runs)
# start beside the ramp's, for bench held or ramp_slopes to take from the store, since signoff
# starts those benches of project rows only after every locked row's runs
set starts {}
foreach {flag what} $argv {
    if {$flag ne "--start" || ![regexp {^(\w+)@(\w+)$} $what -> deck corner]} {
        fail "unknown arguments '$argv': expected --start DECK@CORNER ..."
    }
    if {$corner eq $env(SIGNOFF_CORNER)} {
        lappend starts $deck
    }
}

if {[catch {
    set runs [adcmeas::runs ramp_adc]
    set specs [concat [adcmeas::specs ramp_adc $runs] [list [list dac_tau dac_tau {}]]]
    foreach deck $starts {
        lappend specs {*}[adcmeas::specs $deck [adcmeas::runs $deck]]
    }
    benchdeck::side_by_side $root $dir $leaves $specs
    set result [adcmeas::judge [adcmeas::read_parts $dir $runs]]
    set parts [lmap run $runs {
        modelmeas::figures [file join $dir [lindex $run 0].log] $adc_figures
    }]
    set tau [modelmeas::figures [file join $dir dac_tau.log] {dac_settle_ns tau_ns}]
} msg]} {
    fail $msg
}

# the runs' figures joined: extremes over the runs, averages over their equal windows, and the
# bias gap from the joined averages
proc joined {parts name how} {
    set values [lmap part $parts {dict get $part $name}]
    switch $how {
        min { return [tcl::mathfunc::min {*}$values] }
        max { return [tcl::mathfunc::max {*}$values] }
        mean { return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}] }
    }
}
set adc [dict create]
foreach {name how} {t_plate_race_ns min t_code_to_en_ns min lsb_min_v min lsb_max_v max
        lsb_headroom_v min top_min_v min top_max_v max vcm_v mean vbn_v mean vdiode_v mean
        t_settle_ns max} {
    dict set adc $name [joined $parts $name $how]
}
dict set adc vbn_diode_mv [expr {1000 * abs([dict get $adc vbn_v] - [dict get $adc vdiode_v])}]
if {[dict get $tau tau_ns] <= 0} {
    fail "tau_ns [dict get $tau tau_ns] is not a time constant; see [file join $dir dac_tau.log]"
}
puts [adcmeas::report $result]
foreach name $adc_figures { puts [format "%s = %.6g" $name [dict get $adc $name]] }
puts "dac_settle_ns = [dict get $tau dac_settle_ns]"
puts "tau_ns = [dict get $tau tau_ns]"
puts [format "plate_race_taus = %.4f" [expr {[dict get $adc t_plate_race_ns] / [dict get $tau tau_ns]}]]
