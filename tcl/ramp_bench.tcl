# Usage: tclsh tcl/ramp_bench.tcl ?held?
set root [file normalize [pwd]]
source [file join $root tcl benchdeck.tcl]
source [file join $root tcl adcmeas.tcl]
source [file join $root tcl modelmeas.tcl]

# bench ramp: the ramp (benches/ramp_adc.sp) and the DAC's own time constant
# (benches/dac_tau.sp); bench held: the held inputs (benches/held.sp)
set bench [expr {$argc ? [lindex $argv 0] : "ramp"}]
switch $bench {
    ramp { set deck ramp_adc }
    held { set deck held }
    default {
        puts stderr "ramp: no bench '$bench': ramp or held"
        exit 1
    }
}

proc fail {msg} {
    global bench
    puts stderr "$bench: $msg"
    exit 1
}

if {[catch {benchdeck::begin} dir]} {
    fail $dir
}
set leaves {boot_sw cdac vcdl pd_latch settle_dly}
# the deck's own figures (benches/adc.inc), each printed again here
set adc_figures {t_plate_race_ns t_code_to_en_ns lsb_min_v lsb_max_v lsb_headroom_v top_min_v
    top_max_v vcm_v vbn_v vdiode_v vbn_diode_mv t_settle_ns}

# The 16 conversions in four runs of 4 side by side, each from its own warm-up period, so that
# the bench ends in about a third of one whole run's time.
set parts 4
set nconv 4
set runs {}
for {set p 0} {$p < $parts} {incr p} {
    lappend runs [list ${deck}_$p $deck [list nconv $nconv tshift [expr {$nconv * $p}]u]]
}
if {$bench eq "ramp"} {
    lappend runs {dac_tau dac_tau {}}
}
if {[catch {benchdeck::side_by_side $root $dir $leaves $runs} msg]} {
    fail $msg
}

if {[catch {
    set convs [adcmeas::join_runs [lmap p [lsearch -all -inline -index 1 $runs $deck] {
        adcmeas::read_run [file join $dir [lindex $p 0].log] $nconv
    }] $nconv]
    set result [adcmeas::judge $convs]
    set adc [adcmeas::join_figures [lmap p [lsearch -all -inline -index 1 $runs $deck] {
        modelmeas::figures [file join $dir [lindex $p 0].log] [concat $adc_figures vbn_gap_uv]
    }]]
} msg]} {
    fail $msg
}
puts [adcmeas::report $result]
foreach name $adc_figures { puts "$name = [dict get $adc $name]" }

if {$bench eq "ramp"} {
    if {[catch {modelmeas::figures [file join $dir dac_tau.log] {dac_settle_ns tau_ns}} tau]} {
        fail $tau
    }
    if {[dict get $tau tau_ns] <= 0} {
        fail "tau_ns [dict get $tau tau_ns] is not a time constant; see [file join $dir dac_tau.log]"
    }
    puts "dac_settle_ns = [dict get $tau dac_settle_ns]"
    puts "tau_ns = [dict get $tau tau_ns]"
    puts [format "plate_race_taus = %.4f" [expr {[dict get $adc t_plate_race_ns] / [dict get $tau tau_ns]}]]
}
