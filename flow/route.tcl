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
proc root {name} {
    upvar #0 parent parent
    while {$parent($name) ne $name} { set name $parent($name) }
    return $name
}
set opens 0
set nets 0
set f [open $env(FLOW_RESULTS)/6_final.spef r]
set section {}
while {[gets $f line] >= 0} {
    set words [regexp -all -inline {\S+} $line]
    switch -glob -- [lindex $words 0] {
        *D_NET { set net [lindex $words 1]; set pins {}; array unset parent; set section {}; incr nets }
        *CONN - *CAP - *RES { set section [lindex $words 0] }
        *END {
            set groups {}
            foreach pin $pins { dict set groups [root $pin] 1 }
            if {[dict size $groups] > 1} {
                puts "open: net $net, [dict size $groups] parts"
                incr opens
            }
            set section {}
        }
        default {
            if {$section eq "*CONN" && [lindex $words 0] in {*P *I}} {
                set pin [lindex $words 1]
                lappend pins $pin
                if {![info exists parent($pin)]} { set parent($pin) $pin }
            } elseif {$section eq "*RES" && [llength $words] >= 4} {
                lassign $words id a b
                foreach node [list $a $b] {
                    if {![info exists parent($node)]} { set parent($node) $node }
                }
                set parent([root $a]) [root $b]
            }
        }
    }
}
close $f
if {$nets == 0} {
    puts stderr "route: no net in $env(FLOW_RESULTS)/6_final.spef"
    exit 1
}

puts "route_drc = $drc"
puts "route_antenna = $antenna"
puts "route_unrouted = $unrouted"
puts "route_opens = $opens"
puts "route_violations = [expr {$drc + $antenna + $unrouted + $opens}]"
