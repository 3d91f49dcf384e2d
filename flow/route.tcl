foreach v {FLOW_RESULTS FLOW_DRC FLOW_ANTENNA} {
    if {![info exists env($v)]} {
        puts stderr "route: $v is not set: run flow/run.sh"
        exit 1
    }
}
read_db $env(FLOW_RESULTS)/6_final.odb
set block [ord::get_db_block]

# detailed-route DRC: the router's last report lists one "violation type" a violation
set f [open $env(FLOW_DRC) r]
set drc [regexp -all -line {^\s*violation type:} [read $f]]
close $f

# antenna
set antenna [check_antennas -report_file $env(FLOW_ANTENNA)]
if {![string is integer -strict $antenna]} {
    puts stderr "route: check_antennas returned '$antenna'"
    exit 1
}

# unrouted nets: a signal net with two or more pins and no wire
set unrouted 0
foreach net [$block getNets] {
    if {[$net getSigType] ni {SIGNAL CLOCK}} { continue }
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} { continue }
    if {[$net getWire] eq "NULL"} {
        puts "unrouted: [$net getName]"
        incr unrouted
    }
}

# open nets: pins that the extracted wires of their net do not join
source [file join [file dirname [info script]] spef_opens.tcl]
if {[catch {spef_opens $env(FLOW_RESULTS)/6_final.spef} found]} {
    puts stderr "route: $found"
    exit 1
}
foreach open $found { puts "open: net [lindex $open 0], [lindex $open 1] parts" }
set opens [llength $found]

puts "route_drc = $drc"
puts "route_antenna = $antenna"
puts "route_unrouted = $unrouted"
puts "route_opens = $opens"
puts "route_violations = [expr {$drc + $antenna + $unrouted + $opens}]"
