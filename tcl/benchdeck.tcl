# benchdeck.tcl: the ngspice decks of the command benches (model, ramp). A deck of benches/ is
# written into the run folder with signoff's header and netlist first, the leaf cells' includes
# dropped (the netlist holds them, extracted where drawn) and every other include inlined, since
# sar_seq.spice names the sequencer's library under $ROOT, which ngspice does not expand.
# Errors are raised, for the bench to report.
namespace eval benchdeck {}

# a command bench's start: signoff's variables that every bench needs and NEEDS besides, the run
# folder's .spiceinit, and the run folder made the current one; returns the folder
proc benchdeck::begin {{needs {}}} {
    global env
    foreach v [concat {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} $needs] {
        if {![info exists env($v)]} {
            error "$v is not set: run this bench under signoff"
        }
    }
    set dir $env(SIGNOFF_DIR)
    benchdeck::spiceinit $dir
    cd $dir
    return $dir
}

# the run folder's .spiceinit: one thread a run
proc benchdeck::spiceinit {dir} {
    set f [open [file join $dir .spiceinit] w]
    puts $f "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $f
}

# the deck benches/DECK.sp as NAME.sp in DIR; PARAMS (name value ...) replaces the deck's own
# ".param name = ..." lines, each of which must exist; LINES go in after the netlist
proc benchdeck::make {root dir name leaves {deck ""} {params {}} {lines {}}} {
    global env
    if {$deck eq ""} { set deck $name }
    set f [open [file join $root benches $deck.sp] r]
    set body [split [read $f] "\n"]
    close $f
    set out [list [lindex $body 0] ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" {*}$lines]
    set left [dict keys $params]
    foreach line [lrange $body 1 end] {
        if {[regexp {^\.param\s+(\w+)\s*=} $line -> pname] && [dict exists $params $pname]} {
            lappend out ".param $pname = [dict get $params $pname]"
            set left [lsearch -all -inline -not -exact $left $pname]
            continue
        }
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> path]} {
            if {[file rootname [file tail $path]] in $leaves} { continue }
            set f [open [file join $root $path] r]
            set text [read $f]
            close $f
            if {[regexp -nocase -line {^\s*\.include} $text]} {
                error "$path includes another file, which the deck builder does not follow"
            }
            lappend out "* $path" [string map [list {$ROOT} $root] $text]
            continue
        }
        lappend out $line
    }
    if {[llength $left]} {
        error "benches/$deck.sp has no .param line for [join $left {, }]"
    }
    set f [open [file join $dir $name.sp] w]
    puts $f [join $out "\n"]
    close $f
}

# the log of run NAME in DIR, or an error naming ngspice's first error line
proc benchdeck::check_log {dir name} {
    set path [file join $dir $name.log]
    if {![file exists $path]} {
        error "$name: ngspice wrote no log ($path)"
    }
    set f [open $path r]
    set log [read $f]
    close $f
    foreach line [split $log "\n"] {
        if {[regexp {^\s*Error\M} $line] || [regexp {^\s*\S+.*\mfailed!} $line]} {
            error "$name: ngspice reported: [string trim $line] (see $path)"
        }
    }
    return $log
}

# writes deck NAME (from benches/DECK.sp with PARAMS and LINES, as benchdeck::make) and starts
# ngspice on it in DIR, in the background; returns the pipe
proc benchdeck::start {root dir name leaves {deck ""} {params {}} {lines {}}} {
    benchdeck::make $root $dir $name $leaves $deck $params $lines
    return [open "|ngspice -b [file join $dir $name.sp] >& [file join $dir $name.log]" w]
}

# waits for a run that benchdeck::start began; returns its log
proc benchdeck::finish {dir name pipe} {
    if {[catch {close $pipe} msg]} {
        error "$name: ngspice failed ($msg); see [file join $dir $name.log]"
    }
    return [benchdeck::check_log $dir $name]
}

# runs RUNS, each {NAME DECK PARAMS ?LINES?} as benchdeck::make takes them, as ngspice processes
# side by side in DIR, at most $NGSPICE_PROCESSES at once where that is set (all at once
# elsewhere); returns each run's log by name, or raises the first failure once every run has ended
proc benchdeck::side_by_side {root dir leaves runs} {
    global env
    set most [llength $runs]
    if {[info exists env(NGSPICE_PROCESSES)]} {
        if {![string is integer -strict $env(NGSPICE_PROCESSES)] || $env(NGSPICE_PROCESSES) < 1} {
            error "NGSPICE_PROCESSES is '$env(NGSPICE_PROCESSES)', not a count of processes"
        }
        set most [expr {min($most, $env(NGSPICE_PROCESSES))}]
    }
    # every deck first, so that the runs started later read the same files
    foreach run $runs {
        lassign $run name deck params lines
        benchdeck::make $root $dir $name $leaves $deck $params $lines
    }
    variable ended
    set waiting [lmap run $runs {lindex $run 0}]
    set running {}
    set failures {}
    set logs [dict create]
    while {[llength $waiting] || [dict size $running]} {
        while {[llength $waiting] && [dict size $running] < $most && ![llength $failures]} {
            set waiting [lassign $waiting name]
            set pipe [open "|ngspice -b [file join $dir $name.sp] < /dev/null 2>@1" r]
            set log [open [file join $dir $name.log] w]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list benchdeck::copy_out $pipe $log $name]
            dict set running $name $pipe
        }
        if {![dict size $running]} { break }
        vwait [namespace current]::ended
        lassign $ended name outcome
        dict unset running $name
        if {$outcome ne ""} {
            lappend failures "$name: ngspice failed ($outcome); see [file join $dir $name.log]"
        } elseif {[catch {benchdeck::check_log $dir $name} log]} {
            lappend failures $log
        } else {
            dict set logs $name $log
        }
    }
    if {[llength $failures]} {
        error [lindex $failures 0]
    }
    return $logs
}

# copies a run's output into its log; at the end, closes both and records the run's outcome
# (empty when ngspice exited 0)
proc benchdeck::copy_out {pipe log name} {
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} { return }
    close $log
    fconfigure $pipe -blocking 1
    set outcome ""
    if {[catch {close $pipe} msg]} { set outcome $msg }
    set [namespace current]::ended [list $name $outcome]
}

# writes deck NAME and runs ngspice on it in DIR; returns its log
proc benchdeck::run {root dir name leaves} {
    benchdeck::make $root $dir $name $leaves
    if {[catch {exec ngspice -b [file join $dir $name.sp] > [file join $dir $name.log] 2>@1} msg]} {
        error "$name: ngspice failed ($msg); see [file join $dir $name.log]"
    }
    return [benchdeck::check_log $dir $name]
}
