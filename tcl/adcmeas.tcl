# LSB = 3 V / 1024; conv_time runs from the clock's rising edge that starts a period's sample to
# DONE rising
namespace eval adcmeas {
    variable vref 1.5
    variable lsb [expr {3.0 / 1024.0}]
    namespace export *
}

# x = (Vd + 1.5) / LSB: where a sampled input lies on the code axis.
proc adcmeas::x_of {vd} {
    variable lsb
    return [expr {($vd + 1.5) / $lsb}]
}

# The ideal code: the integer nearest x, within the 10-bit range.
proc adcmeas::ideal_code {vd} {
    set c [expr {int(floor([x_of $vd] + 0.5))}]
    if {$c < 0} { return 0 }
    if {$c > 1023} { return 1023 }
    return $c
}

# Signed error of a code against its sampled input, in LSB (code - x); the rows judge its
# magnitude, so a perfect quantiser errs by at most 0.5.
proc adcmeas::code_error {code vd} {
    return [expr {$code - [x_of $vd]}]
}

# The DAC's differential top-node voltage for trial code b (architecture.md, "DAC"):
# TOPP - TOPN = (32/33) (-Vd + VREF (1023 - 2 b) / 1024).
proc adcmeas::dac_diff {vd b} {
    variable vref
    return [expr {(32.0 / 33.0) * (-$vd + $vref * (1023 - 2 * $b) / 1024.0)}]
}

# The ideal conversion: the one-hot pointer walks bits 9..0, the trial code is R | pointer,
# DEC = 1 (TOPP above TOPN) keeps the trial bit, and D = ~R. This is the charge calculation of
# the array (DR1): on a dense ramp |D - x| must stay within 0.5 LSB.
proc adcmeas::sar_ideal {vd} {
    set r 0
    for {set k 9} {$k >= 0} {incr k -1} {
        set trial [expr {$r | (1 << $k)}]
        if {[dac_diff $vd $trial] > 0} {
            set r $trial
        }
    }
    return [expr {1023 - $r}]
}

# Read the conversion lines of a run log, one a conversion:
#   conv K t_rise_s T1 t_fall_s T2 vd_v V t_done_s T3 code C
# Returns a list of dicts (k t_rise t_fall vd t_done code), in order. A missing file, a line that
# does not parse, a repeated or missing index or fewer than $need conversions is an error, never
# a padded or zero result.
proc adcmeas::read_run {path {need 16}} {
    if {![file exists $path]} {
        error "adcmeas: run file '$path' does not exist"
    }
    set f [open $path r]
    set lines [split [read $f] "\n"]
    close $f
    set convs {}
    set n 0
    foreach line $lines {
        incr n
        set line [string trim $line]
        if {![string match "conv *" $line]} { continue }
        set pat {^conv (\d+) t_rise_s (\S+) t_fall_s (\S+) vd_v (\S+) t_done_s (\S+) code (\S+)$}
        if {![regexp $pat $line -> k tr tf vd td code]} {
            error "adcmeas: $path line $n does not parse: '$line'"
        }
        foreach {name v} [list t_rise_s $tr t_fall_s $tf vd_v $vd t_done_s $td] {
            if {![string is double -strict $v]} {
                error "adcmeas: $path line $n: $name '$v' is not a number"
            }
        }
        if {![string is integer -strict $code] || $code < 0 || $code > 1023} {
            error "adcmeas: $path line $n: code '$code' is not a 10-bit code"
        }
        if {$k != [llength $convs] + 1} {
            error "adcmeas: $path line $n: conversion $k out of order (expected [expr {[llength $convs] + 1}])"
        }
        if {$td <= $tr} {
            error "adcmeas: $path line $n: conversion $k ends at $td, not after its start $tr"
        }
        lappend convs [dict create k $k t_rise $tr t_fall $tf vd $vd t_done $td code $code]
    }
    if {[llength $convs] < $need} {
        error "adcmeas: $path holds [llength $convs] conversions, $need needed"
    }
    return $convs
}

# Judge a run: per-conversion ideal code and signed error, the worst |error| and the
# longest conversion time. Returns a dict: rows (list of dicts), code_err_lsb, conv_time_ns.
proc adcmeas::judge {convs} {
    if {[llength $convs] == 0} {
        error "adcmeas: no conversions to judge"
    }
    set worst_err -1.0
    set worst_t -1.0
    set rows {}
    foreach c $convs {
        set vd [dict get $c vd]
        set code [dict get $c code]
        set err [code_error $code $vd]
        set tc [expr {([dict get $c t_done] - [dict get $c t_rise]) * 1e9}]
        if {abs($err) > $worst_err} { set worst_err [expr {abs($err)}] }
        if {$tc > $worst_t} { set worst_t $tc }
        lappend rows [dict create k [dict get $c k] vd $vd x [x_of $vd] \
            ideal [ideal_code $vd] code $code err $err conv_ns $tc]
    }
    return [dict create rows $rows code_err_lsb $worst_err conv_time_ns $worst_t]
}

# The report a whole-ADC bench prints: one line a code, then the figures.
proc adcmeas::report {result {prefix ""}} {
    set out {}
    lappend out [format "%-4s %10s %9s %6s %6s %8s %9s" k vd_mV x ideal code err_lsb conv_ns]
    foreach r [dict get $result rows] {
        lappend out [format "%-4d %10.3f %9.3f %6d %6d %+8.3f %9.1f" [dict get $r k] \
            [expr {[dict get $r vd] * 1e3}] [dict get $r x] [dict get $r ideal] \
            [dict get $r code] [dict get $r err] [dict get $r conv_ns]]
    }
    lappend out [format "%scode_err_lsb = %.4f" $prefix [dict get $result code_err_lsb]]
    lappend out [format "%sconv_time_ns = %.2f" $prefix [dict get $result conv_time_ns]]
    return [join $out "\n"]
}

# Two ramps over the same sampled levels (conversion k and k + n share one Vd), the second at
# twice the slope: each judged alone, and the tracking lag as the second's signed error less
# the first's, code by code (its mean is the lag at the first ramp's slope).
proc adcmeas::slopes {convs n} {
    if {[llength $convs] != 2 * $n} {
        error "adcmeas: [llength $convs] conversions, 2 x $n needed for two slopes"
    }
    set slow [judge [lrange $convs 0 [expr {$n - 1}]]]
    set fast [judge [lrange $convs $n end]]
    set sum 0.0
    set worst 0.0
    foreach a [dict get $slow rows] b [dict get $fast rows] {
        if {abs([dict get $a vd] - [dict get $b vd]) > 1e-4} {
            error "adcmeas: conversions [dict get $a k] and [dict get $b k] sampled different levels"
        }
        set d [expr {[dict get $b err] - [dict get $a err]}]
        set sum [expr {$sum + $d}]
        if {abs($d) > abs($worst)} { set worst $d }
    }
    return [dict create slow $slow fast $fast lag_mean_lsb [expr {$sum / $n}] lag_worst_lsb $worst]
}

# A whole-ADC deck's 16 conversions in two runs of 8, side by side: 18 us of simulated time
# against 17.5 us in one run (each run after the first repeats one conversion), for half the
# time; four runs of 4 would cost 25 us. $RAMP_PARTS (1, 2, 4, 8 or 16) sets another count where
# the machine is idle but for the bench (bench model's run for a planted fault).
proc adcmeas::ramp_parts {} {
    global env
    if {![info exists env(RAMP_PARTS)]} {
        return 2
    }
    if {$env(RAMP_PARTS) ni {1 2 4 8 16}} {
        error "RAMP_PARTS is '$env(RAMP_PARTS)', not 1, 2, 4, 8 or 16"
    }
    return $env(RAMP_PARTS)
}

# The runs of whole-ADC deck DECK (adcmeas::parts), each {NAME PARAMS SHIFT LEAD}, with the
# window of extremes and averages opened after its warm-up. Benches ramp, model and ramp_slopes
# ask for the same ramp_adc runs at a corner, which benchdeck::side_by_side then simulates once.
proc adcmeas::runs {deck} {
    lmap run [adcmeas::parts $deck 16 [adcmeas::ramp_parts]] {
        lassign $run name params shift lead
        dict set params twin [expr {1.5 + $lead}]u
        list $name $params $shift $lead
    }
}

# RUNS of DECK as benchdeck::side_by_side takes them: KLU, since the runs are judged by their
# codes and window figures
proc adcmeas::specs {deck runs} {
    lmap run $runs {
        lassign $run name params
        list $name $deck $params {{.options klu}}
    }
}

# The conversions of runs over parts of one ramp, each given as {CONVS SHIFT}, its conversions
# and its start in the ramp's time (s): numbered on and shifted onto the ramp's time axis.
proc adcmeas::join_runs {runs} {
    set convs {}
    foreach run $runs {
        lassign $run part shift
        foreach c $part {
            foreach key {t_rise t_fall t_done} {
                dict set c $key [expr {[dict get $c $key] + $shift}]
            }
            dict set c k [expr {[llength $convs] + 1}]
            lappend convs $c
        }
    }
    return $convs
}

# The runs that split a ramp of NCONV conversions into PARTS, each {NAME PARAMS SHIFT LEAD}: every
# run after the first starts one conversion early, so that its first measured conversion follows
# a conversion of the ramp as in one whole run (not its own warm-up conversion); that lead
# conversion is left out (LEAD 1).
proc adcmeas::parts {deck nconv parts} {
    set each [expr {$nconv / $parts}]
    if {$each * $parts != $nconv} {
        error "adcmeas: $nconv conversions do not split into $parts equal runs"
    }
    set runs {}
    for {set p 0} {$p < $parts} {incr p} {
        set lead [expr {$p > 0}]
        set start [expr {$each * $p - $lead}]
        lappend runs [list ${deck}_$p [list nconv [expr {$each + $lead}] tshift ${start}u] \
            [expr {$start * 1e-6}] $lead]
    }
    return $runs
}

# The conversions of the runs that adcmeas::parts made, read from DIR/NAME.log and joined.
proc adcmeas::read_parts {dir runs} {
    set joined {}
    foreach run $runs {
        lassign $run name params shift lead
        set part [read_run [file join $dir $name.log] [dict get $params nconv]]
        lappend joined [list [lrange $part $lead end] $shift]
    }
    join_runs $joined
}
