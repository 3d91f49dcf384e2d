# datasheet_plots.tcl: draws the datasheet's curves (doc/ds-*.png) from a signoff run's folder
# with gnuplot, each titled with the run that made it. Any missing file, unreadable line or
# gnuplot error exits 1.
# Usage: tclsh tcl/datasheet_plots.tcl RUN_DIR "RUN NAME" WORK_DIR PNG_DIR
set here [file dirname [file normalize [info script]]]
source [file join $here modelmeas.tcl]
source [file join $here adcmeas.tcl]
source [file join $here results.tcl]

lassign $argv run name work png
if {$png eq ""} {
    puts stderr "usage: tclsh tcl/datasheet_plots.tcl RUN_DIR \"RUN NAME\" WORK_DIR PNG_DIR"
    exit 1
}
set corners {tt ss_cold ff_hot}
file mkdir $work $png

proc read_text {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

proc write_dat {path lines} {
    set f [open $path w]
    puts $f [join $lines "\n"]
    close $f
}

# the worst corner of a row, from values.csv
proc worst_corner {values row pick} {
    set best ""
    foreach entry $values {
        lassign $entry r where value
        if {$r ne $row} { continue }
        if {$best eq "" || ($pick eq "min" ? $value < $bestv : $value > $bestv)} {
            set best $where
            set bestv $value
        }
    }
    if {$best eq ""} { error "values.csv holds no row $row" }
    return $best
}

set values [results::read_values [read_text [file join $run spec values.csv]]]
set spec [file join $run spec]
set lsb [expr {3.0 / 1024.0}]
set plots {}

# the 16 ramp codes against ideal, each corner, from the ramp bench's runs
foreach c $corners {
    set rows {}
    foreach conv [adcmeas::read_parts [file join $spec ramp $c] [adcmeas::runs ramp_adc]] {
        set vd [dict get $conv vd]
        set x [expr {($vd + 1.5) / $lsb}]
        lappend rows "$vd [expr {[dict get $conv code] - $x}]"
    }
    write_dat [file join $work ramp_$c.dat] $rows
}
lappend plots ramp [subst {
set title "Whole ADC on transistors, the 16 ramp codes against ideal ($name)"
set xlabel "differential input at the sampling instant (V)"
set ylabel "code - ideal (LSB)"
set yrange \[-1.2:1.2\]
plot "$work/ramp_tt.dat" u 1:2 w lp pt 7 t "tt", "$work/ramp_ss_cold.dat" u 1:2 w lp pt 5 t "ss_cold", \\
     "$work/ramp_ff_hot.dat" u 1:2 w lp pt 9 t "ff_hot", 0.5 w l lc "gray" dt 2 t "quantisation", -0.5 w l lc "gray" dt 2 notitle
}]

# DNL and INL of the model's code sweep at the corner of the worst DNL
set dnl_corner [worst_corner $values dnl_stretch max]
set codes [lmap c [modelmeas::read_codes [file join $spec model $dnl_corner sweep_1.codes] 1000] {dict get $c code}]
set curve [modelmeas::dnl_inl_curve [modelmeas::histogram $codes]]
set rows {}
foreach k [dict get $curve codes] d [dict get $curve dnl] i [dict get $curve inl] { lappend rows "$k $d $i" }
write_dat [file join $work linearity.dat] $rows
lappend plots linearity [subst {
set title "Model, code sweep at $dnl_corner, seed 1 ($name)"
set xlabel "code"
set ylabel "LSB"
set xrange \[0:1023\]
plot "$work/linearity.dat" u 1:2 w l t "DNL", "$work/linearity.dat" u 1:3 w l lw 2 t "INL"
}]

# the output spectrum of the model's SNDR record at the corner of the worst SNDR
set sndr_corner [worst_corner $values sndr min]
set codes [lmap c [modelmeas::read_codes [file join $spec model $sndr_corner sine_1.codes] 2048] {dict get $c code}]
set codes [lrange $codes end-2047 end]
set power [modelmeas::power_spectrum $codes]
set peak [tcl::mathfunc::max {*}[lrange $power 1 end]]
set rows {}
set k 0
foreach p $power {
    if {$k > 0} { lappend rows "[expr {$k * 1e3 / 2048}] [expr {10 * log10(max($p, 1e-30) / $peak)}]" }
    incr k
}
write_dat [file join $work spectrum.dat] $rows
lappend plots spectrum [subst {
set title "Model, 101 kHz at -0.5 dBFS, $sndr_corner, seed 1, 2048 points, no window ($name)"
set xlabel "frequency (kHz)"
set ylabel "power against the signal (dB)"
set yrange \[-140:5\]
plot "$work/spectrum.dat" u 1:2 w l notitle
}]

# offset before and after the trim search over the mismatch samples
set by {}
set counts {}
foreach c $corners {
    set rows {}
    foreach entry $values {
        lassign $entry row where value
        if {![regexp "^$c sample (\[0-9\]+)\$" $where -> n]} { continue }
        dict set by $c $n $row $value
    }
    if {![dict exists $by $c]} { error "values.csv holds no mismatch samples at $c" }
    foreach n [lsort -integer [dict keys [dict get $by $c]]] {
        set s [dict get $by $c $n]
        if {![dict exists $s cmp_offset_raw] || ![dict exists $s cmp_offset]} {
            error "sample $n at $c lacks an offset before or after trim"
        }
        lappend rows "$n [dict get $s cmp_offset_raw] [dict get $s cmp_offset]"
    }
    write_dat [file join $work offset_$c.dat] $rows
    lappend counts [llength $rows]
}
set n_samples [tcl::mathfunc::min {*}$counts]
lappend plots offset [subst {
set title "Extracted comparator, |offset| over $n_samples mismatch samples a corner ($name)"
set xlabel "sample"
set ylabel "|offset| (mV)"
plot "$work/offset_tt.dat" u 1:2 w p pt 6 lc 1 t "tt, before trim", "$work/offset_tt.dat" u 1:3 w p pt 7 lc 1 t "tt, after", \\
     "$work/offset_ss_cold.dat" u 1:2 w p pt 4 lc 2 t "ss_cold, before", "$work/offset_ss_cold.dat" u 1:3 w p pt 5 lc 2 t "ss_cold, after", \\
     "$work/offset_ff_hot.dat" u 1:2 w p pt 8 lc 3 t "ff_hot, before", "$work/offset_ff_hot.dat" u 1:3 w p pt 9 lc 3 t "ff_hot, after", \\
     2 w l lc "red" dt 2 t "limit after trim"
}]

# decision time against input, each corner
foreach c $corners {
    set rows {}
    foreach line [split [read_text [file join $spec model $c model_decide.log]] "\n"] {
        if {[regexp {^race ([0-9]+) vd_v (\S+) t_ns (\S+) dec [01]$} $line -> k v t] && $v > 0} {
            lappend rows "[expr {$v * 1e3}] $t"
        }
    }
    if {[llength $rows] < 5} { error "model_decide.log at $c holds [llength $rows] races at a positive input" }
    write_dat [file join $work decide_$c.dat] [lsort -real -index 0 $rows]
}
lappend plots decision [subst {
set title "Extracted comparator, race start to VALID ($name)"
set xlabel "differential input (mV)"
set ylabel "decision time (ns)"
set logscale x
plot "$work/decide_tt.dat" u 1:2 w lp pt 7 t "tt", "$work/decide_ss_cold.dat" u 1:2 w lp pt 5 t "ss_cold", \\
     "$work/decide_ff_hot.dat" u 1:2 w lp pt 9 t "ff_hot"
}]

foreach {plot body} $plots {
    set script [file join $work $plot.gp]
    write_dat $script [list "set terminal pngcairo size 720,420 font \"sans,9\" noenhanced" \
                           "set output \"[file join $png ds-$plot.png]\"" "set grid" "set key outside right" $body]
    if {[catch {exec gnuplot $script 2>@1} msg]} {
        puts stderr "datasheet_plots: gnuplot failed on $script: $msg"
        exit 1
    }
    puts "wrote [file join $png ds-$plot.png]"
}
