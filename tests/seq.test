# tcltest of the sequencer in the loop: tests/cases/seq_ideal.sp (the real rtl/sar_ctrl.sv through
# d_cosim, the real spice/partdsar.spice, ideal analog stand-ins) run in plain ngspice at
# 1.8 V / 1.5 V and the kit's tt models, which partdsar.spice's input and output cells
# (sky130_fd_sc_hd) need. The deck is copied with its .include paths and $ROOT written out (what
# signoff does for its own decks).
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]

proc run_seq_ideal {} {
    global root
    if {[catch {exec make -s -C $root cosim 2>@1} msg]} {
        error "make cosim failed: $msg"
    }
    set dir [file join $root build tests seq_ideal]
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
            set line ".include [file join $root $path]"
        }
        lappend out $line
    }
    set deck [file join $dir seq_ideal.sp]
    set f [open $deck w]
    puts $f [string map [list {$ROOT} $root] [join $out "\n"]]
    close $f
    # The included parents carry $ROOT too: copy them with it written out.
    foreach inc {benches/fixture.sp spice/partdsar.spice} {
        set f [open [file join $root $inc] r]; set t [read $f]; close $f
        set g [open [file join $dir [file tail $inc]] w]
        puts -nonewline $g [string map [list {$ROOT} $root] $t]; close $g
    }
    set f [open $deck r]; set t [read $f]; close $f
    set t [string map [list [file join $root benches fixture.sp] [file join $dir fixture.sp] \
        [file join $root spice partdsar.spice] [file join $dir partdsar.spice]] $t]
    set f [open $deck w]; puts -nonewline $f $t; close $f
    set f [open [file join $dir .spiceinit] w]
    puts $f "set num_threads=1\nset ngbehavior=hsa"
    close $f
    set rc [catch {exec sh -c "cd $dir && ngspice -b seq_ideal.sp" 2>@1} log]
    set f [open [file join $dir seq_ideal.log] w]; puts $f $log; close $f
    if {$rc} { error "ngspice failed; see [file join $dir seq_ideal.log]" }
    set fig {}
    foreach line [split $log "\n"] {
        if {[regexp {^\s*(seq_\w+)\s*=\s*(\S+)} $line -> n v]} { dict set fig $n $v }
    }
    return $fig
}

# VALID at VDD/2 to the input of B's output cell at VDD/2, as partdsar.spice models it: the input
# bridge, the d_cosim step, the path's buffer and half the output bridge's edge
proc modelled_valid_b_ns {} {
    set f [open [file join $::root spice partdsar.spice] r]
    set text [read $f]
    close $f
    set n {([0-9.]+)n}
    foreach {name pattern} [list in "\\.model seq_in adc_bridge\[^\n\]*rise_delay=$n" \
            step "\\.model seq_cosim d_cosim\[^\n\]*delay=$n" \
            buffer "\\.model seq_b d_buffer rise_delay=$n" \
            edge "\\.model seq_out dac_bridge\[^\n\]*\n\\+\[^\n\]*t_rise=$n"] {
        if {![regexp $pattern $text -> value]} { error "partdsar.spice: no $name delay" }
        set t($name) $value
    }
    expr {$t(in) + $t(step) + $t(buffer) + $t(edge) / 2.0}
}

test seq-ideal {six conversions with ideal analog blocks: every code exact, each within 1 us, VALID to B as modelled plus the output cell} -body {
    set fig [run_seq_ideal]
    set cell_ns [expr {[dict get $fig seq_valid_b_ns] - [modelled_valid_b_ns]}]
    list [dict get $fig seq_err_codes] [expr {[dict get $fig seq_conv_ns] <= 1000}] \
        [expr {$cell_ns > 0 && $cell_ns < 0.5}]
} -result {0 1 1}

cleanupTests
