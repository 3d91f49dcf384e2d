namespace eval logicbench {
    variable figures {failures reset_unknowns}
    variable sources {model/cmp_model.sv rtl/sar_ctrl.sv rtl/tb/sar_ctrl_tb.sv}
}

# the figures of a bench log as a dict; an error names what is missing or malformed
proc logicbench::parse {log} {
    variable figures
    set found {}
    set finished 0
    foreach line [split $log "\n"] {
        if {[regexp {^\s*([a-z_]+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {$name ni $figures} { continue }
            if {[dict exists $found $name]} { error "figure $name printed twice" }
            if {![string is integer -strict $value] || $value < 0} {
                error "figure $name '$value' is not a count"
            }
            dict set found $name $value
        } elseif {[string trim $line] eq "logic bench finished"} {
            set finished 1
        } elseif {[regexp {^(ERROR|VVP error|internal error)|: error:} $line]} {
            error "the simulator reported: [string trim $line]"
        }
    }
    foreach name $figures {
        if {![dict exists $found $name]} { error "figure $name is missing" }
    }
    if {!$finished} { error "the bench did not run to its end" }
    return $found
}

# compile and run in dir, from the project's root; returns the log
proc logicbench::run {root dir} {
    variable sources
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} { error "$tool is not installed" }
    }
    set files {}
    foreach s $sources {
        set path [file join $root $s]
        if {![file exists $path]} { error "$s is missing" }
        lappend files $path
    }
    file mkdir $dir
    set vvp [file join $dir logic.vvp]
    file delete $vvp
    if {[catch {exec iverilog -g2012 -o $vvp {*}$files 2>@1} msg]} {
        error "iverilog failed: $msg"
    }
    if {![file exists $vvp]} { error "iverilog wrote no $vvp" }
    set rc [catch {exec vvp -n $vvp 2>@1} log]
    set f [open [file join $dir logic.log] w]
    puts $f $log
    close $f
    if {$rc} { error "vvp failed; see [file join $dir logic.log]" }
    return $log
}

# run by signoff in $SIGNOFF_DIR, or by make logic in the folder given; sourced by tests/logic.test
if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[info exists env(SIGNOFF_DIR)]} {
        set dir $env(SIGNOFF_DIR)
    } elseif {[llength $argv] == 1} {
        set dir [lindex $argv 0]
    } else {
        puts stderr "usage: tclsh tcl/logic_bench.tcl OUT_DIR (or under signoff, with SIGNOFF_DIR set)"
        exit 2
    }
    if {[catch {
        set log [logicbench::run [pwd] $dir]
        set fig [logicbench::parse $log]
    } msg]} {
        puts stderr "logic bench: $msg"
        exit 1
    }
    # the bench's summary and its first reported failures, then the figures
    foreach line [split $log "\n"] {
        if {[regexp {^(logic bench:|FAIL |UNKNOWN )} $line]} { puts $line }
    }
    dict for {name value} $fig { puts "$name = $value" }
}
