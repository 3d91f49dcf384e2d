package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl modelmeas.tcl]
set cases [file join $root tests cases]

# a coherent record of n samples: the sine in bin 207 at amplitude a, another in bin b2 at a2
proc record {a {b2 0} {a2 0.0} {quantise 0}} {
    set n 2048
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        set v [expr {511.5 + $a * sin(6.283185307179586 * 207 * $i / $n + 0.3)
                     + $a2 * sin(6.283185307179586 * $b2 * $i / $n)}]
        lappend out [expr {$quantise ? int(floor($v + 0.5)) : $v}]
    }
    return $out
}

test sndr-1 {a sine and a tone 40 dB below it: 40 dB} -body {
    format %.3f [modelmeas::sndr_db [record 400.0 621 4.0] 207]
} -result 40.000

test sndr-2 {an ideal 10-bit quantiser at -0.5 dBFS: 6.02 N + 1.76 - 0.5 dB, within 0.3 dB} -body {
    set a [expr {512 * pow(10.0, -0.5 / 20)}]
    expr {abs([modelmeas::sndr_db [record $a 0 0.0 1] 207] - 61.46) < 0.3}
} -result 1

test sndr-3 {a record that is not a power of two fails} -body {
    modelmeas::sndr_db [lrange [record 400.0 621 4.0] 0 2046] 207
} -returnCodes error -match glob -result {*not a power of two*}

test sndr-4 {a garbled sample fails} -body {
    set r [record 400.0 621 4.0]
    lset r 17 "1O4"
    modelmeas::sndr_db $r 207
} -returnCodes error -match glob -result {*'1O4' is not a number*}

test sndr-5 {a record whose largest bin is not the signal's fails} -body {
    modelmeas::sndr_db [record 4.0 621 400.0] 207
} -returnCodes error -match glob -result {*largest bin is 621*}

test sndr-6 {a record with no noise or distortion at all fails} -body {
    modelmeas::sndr_db [record 400.0] 207
} -returnCodes error -match glob -result {*not a converter's record*}

test worst-1 {the worst SNDR is the least, in either order} -body {
    list [modelmeas::worst_sndr {58.1 61.0 55.2 60.3}] [modelmeas::worst_sndr {60.3 55.2 61.0 58.1}]
} -result {55.2 55.2}

test worst-2 {no figures, or a garbled one, fails} -body {
    list [catch {modelmeas::worst_sndr {}}] [catch {modelmeas::worst_sndr {58.1 nan?}}]
} -result {1 1}

# a flat histogram of 10 hits a code with one wide code (20) and one missing code (0)
proc hist {wide missing} {
    set h [lrepeat 1024 10]
    lset h 0 500
    lset h 1023 500
    lset h $wide 20
    lset h $missing 0
    return $h
}

test dnl-1 {a known histogram: DNL 1, INL 1, one missing code} -body {
    set r [modelmeas::dnl_inl [hist 100 101]]
    list [format %.3f [dict get $r dnl_lsb]] [format %.3f [dict get $r inl_lsb]] \
        [dict get $r missing_codes] [format %.1f [dict get $r hits_mean]]
} -result {1.000 1.000 1 10.0}

test dnl-2 {the worst DNL and INL in either order of the wide and the missing code} -body {
    set r [modelmeas::dnl_inl [hist 101 100]]
    list [format %.3f [dict get $r dnl_lsb]] [format %.3f [dict get $r inl_lsb]] [dict get $r missing_codes]
} -result {1.000 1.000 1}

test dnl-3 {the end codes do not count} -body {
    set h [lrepeat 1024 10]
    lset h 0 3
    lset h 1023 9000
    set r [modelmeas::dnl_inl $h]
    list [format %.3f [dict get $r dnl_lsb]] [dict get $r missing_codes]
} -result {0.000 0}

test dnl-4 {too few hits a code fails} -body {
    modelmeas::dnl_inl [lrepeat 1024 3]
} -returnCodes error -match glob -result {*at least 4 needed*}

test dnl-5 {a histogram of the wrong length, or a garbled count, fails} -body {
    set h [lrepeat 1024 10]
    lset h 300 x
    list [catch {modelmeas::dnl_inl [lrepeat 1000 10]}] [catch {modelmeas::dnl_inl $h}]
} -result {1 1}

test dnl-6 {the curve code by code: the wide code's DNL, INL stepping there and back at the missing one} -body {
    set r [modelmeas::dnl_inl_curve [hist 100 101]]
    set codes [dict get $r codes]
    set dnl [dict get $r dnl]
    set inl [dict get $r inl]
    list [llength $codes] [lindex $codes 0] [lindex $codes end] \
        [format %.3f [lindex $dnl 99]] [format %.3f [lindex $dnl 100]] \
        [format %.3f [lindex $inl 98]] [format %.3f [lindex $inl 99]] [format %.3f [lindex $inl 100]]
} -result {1022 1 1022 1.000 -1.000 0.000 1.000 0.000}

test hist-1 {codes outside 0 .. 1023 fail} -body {
    modelmeas::histogram {0 5 1024}
} -returnCodes error -match glob -result {*'1024' is not a 10-bit code*}

test agree-1 {the worst code difference, whichever side is the model} -body {
    list [modelmeas::agree {14 80 147 213} {14 80 146 215}] [modelmeas::agree {14 80 146 215} {14 80 147 213}]
} -result {2 2}

test agree-2 {lists of different lengths fail} -body {
    modelmeas::agree {14 80 147} {14 80}
} -returnCodes error -match glob -result {*3 model codes against 2*}

test codes-1 {a model run's code lines} -body {
    set c [modelmeas::read_codes [file join $cases model_codes_good.txt] 3]
    list [llength $c] [dict get [lindex $c 1] code] [dict get [lindex $c 2] done] [dict get [lindex $c 2] ovr]
} -result {3 14 0 1}

test codes-2 {a garbled line fails} -body {
    modelmeas::read_codes [file join $cases model_codes_garbled.txt] 2
} -returnCodes error -match glob -result {*line 2 does not parse*}

test codes-3 {a conversion out of order, or too few, fails} -body {
    list [catch {modelmeas::read_codes [file join $cases model_codes_order.txt] 2}] \
        [catch {modelmeas::read_codes [file join $cases model_codes_good.txt] 4}]
} -result {1 1}

test fit-1 {the delay law is recovered from races that follow it} -body {
    set races {}
    foreach v {0.00005 0.0001 0.0003 0.001 -0.001 0.003 0.01 0.03 0.1 0.3 0.7} {
        set a [expr {abs($v)}]
        set t [expr {7.4 + 2.4 * exp(-$a / 0.0562341325)}]
        if {$a < 0.0001} { set t [expr {$t + 0.3 * log(0.0001 / $a)}] }
        lappend races [list $v $t]
    }
    set law [modelmeas::fit_delay $races]
    list [format %.3f [dict get $law t_fs_ns]] [format %.3f [dict get $law t_span_ns]] \
        [format %.4f [dict get $law v_k_v]] [format %.3f [dict get $law tau_ns]] \
        [expr {[dict get $law err_ns] < 1e-6}]
} -result {7.400 2.400 0.0562 0.300 1}

test fit-2 {a race that never decided fails} -body {
    modelmeas::fit_delay {{0.001 9.7} {0.01 -1} {0.1 7.8} {0.7 7.5}}
} -returnCodes error -match glob -result {*has no delay*}

test figures-1 {a figure that a log does not print fails} -setup {
    set path [makeFile "noise_uv_rms = 355.5\nt_reset_ns = nan\n" figs.log]
} -body {
    list [dict get [modelmeas::figures $path {noise_uv_rms}] noise_uv_rms] \
        [catch {modelmeas::figures $path {t_reset_ns}}] [catch {modelmeas::figures $path {cu_ff}}]
} -cleanup {
    removeFile figs.log
} -result {355.5 1 1}

cleanupTests
