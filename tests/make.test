package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]

proc make_says {args} {
    set rc [catch {exec make -s -C $::root {*}$args 2>@1} out]
    list $rc $out
}

test corner-nokit {an unknown corner name is a clear error} -body {
    lassign [make_says ramp CORNER=nokit] rc out
    list $rc [string match "*unknown corner 'nokit': the corners are tt ss_cold ff_hot*" $out]
} -result {1 1}

# the drawn cells, as signoff/partdsar.toml names their GDS
proc drawn_cells {config} {
    set f [open $config r]
    set text [read $f]
    close $f
    set cells {}
    foreach {- cell} [regexp -all -inline -line {^\s*layout\s*=\s*"build/layout/(\w+)\.gds"} $text] {
        lappend cells $cell
    }
    return $cells
}

# what make -n prints for TARGET in CLONE, in order: the first line that draws each cell, the
# first that builds the co-simulation library and the first that starts a simulation (-1 where
# none does); an error where make -n fails
proc plan {clone target cells} {
    if {[catch {exec make -n -C $clone $target 2>@1} out]} {
        error "make -n $target failed: $out"
    }
    set lines [split $out "\n"]
    set found [dict create cosim -1 sim -1]
    foreach cell $cells { dict set found $cell -1 }
    set i 0
    foreach line $lines {
        foreach cell $cells {
            if {[dict get $found $cell] < 0 && [regexp "\\mmagic\\M.*\\mlayout/$cell\\.tcl\\M" $line]} {
                dict set found $cell $i
            }
        }
        if {[dict get $found cosim] < 0 && [regexp {\mngspice\s+-b\s+vlnggen\M} $line]} {
            dict set found cosim $i
        }
        if {[dict get $found sim] < 0 && [regexp {\msignoff\s+(sim|run)\M} $line]} {
            dict set found sim $i
        }
        incr i
    }
    return $found
}

# each simulating target with what it must build: the layout always, the co-simulation library
# where its benches run the sequencer
set targets {typ {layout cosim} ramp {layout cosim} corners {layout cosim} mc {layout}
    model {layout cosim} linearity {layout} signoff {layout cosim}}

test clean-clone-layout {on a clean clone, each simulating target draws the layout and builds the co-simulation library it needs before it simulates} -setup {
    set clone [file join [exec mktemp -d] partdsar]
    exec git clone -q $root $clone 2>@1
} -body {
    set cells [drawn_cells [file join $clone signoff partdsar.toml]]
    if {![llength $cells]} {
        error "signoff/partdsar.toml names no drawn cell's GDS, so the order cannot be judged"
    }
    set wrong {}
    dict for {target needs} $targets {
        set found [plan $clone $target $cells]
        set sim [dict get $found sim]
        if {$sim < 0} {
            lappend wrong "$target: make -n prints no signoff sim or signoff run"
            continue
        }
        set built $cells
        if {"cosim" in $needs} { lappend built cosim }
        foreach part $built {
            set at [dict get $found $part]
            if {$at < 0} {
                lappend wrong "$target: nothing builds $part"
            } elseif {$at > $sim} {
                lappend wrong "$target: $part is built after the first simulation"
            }
        }
    }
    join $wrong "\n"
} -cleanup {
    file delete -force [file dirname $clone]
} -result {}

cleanupTests
