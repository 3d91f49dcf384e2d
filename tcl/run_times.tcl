if {[llength $argv] != 1 || ![file isdirectory [lindex $argv 0]]} {
    puts stderr "usage: tclsh tcl/run_times.tcl RUN (a signoff run or sim folder)"
    exit 2
}
set run [lindex $argv 0]

# the files under PATHS
proc files_under {paths} {
    set found {}
    while {[llength $paths]} {
        set paths [lassign $paths path]
        if {[file isdirectory $path]} {
            foreach inside [glob -nocomplain -directory $path * .*] {
                if {[file tail $inside] ni {. ..}} { lappend paths $inside }
            }
        } elseif {[file isfile $path]} {
            lappend found $path
        }
    }
    return $found
}

# start and end of a run: it starts when signoff opens its log (run.log of a deck, command.log of
# a command), which waits for a free core, and ends at the last file written; elsewhere it starts
# at the first file written. Birth times come from stat, where the file system keeps them.
proc span {paths} {
    set files [files_under $paths]
    if {![llength $files]} { return {} }
    set born {}
    set written {}
    set opened {}
    foreach {birth modified path} [exec stat -c {%W %Y %n} {*}$files] {
        lappend written $modified
        lappend born [expr {$birth > 0 ? $birth : $modified}]
        if {[file tail $path] in {run.log command.log} && $birth > 0} { lappend opened $birth }
    }
    set start [expr {[llength $opened] ? [tcl::mathfunc::min {*}$opened] : [tcl::mathfunc::min {*}$born]}]
    list $start [tcl::mathfunc::max {*}$written]
}

# each bench run and each planted fault, the clean copy's command log apart
set units {}
foreach point [glob -nocomplain -types d -directory $run spec/*/*] {
    lappend units [file join {*}[lrange [file split $point] end-1 end]] [list $point]
}
foreach fault [glob -nocomplain -types d -directory [file join $run faults] *] {
    lappend units "fault [file tail $fault]" [list $fault]
}
foreach clean [glob -nocomplain -directory [file join $run faults] clean-*.log] {
    lappend units "fault [file rootname [file tail $clean]]" [list $clean $clean.cmd]
}
if {![llength $units]} {
    puts stderr "run_times: $run holds no spec/BENCH/POINT or faults/NAME folder"
    exit 1
}

set rows {}
foreach {name paths} $units {
    set times [span $paths]
    if {[llength $times]} { lappend rows [list $name {*}$times] }
}
set first [tcl::mathfunc::min {*}[lmap row $rows {lindex $row 1}]]
set last [tcl::mathfunc::max {*}[lmap row $rows {lindex $row 2}]]
# below a command bench's run, each of its own ngspice runs (NAME.log beside NAME.sp)
proc own_runs {folder} {
    set found {}
    foreach sp [lsort [glob -nocomplain -directory $folder *.sp]] {
        set log [file rootname $sp].log
        if {[file tail $sp] eq "run.sp" || ![file exists $log]} { continue }
        lassign [exec stat -c {%W %Y} $log] born written
        if {$born > 0} { lappend found [file tail $log] $born $written }
    }
    return $found
}

puts [format "%8s %8s  %s" start_s seconds run]
foreach row [lsort -integer -index 1 $rows] {
    lassign $row name start end
    puts [format "%8d %8d  %s" [expr {$start - $first}] [expr {$end - $start}] $name]
    if {[string match "fault *" $name]} { continue }
    foreach {log born written} [own_runs [file join $run spec $name]] {
        puts [format "%8d %8d    %s" [expr {$born - $first}] [expr {$written - $born}] $log]
    }
}
puts [format "%8d %8d  all" 0 [expr {$last - $first}]]
