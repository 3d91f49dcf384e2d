set root [file normalize [pwd]]
foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($v)]} {
        puts stderr "trim: $v is not set: run this bench under signoff"
        exit 1
    }
}
set dir $env(SIGNOFF_DIR)
set leaves {vcdl pd_latch}
set figures {offset_raw_mv offset_mv trim_code trim_step_min_mv trim_step_max_mv
             trim_range_mv trim_monotonic}

# the deck: header, netlist, then the bench body without its title and leaf-cell includes; one
# ngspice process for the whole search, so the sample's mismatch draw holds
set f [open [file join $root benches trim.sp] r]
set body [split [read $f] "\n"]
close $f
# ngspice's default solver: with KLU one code's operating point at ss_cold came out with VBP at
# 0 V while the bias diodes carried 4 uA into it, and the search ran to its -32 mV edge
set out [list "partdsar trim: offset search and trim sweep, one mismatch sample" \
             ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
foreach line [lrange $body 1 end] {
    if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> path]} {
        set cell [file rootname [file tail $path]]
        if {$cell in $leaves} { continue }
        if {[file pathtype $path] eq "relative"} {
            set line ".include [file join $root $path]"
        }
    }
    lappend out $line
}
set deck [file join $dir trim_run.sp]
set f [open $deck w]
puts $f [join $out "\n"]
close $f

# signoff's own ngspice settings
set f [open [file join $dir .spiceinit] w]
puts $f "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
close $f

cd $dir
set rc [catch {exec ngspice -b trim_run.sp > trim_run.log 2>@1} msg]
set f [open trim_run.log r]
set log [read $f]
close $f
if {$rc} {
    puts stderr "trim: ngspice failed ($msg); see [file join $dir trim_run.log]"
    exit 1
}
foreach line [split $log "\n"] {
    if {[regexp {^\s*Error\M} $line] || [regexp {^\s*\S+.*\mfailed!} $line]} {
        puts stderr "trim: ngspice reported: [string trim $line] (see [file join $dir trim_run.log])"
        exit 1
    }
}
set found {}
foreach line [split $log "\n"] {
    if {[regexp {^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
        if {$name in $figures && ![dict exists $found $name]} {
            if {![string is double -strict $value]} {
                puts stderr "trim: figure $name '$value' is not a number"
                exit 1
            }
            dict set found $name $value
        }
    }
}
foreach name $figures {
    if {![dict exists $found $name]} {
        puts stderr "trim: the deck printed no $name; see [file join $dir trim_run.log]"
        exit 1
    }
    puts "$name = [dict get $found $name]"
}
# the trim range against this sample's raw offset
puts "trim_cover_mv = [expr {[dict get $found trim_range_mv] - abs([dict get $found offset_raw_mv])}]"
