namespace eval modelmeas {
    variable lsb [expr {3.0 / 1024.0}]
    namespace export *
}

# figures printed as "name = number" in an ngspice log: a dict of the names asked for, the
# first value of each. A missing name or a value that is not a finite number is an error.
proc modelmeas::figures {path names} {
    set f [open $path r]
    set text [read $f]
    close $f
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {$name in $names && ![dict exists $found $name]} {
                if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                    error "modelmeas: $path: $name '$value' is not a number"
                }
                dict set found $name $value
            }
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "modelmeas: $path prints no $name"
        }
    }
    return $found
}

# The model bench's code lines, one a period:
#   conv K t_fall_s T code C done 0|1 ovr 0|1 t_conv_ns T
# Returns a list of dicts (k t_fall code done ovr t_conv). A line that does not parse, a
# conversion out of order or fewer than $need conversions is an error.
proc modelmeas::read_codes {path need} {
    if {![file exists $path]} {
        error "modelmeas: code file '$path' does not exist"
    }
    set f [open $path r]
    set lines [split [read $f] "\n"]
    close $f
    set convs {}
    set n 0
    set pat {^conv (\d+) t_fall_s (\S+) code (\d+) done ([01]) ovr ([01]) t_conv_ns (\S+)$}
    foreach line $lines {
        incr n
        set line [string trim $line]
        if {$line eq ""} { continue }
        if {![regexp $pat $line -> k tf code done ovr tc]} {
            error "modelmeas: $path line $n does not parse: '$line'"
        }
        if {![string is double -strict $tf] || ![string is double -strict $tc]} {
            error "modelmeas: $path line $n: a time is not a number: '$line'"
        }
        if {$code > 1023} {
            error "modelmeas: $path line $n: code $code is not a 10-bit code"
        }
        if {$k != [llength $convs] + 1} {
            error "modelmeas: $path line $n: conversion $k out of order"
        }
        lappend convs [dict create k $k t_fall $tf code $code done $done ovr $ovr t_conv $tc]
    }
    if {[llength $convs] < $need} {
        error "modelmeas: $path holds [llength $convs] conversions, $need needed"
    }
    return $convs
}

# in-place radix-2 FFT of a list of real samples; returns the power of bins 0 .. N/2
proc modelmeas::power_spectrum {samples} {
    set n [llength $samples]
    if {$n < 4 || ($n & ($n - 1)) != 0} {
        error "modelmeas: a record of $n samples is not a power of two"
    }
    set bits 0
    while {(1 << $bits) < $n} { incr bits }
    set re [lrepeat $n 0.0]
    set im [lrepeat $n 0.0]
    for {set i 0} {$i < $n} {incr i} {
        set r 0
        for {set b 0} {$b < $bits} {incr b} {
            if {$i & (1 << $b)} { set r [expr {$r | (1 << ($bits - 1 - $b))}] }
        }
        lset re $r [expr {double([lindex $samples $i])}]
    }
    for {set size 2} {$size <= $n} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        set step [expr {-6.283185307179586 / $size}]
        for {set j 0} {$j < $half} {incr j} {
            set wr [expr {cos($step * $j)}]
            set wi [expr {sin($step * $j)}]
            for {set s $j} {$s < $n} {incr s $size} {
                set t [expr {$s + $half}]
                set xr [lindex $re $t]
                set xi [lindex $im $t]
                set pr [expr {$wr * $xr - $wi * $xi}]
                set pi [expr {$wr * $xi + $wi * $xr}]
                set ur [lindex $re $s]
                set ui [lindex $im $s]
                lset re $s [expr {$ur + $pr}]
                lset im $s [expr {$ui + $pi}]
                lset re $t [expr {$ur - $pr}]
                lset im $t [expr {$ui - $pi}]
            }
        }
    }
    set p {}
    for {set k 0} {$k <= $n / 2} {incr k} {
        lappend p [expr {[lindex $re $k] ** 2 + [lindex $im $k] ** 2}]
    }
    return $p
}

# SNDR of a coherent record (rectangular window): the signal bin's power against every other
# bin from 1 to N/2. The signal bin must hold the largest power.
proc modelmeas::sndr_db {codes bin} {
    set n [llength $codes]
    foreach c $codes {
        if {![string is double -strict $c]} {
            error "modelmeas: sample '$c' is not a number"
        }
    }
    if {$bin < 1 || $bin >= $n / 2} {
        error "modelmeas: signal bin $bin is outside 1 .. [expr {$n / 2 - 1}]"
    }
    set p [power_spectrum $codes]
    set signal [lindex $p $bin]
    set rest 0.0
    set top 0
    for {set k 1} {$k <= $n / 2} {incr k} {
        if {[lindex $p $k] > [lindex $p $top] || $top == 0} { set top $k }
        if {$k != $bin} { set rest [expr {$rest + [lindex $p $k]}] }
    }
    if {$top != $bin} {
        error "modelmeas: the largest bin is $top, not the signal's $bin"
    }
    # 150 dB: beyond any 10-bit record, only round-off
    if {$rest <= $signal * 1e-15} {
        error "modelmeas: no noise or distortion at all: not a converter's record"
    }
    return [expr {10.0 * log10($signal / $rest)}]
}

# the worst (least) of a list of SNDR figures, whatever their order
proc modelmeas::worst_sndr {values} {
    if {[llength $values] == 0} {
        error "modelmeas: no SNDR figures"
    }
    set worst [lindex $values 0]
    foreach v $values {
        if {![string is double -strict $v]} {
            error "modelmeas: SNDR '$v' is not a number"
        }
        if {$v < $worst} { set worst $v }
    }
    return $worst
}

# hits of each code 0 .. 1023
proc modelmeas::histogram {codes} {
    set h [lrepeat 1024 0]
    foreach c $codes {
        if {![string is integer -strict $c] || $c < 0 || $c > 1023} {
            error "modelmeas: '$c' is not a 10-bit code"
        }
        lset h $c [expr {[lindex $h $c] + 1}]
    }
    return $h
}

# DNL and INL of a ramp histogram (uniform input over the range), code by code: codes 1 .. 1022,
# whose widths are whole. DNL_k = h_k / mean - 1; INL_k = the sum of DNL_1 .. DNL_k, the error of
# code k's upper transition against the line through the end transitions. Returns the lists
# codes, dnl and inl, and hits_mean. A histogram with fewer than 4 hits a code on average cannot
# give a DNL.
proc modelmeas::dnl_inl_curve {hist} {
    if {[llength $hist] != 1024} {
        error "modelmeas: a histogram has 1024 codes, not [llength $hist]"
    }
    set total 0
    for {set k 1} {$k <= 1022} {incr k} {
        set hk [lindex $hist $k]
        if {![string is integer -strict $hk] || $hk < 0} {
            error "modelmeas: code $k's hits '$hk' is not a count"
        }
        incr total $hk
    }
    set mean [expr {$total / 1022.0}]
    if {$mean < 4} {
        error "modelmeas: [format %.2f $mean] hits a code on average, at least 4 needed"
    }
    set codes {}
    set dnl {}
    set inl {}
    set sum 0.0
    for {set k 1} {$k <= 1022} {incr k} {
        set d [expr {[lindex $hist $k] / $mean - 1.0}]
        set sum [expr {$sum + $d}]
        lappend codes $k
        lappend dnl $d
        lappend inl $sum
    }
    return [dict create codes $codes dnl $dnl inl $inl hits_mean $mean]
}

# the worst |DNL| and |INL| of a ramp histogram, its missing codes (no hits) among 1 .. 1022
proc modelmeas::dnl_inl {hist} {
    set curve [modelmeas::dnl_inl_curve $hist]
    set dnl_max 0.0
    set inl_max 0.0
    set missing 0
    foreach k [dict get $curve codes] d [dict get $curve dnl] i [dict get $curve inl] {
        if {[lindex $hist $k] == 0} { incr missing }
        if {abs($d) > $dnl_max} { set dnl_max [expr {abs($d)}] }
        if {abs($i) > $inl_max} { set inl_max [expr {abs($i)}] }
    }
    return [dict create dnl_lsb $dnl_max inl_lsb $inl_max missing_codes $missing \
        hits_mean [dict get $curve hits_mean]]
}

# worst |model - transistor| over codes paired by position
proc modelmeas::agree {model transistor} {
    if {[llength $model] != [llength $transistor] || [llength $model] == 0} {
        error "modelmeas: [llength $model] model codes against [llength $transistor] transistor codes"
    }
    set worst 0
    foreach m $model t $transistor {
        if {![string is integer -strict $m] || ![string is integer -strict $t]} {
            error "modelmeas: codes '$m' and '$t' are not both integers"
        }
        set e [expr {abs($m - $t)}]
        if {$e > $worst} { set worst $e }
    }
    return $worst
}

# The decision delay law of model/cmp_model.sv, from races {v t_ns} at effective inputs v
# (input less offset):
#   t = t_fs + t_span exp(-|v| / v_k), plus tau ln(v_min / |v|) below v_min
# v_min is the second-least |v|; t_fs and t_span by least squares over the races from v_min up,
# v_k by search over 1 mV .. 1 V; tau from the least race's excess over that (never negative).
# Returns a dict: t_fs_ns t_span_ns v_k_v tau_ns v_min_v err_ns (the worst misfit).
proc modelmeas::fit_delay {pairs} {
    set races {}
    foreach pair $pairs {
        lassign $pair v t
        if {![string is double -strict $v] || ![string is double -strict $t] || $t <= 0} {
            error "modelmeas: race '$pair' has no delay"
        }
        if {$v == 0.0} {
            error "modelmeas: race '$pair' at zero effective input"
        }
        lappend races [list [expr {abs($v)}] $t]
    }
    if {[llength $races] < 4} {
        error "modelmeas: [llength $races] races cannot fit a delay law"
    }
    set races [lsort -real -index 0 $races]
    lassign [lindex $races 0] v1 t1
    set v_min [lindex $races 1 0]
    set upper [lrange $races 1 end]
    set best {}
    for {set i 0} {$i <= 60} {incr i} {
        set vk [expr {1e-3 * pow(10.0, $i / 20.0)}]
        set n 0
        set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
        foreach r $upper {
            lassign $r v t
            set x [expr {exp(-$v / $vk)}]
            incr n
            set sx [expr {$sx + $x}]
            set sy [expr {$sy + $t}]
            set sxx [expr {$sxx + $x * $x}]
            set sxy [expr {$sxy + $x * $t}]
        }
        set den [expr {$n * $sxx - $sx * $sx}]
        if {$den <= 1e-12} { continue }
        set span [expr {($n * $sxy - $sx * $sy) / $den}]
        set t_fs [expr {($sy - $span * $sx) / $n}]
        set sse 0.0
        foreach r $upper {
            lassign $r v t
            set sse [expr {$sse + ($t_fs + $span * exp(-$v / $vk) - $t) ** 2}]
        }
        if {$best eq "" || $sse < [lindex $best 0]} {
            set best [list $sse $t_fs $span $vk]
        }
    }
    if {$best eq ""} {
        error "modelmeas: the races do not fit a delay law"
    }
    lassign $best - t_fs span vk
    set tau [expr {($t1 - $t_fs - $span * exp(-$v1 / $vk)) / log($v_min / $v1)}]
    if {$tau < 0.0 || $v1 == $v_min} { set tau 0.0 }
    set err 0.0
    foreach r $races {
        lassign $r v t
        set m [expr {$t_fs + $span * exp(-$v / $vk)}]
        if {$v < $v_min} { set m [expr {$m + $tau * log($v_min / $v)}] }
        set err [expr {max($err, abs($m - $t))}]
    }
    return [dict create t_fs_ns $t_fs t_span_ns $span v_k_v $vk tau_ns $tau v_min_v $v_min err_ns $err]
}
