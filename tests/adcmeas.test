# tcltest of tcl/adcmeas.tcl: the ideal code and error, reading a run, the DR1 transfer.
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl adcmeas.tcl]
set cases [file join $root tests cases]

test ideal-1 {x and ideal code at the ends and the middle} -body {
    list [format %.3f [adcmeas::x_of 0.0]] [adcmeas::ideal_code 0.0] \
        [adcmeas::ideal_code -1.5] [adcmeas::ideal_code 1.5] [adcmeas::ideal_code -2.0]
} -result {512.000 512 0 1023 0}

test ideal-2 {the first transition lies half an LSB up from -1.5 V} -body {
    set lsb [expr {3.0 / 1024}]
    list [adcmeas::ideal_code [expr {-1.5 + 0.49 * $lsb}]] [adcmeas::ideal_code [expr {-1.5 + 0.51 * $lsb}]]
} -result {0 1}

test error-1 {signed error of a code against its input} -body {
    set lsb [expr {3.0 / 1024}]
    format %.3f [adcmeas::code_error 513 [expr {0.25 * $lsb}]]
} -result 0.750

test dr1-transfer {DR1: the ideal SAR over a dense ramp errs by at most 0.5 LSB} -body {
    set worst 0.0
    # Full scale: x from 0 to 1023.5 (past that the top code clips, as any quantiser's does).
    set lsb [expr {3.0 / 1024}]
    for {set i 0} {$i <= 40000} {incr i} {
        set vd [expr {-1.5 + (1023.5 * $lsb) * $i / 40000.0}]
        set e [expr {abs([adcmeas::code_error [adcmeas::sar_ideal $vd] $vd])}]
        if {$e > $worst} { set worst $e }
    }
    expr {$worst <= 0.5 + 1e-9}
} -result 1

test dr1-levels {DR1: decision levels of D = 1, 512, 1023 at x = D - 0.5} -body {
    set lsb [expr {3.0 / 1024}]
    set out {}
    foreach d {1 512 1023} {
        set below [expr {($d - 0.5 - 1e-6) * $lsb - 1.5}]
        set above [expr {($d - 0.5 + 1e-6) * $lsb - 1.5}]
        lappend out [expr {[adcmeas::sar_ideal $below] == $d - 1 && [adcmeas::sar_ideal $above] == $d}]
    }
    set out
} -result {1 1 1}

test dr1-swapped {DR1: with the n and p drives swapped the transfer is far off (the planted fault's case)} -body {
    # Swapping the drives negates the DAC term: the SAR then walks the wrong way.
    set lsb [expr {3.0 / 1024}]
    set vd [expr {0.3}]
    set r 0
    for {set k 9} {$k >= 0} {incr k -1} {
        set trial [expr {$r | (1 << $k)}]
        if {-[adcmeas::dac_diff [expr {-$vd}] $trial] > 0} { set r $trial }
    }
    expr {abs((1023 - $r) - [adcmeas::x_of $vd]) > 2}
} -result 1

test read-good {a run of 16 conversions is read and judged} -body {
    set r [adcmeas::judge [adcmeas::read_run [file join $cases run_good.log]]]
    list [llength [dict get $r rows]] [format %.2f [dict get $r conv_time_ns]] \
        [expr {[dict get $r code_err_lsb] > 0.5 && [dict get $r code_err_lsb] <= 1.5}]
} -result {16 766.00 1}

test read-short {fewer than 16 conversions is an error, never a padded result} -body {
    adcmeas::read_run [file join $cases run_short.log]
} -returnCodes error -match glob -result {*holds 15 conversions, 16 needed*}

test read-badline {an unparsed conversion line is an error} -body {
    adcmeas::read_run [file join $cases run_badline.log]
} -returnCodes error -match glob -result {*run_badline.log line 10: code 'x412' is not a 10-bit code}

test read-missing {a missing run file is an error} -body {
    adcmeas::read_run [file join $cases no_such_run.log]
} -returnCodes error -match glob -result {*does not exist*}

test judge-empty {nothing to judge is an error, not a zero} -body {
    adcmeas::judge {}
} -returnCodes error -result {adcmeas: no conversions to judge}


test slopes-lag {two slopes: each ramp judged alone, the lag as the mean and worst difference} -body {
    set r [adcmeas::slopes [adcmeas::read_run [file join $cases run_slopes.log] 32] 16]
    list [format %.4f [dict get $r lag_mean_lsb]] [format %.1f [dict get $r lag_worst_lsb]] \
        [expr {[dict get $r slow code_err_lsb] <= 0.5}] [expr {[dict get $r fast code_err_lsb] > 0.5}]
} -result {-0.1875 -1.0 1 1}

test slopes-order {the worst lag is found whichever ramp comes first} -body {
    set c [adcmeas::read_run [file join $cases run_slopes.log] 32]
    set swapped [concat [lrange $c 16 end] [lrange $c 0 15]]
    set r [adcmeas::slopes $swapped 16]
    list [format %.4f [dict get $r lag_mean_lsb]] [format %.1f [dict get $r lag_worst_lsb]]
} -result {0.1875 1.0}

test slopes-levels {two ramps that sampled different levels are an error} -body {
    adcmeas::slopes [adcmeas::read_run [file join $cases run_slopes_off.log] 32] 16
} -returnCodes error -match glob -result {*sampled different levels*}

test slopes-count {a run short of 2 x 16 conversions is an error} -body {
    adcmeas::slopes [adcmeas::read_run [file join $cases run_good.log] 16] 16
} -returnCodes error -match glob -result {*2 x 16 needed*}

test join-runs {runs of a ramp's parts: numbered on and shifted by their starts} -body {
    set c [adcmeas::read_run [file join $cases run_good.log] 16]
    set joined [adcmeas::join_runs [list [list [lrange $c 0 1] 0] [list [lrange $c 0 1] 2e-6]]]
    lmap j $joined { list [dict get $j k] [format %.3f [expr {([dict get $j t_rise] - [dict get [lindex $c 0] t_rise]) * 1e6}]] }
} -result {{1 0.000} {2 1.000} {3 2.000} {4 3.000}}

test parts {four runs of 4: each after the first one conversion early, that conversion left out} -body {
    adcmeas::parts ramp_adc 16 4
} -result {{ramp_adc_0 {nconv 4 tshift 0u} 0.0 0} {ramp_adc_1 {nconv 5 tshift 3u} 3e-6 1} {ramp_adc_2 {nconv 5 tshift 7u} 7e-6 1} {ramp_adc_3 {nconv 5 tshift 11u} 1.1e-5 1}}

test parts-uneven {a count that does not split evenly is an error} -body {
    adcmeas::parts held 16 3
} -returnCodes error -match glob -result {*do not split into 3 equal runs*}

cleanupTests
