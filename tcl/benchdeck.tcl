# benchdeck.tcl: the ngspice decks of the command benches (model, ramp). A deck of benches/ is
# written into the run folder with signoff's header and netlist first, the leaf cells' includes
# dropped (the netlist holds them, extracted where drawn) and every other include inlined, since
# sar_seq.spice names the sequencer's library under $ROOT, which ngspice does not expand.
# Errors are raised, for the bench to report.
namespace eval benchdeck {
    variable slot_script [file join [file dirname [file normalize [info script]]] ngspice_slot.sh]
}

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

# A run that several benches of one sign-off need (the ramp at a corner, for benches ramp, model
# and ramp_slopes) is simulated once. Its key is the SHA-256 of its deck with signoff's header and
# netlist as they stand. The first bench to claim the key in the sign-off's store simulates the
# run in its own folder, and the others wait for its end and copy its log, beside a NAME.from
# naming the folder it came from. The store is the folder beside spec/, which signoff empties at
# the start of every run, so that no run is taken from an earlier sign-off.
proc benchdeck::store {dir} {
    set up [file normalize $dir]
    while {[file tail $up] ne "spec"} {
        set parent [file dirname $up]
        if {$parent eq $up} {
            error "no spec folder above $dir, so no store of shared runs: run this bench under signoff"
        }
        set up $parent
    }
    return [file join [file dirname $up] shared_runs]
}

proc benchdeck::read_file {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# the key of deck NAME in DIR: its text with the contents of signoff's header and netlist in
# place of their includes, whose paths name each bench's own folder, and with no comment line
# (signoff's netlist names the bench in its first line)
proc benchdeck::key {dir name} {
    global env
    set includes [list ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
    set text [benchdeck::read_file [file join $dir $name.sp]]
    foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)] {
        append text "\n" [benchdeck::read_file $path]
    }
    set whole [file join $dir $name.key_text]
    set f [open $whole w]
    foreach line [split $text "\n"] {
        if {$line in $includes || [string match {\**} $line]} { continue }
        puts $f $line
    }
    close $f
    set sum [lindex [exec sha256sum $whole] 0]
    file delete $whole
    return $sum
}

# 1 when this bench claims KEY and must simulate it, 0 when another bench already has
proc benchdeck::claim {store key dir name} {
    file mkdir $store
    if {[catch {open [file join $store $key.claim] {WRONLY CREAT EXCL}} f]} {
        if {![file exists [file join $store $key.claim]]} {
            error "the store $store takes no claim ($f)"
        }
        return 0
    }
    puts $f [file join $dir $name]
    close $f
    return 1
}

# the end of a claimed run: OUTCOME empty when it passed, else why not
proc benchdeck::settle {store key dir name outcome} {
    set f [open [file join $store $key.part] w]
    puts $f [list [file join $dir $name] $outcome]
    close $f
    file rename -force [file join $store $key.part] [file join $store $key.done]
}

# waits for a run that another bench claimed, copies its deck's log as NAME.log in DIR and
# returns it
proc benchdeck::await {store key dir name} {
    set done [file join $store $key.done]
    while {![file exists $done]} {
        after 2000
    }
    lassign [benchdeck::read_file $done] source outcome
    if {$outcome ne ""} {
        error "$name: the same run in $source did not pass ($outcome)"
    }
    file copy -force $source.log [file join $dir $name.log]
    set from "$name.log is a copy of $source.log: the same deck, header and netlist"
    set f [open [file join $dir $name.from] w]
    puts $f $from
    close $f
    puts "shared run: $from"
    return [benchdeck::check_log $dir $name]
}

# starts RUNS, each {NAME DECK PARAMS ?LINES?} as benchdeck::make takes them, in DIR: every deck is
# written and claimed first, so that the runs started later read the same files, then each of the
# bench's own runs waits for one of the sign-off's $NGSPICE_PROCESSES run slots (5 where it is
# not set; tcl/ngspice_slot.sh), so that the benches' ngspice processes do not crowd the
# machine's eight cores beside signoff's own runs; returns the batch for benchdeck::collect
proc benchdeck::launch {root dir leaves runs} {
    global env
    variable slot_script
    set slots 5
    if {[info exists env(NGSPICE_PROCESSES)]} {
        if {![string is integer -strict $env(NGSPICE_PROCESSES)] || $env(NGSPICE_PROCESSES) < 1} {
            error "NGSPICE_PROCESSES is '$env(NGSPICE_PROCESSES)', not a count of processes"
        }
        set slots $env(NGSPICE_PROCESSES)
    }
    set store [benchdeck::store $dir]
    set batch [dict create dir $dir store $store keys {} running {} others {}]
    foreach run $runs {
        lassign $run name deck params lines
        benchdeck::make $root $dir $name $leaves $deck $params $lines
        set key [benchdeck::key $dir $name]
        dict set batch keys $name $key
        if {[benchdeck::claim $store $key $dir $name]} {
            set deck [file join $dir $name.sp]
            set log [file join $dir $name.log]
            set pipe [open "|sh $slot_script $store $slots $deck $log" w]
            dict lappend batch running [list $name $pipe]
        } else {
            dict lappend batch others $name
        }
    }
    return $batch
}

# waits for BATCH: the bench's own runs, each settled in the store as it ends, then those that
# other benches claimed; returns each run's log by name, or raises the first failure once every
# run has ended
proc benchdeck::collect {batch} {
    set dir [dict get $batch dir]
    set store [dict get $batch store]
    set keys [dict get $batch keys]
    set failures {}
    set logs [dict create]
    foreach run [dict get $batch running] {
        lassign $run name pipe
        if {[catch {close $pipe} msg]} {
            lappend failures "$name: ngspice failed ($msg); see [file join $dir $name.log]"
        } elseif {[catch {benchdeck::check_log $dir $name} log]} {
            lappend failures $log
        } else {
            dict set logs $name $log
        }
        set outcome [expr {[dict exists $logs $name] ? "" : [lindex $failures end]}]
        benchdeck::settle $store [dict get $keys $name] $dir $name $outcome
    }
    foreach name [dict get $batch others] {
        if {[catch {benchdeck::await $store [dict get $keys $name] $dir $name} log]} {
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

# runs RUNS as benchdeck::launch takes them and waits for them; returns each run's log by name
proc benchdeck::side_by_side {root dir leaves runs} {
    benchdeck::collect [benchdeck::launch $root $dir $leaves $runs]
}
