# tcltest of the sequencer in the loop: tests/cases/seq_ideal.sp (the real rtl/sar_ctrl.sv
# through d_cosim, the real spice/partdsar.spice and spice/sar_seq.spice, ideal analog
# stand-ins) run in plain ngspice at 1.8 V / 1.5 V and the kit's tt models, which
# partdsar.spice's input and output cells (sky130_fd_sc_hd) need. The deck is copied with its
# .include paths and $ROOT written out (what signoff does for its own decks).
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]

# One copy of the deck in build/tests/<name>, with the patch (if any) applied to its copy of
# sar_seq.spice. Returns the ngspice run's channel, started with the library preload (if any) in
# LD_PRELOAD.
proc start_seq_ideal {name {preload {}} {patch {}}} {
    global root
    set dir [file join $root build tests $name]
    file delete -force $dir
    file mkdir $dir
    set f [open [file join $root tests cases seq_ideal.sp] r]
    set lines [split [read $f] "\n"]
    close $f
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set: the kit's cells are needed" }
    set sky [file join $::env(PDK_ROOT) sky130A]
    set out [list [lindex $lines 0] ".param vdd=1.8" ".param vref=1.5" \
        ".lib [file join $sky libs.tech ngspice sky130.lib.spice] tt" \
        ".include [file join $sky libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]"]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> path]} {
            set line ".include [file join $dir [file tail $path]]"
        }
        lappend out $line
    }
    set f [open [file join $dir seq_ideal.sp] w]
    puts $f [string map [list {$ROOT} $root] [join $out "\n"]]
    close $f
    # The included parents carry $ROOT: copy them with it written out.
    foreach inc {benches/fixture.sp spice/partdsar.spice spice/sar_seq.spice} {
        set f [open [file join $root $inc] r]; set t [read $f]; close $f
        set g [open [file join $dir [file tail $inc]] w]
        puts -nonewline $g [string map [list {$ROOT} $root] $t]; close $g
    }
    if {$patch ne ""} {
        exec patch --batch --forward --no-backup-if-mismatch [file join $dir sar_seq.spice] \
            < $patch 2>@1
    }
    set f [open [file join $dir .spiceinit] w]
    puts $f "set num_threads=1\nset ngbehavior=hsa"
    close $f
    set prefix [expr {$preload eq "" ? "" : "LD_PRELOAD=$preload "}]
    open "|sh -c {cd $dir && ${prefix}ngspice -b seq_ideal.sp 2>&1}" r
}

# The run's figures seq_*, once ngspice has ended; its output is kept in seq_ideal.log.
proc finish_seq_ideal {name chan} {
    global root
    set log [read $chan]
    set rc [catch {close $chan} msg]
    set path [file join $root build tests $name seq_ideal.log]
    set f [open $path w]; puts $f $log; close $f
    if {$rc} { error "ngspice failed: $msg; see $path" }
    set fig {}
    foreach line [split $log "\n"] {
        if {[regexp {^\s*(seq_\w+)\s*=\s*(\S+)} $line -> n v]} { dict set fig $n $v }
    }
    if {![dict exists $fig seq_err_codes]} { error "no seq_err_codes in $path" }
    return $fig
}

# A heap whose unset bytes read {ONE, STRONG} as XSPICE digital values (tests/cases/realloc_fill.c).
proc build_heap_fill {} {
    global root
    set so [file join $root build tests realloc_fill.so]
    file mkdir [file dirname $so]
    exec gcc -shared -fPIC -O2 -Wall -o $so [file join $root tests cases realloc_fill.c] 2>@1
    return $so
}

# The three runs side by side: the deck as it is, on that heap, and on that heap with the
# deliberate test bug tests/cases/unprimed.patch (no priming pulses), which shows that the heap
# does drop the outputs' first rises.
set unprimed [file join $root tests cases unprimed.patch]
set start_failed [catch {
    exec make -s -C $root cosim 2>@1
    set heap [build_heap_fill]
    set runs [dict create seq_ideal [start_seq_ideal seq_ideal] \
        seq_heap [start_seq_ideal seq_heap $heap] \
        seq_heap_unprimed [start_seq_ideal seq_heap_unprimed $heap $unprimed]]
} start_error]

proc result {name} {
    if {$::start_failed} { error "the runs did not start: $::start_error" }
    finish_seq_ideal $name [dict get $::runs $name]
}

# VALID at VDD/2 to the input of B's output cell at VDD/2, as sar_seq.spice models it: the input
# bridge, the d_cosim step, the path's gate and half the output bridge's edge
proc modelled_valid_b_ns {} {
    set f [open [file join $::root spice sar_seq.spice] r]
    set text [read $f]
    close $f
    set n {([0-9.]+)n}
    foreach {name pattern} [list in "\\.model seq_in adc_bridge\[^\n\]*rise_delay=$n" \
            step "\\.model seq_cosim d_cosim\[^\n\]*delay=$n" \
            gate "\\.model seq_b d_and rise_delay=$n" \
            edge "\\.model seq_out dac_bridge\[^\n\]*\n\\+\[^\n\]*t_rise=$n"] {
        if {![regexp $pattern $text -> value]} { error "sar_seq.spice: no $name delay" }
        set t($name) $value
    }
    expr {$t(in) + $t(step) + $t(gate) + $t(edge) / 2.0}
}

test seq-ideal {six conversions with ideal analog blocks: every code exact, each within 1 us, VALID to B as modelled plus the output cell} -body {
    set fig [result seq_ideal]
    set cell_ns [expr {[dict get $fig seq_valid_b_ns] - [modelled_valid_b_ns]}]
    list [dict get $fig seq_err_codes] [expr {[dict get $fig seq_conv_ns] <= 1000}] \
        [expr {$cell_ns > 0 && $cell_ns < 0.5}]
} -result {0 1 1}

test seq-heap {on a heap that leaves ONE wherever realloc leaves memory unset, every code exact} -body {
    dict get [result seq_heap] seq_err_codes
} -result 0

test seq-heap-unprimed {on that heap without the priming pulses the outputs' first rises are lost: codes wrong} -body {
    expr {[dict get [result seq_heap_unprimed] seq_err_codes] > 0}
} -result 1

cleanupTests
