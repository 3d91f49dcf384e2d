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
# ".param name = ..." lines, each of which must exist
proc benchdeck::make {root dir name leaves {deck ""} {params {}}} {
    global env
    if {$deck eq ""} { set deck $name }
    set f [open [file join $root benches $deck.sp] r]
    set body [split [read $f] "\n"]
    close $f
    set out [list [lindex $body 0] ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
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

# writes deck NAME (from benches/DECK.sp with PARAMS, as benchdeck::make) and starts ngspice on
# it in DIR, in the background; returns the pipe
proc benchdeck::start {root dir name leaves {deck ""} {params {}}} {
    benchdeck::make $root $dir $name $leaves $deck $params
    return [open "|ngspice -b [file join $dir $name.sp] >& [file join $dir $name.log]" w]
}

# waits for a run that benchdeck::start began; returns its log
proc benchdeck::finish {dir name pipe} {
    if {[catch {close $pipe} msg]} {
        error "$name: ngspice failed ($msg); see [file join $dir $name.log]"
    }
    return [benchdeck::check_log $dir $name]
}

# writes deck NAME and runs ngspice on it in DIR; returns its log
proc benchdeck::run {root dir name leaves} {
    benchdeck::make $root $dir $name $leaves
    if {[catch {exec ngspice -b [file join $dir $name.sp] > [file join $dir $name.log] 2>@1} msg]} {
        error "$name: ngspice failed ($msg); see [file join $dir $name.log]"
    }
    return [benchdeck::check_log $dir $name]
}
