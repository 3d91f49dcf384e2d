foreach v {FLOW_RESULTS FLOW_SDC FLOW_REPORT FLOW_SLOW_LIB FLOW_FAST_LIB} {
    if {![info exists env($v)]} {
        puts stderr "sta: $v is not set: run flow/run.sh"
        exit 1
    }
}
set results $env(FLOW_RESULTS)

# the routed netlist at both corners, with its extracted wires
define_corners slow fast
foreach lib $env(FLOW_SLOW_LIB) { read_liberty -corner slow $lib }
foreach lib $env(FLOW_FAST_LIB) { read_liberty -corner fast $lib }
read_verilog $results/6_final.v
link_design sar_ctrl
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
read_sdc $env(FLOW_SDC)
set_propagated_clock [all_clocks]

# worst slack over both corners
set setup {}
set hold {}
foreach corner {slow fast} {
    lappend setup [worst_slack -max -corner $corner]
    lappend hold [worst_slack -min -corner $corner]
}
foreach {name values} [list setup_slack_ns $setup hold_slack_ns $hold] {
    foreach value $values {
        if {![string is double -strict $value]} {
            puts stderr "sta: no $name from OpenSTA ('$value')"
            exit 1
        }
    }
}
report_checks -path_delay max -corner slow -fields {slew cap}
report_checks -path_delay min -corner fast -fields {slew cap}

# settled's own delays: its false path lifted, now that the slack is read
unset_path_exceptions -from [get_ports settled]
set_input_delay 0 [get_ports settled]

# each output's worst delay at the slow corner from the clock edges and settle_dly's edges that
# move it, and the cell that drives it
proc worst_delay {port from edge offset} {
    set start [expr {$from eq "settled" ? [get_ports settled] : [get_clocks $from]}]
    set ends [find_timing_paths -${edge}_from $start -to $port -path_delay max \
                  -unconstrained -corner slow]
    if {[llength $ends] == 0} { return {} }
    set points [get_property [lindex $ends 0] points]
    set cell [get_cells -quiet -of_objects [get_property [lindex $points end-1] pin]]
    if {$cell eq {}} {
        puts stderr "sta: output [get_full_name $port] has no driving cell"
        exit 1
    }
    set driver [get_property $cell ref_name]
    set at_port [expr {[get_property [lindex $points end] arrival] - $offset}]
    set at_driver [expr {[get_property [lindex $points end-2] arrival] - $offset}]
    return [list $at_port $at_driver $driver]
}
set f [open $env(FLOW_REPORT) w]
puts $f "# routed sar_ctrl at the slow corner ([file tail [lindex $env(FLOW_SLOW_LIB) 0]]):"
puts $f "# worst delay from the edge at the input port (50 %) to the output at 50 %, the same to"
puts $f "# the input of the cell that drives the output, and that cell"
puts $f [format "%-8s %-12s %9s %9s  %s" output from delay_ns logic_ns driver]
set half_valid [expr {[get_property [get_clocks valid] period] / 2.0}]
set half_clk [expr {[get_property [get_clocks clk] period] / 2.0}]
set valid_to_b 0
set clk_to_smp {}
foreach port [get_ports -filter "direction == output"] {
    set name [get_full_name $port]
    set rows {}
    foreach {from edge offset} [list valid rise 0 valid fall $half_valid clk rise 0 \
                                    clk fall $half_clk settled rise 0 settled fall 0] {
        set found [worst_delay $port $from $edge $offset]
        if {$found ne {}} { lappend rows [list "$from $edge" {*}$found] }
    }
    if {$rows eq {}} {
        puts stderr "sta: no timed path reaches output $name"
        exit 1
    }
    foreach row $rows {
        lassign $row from delay logic driver
        puts $f [format "%-8s %-12s %9.3f %9.3f  %s" $name $from $delay $logic $driver]
        if {[string match {b\[*} $name] && $from eq "valid rise"} {
            set valid_to_b [expr {max($valid_to_b, $delay)}]
        }
        if {$name eq "smp" && [string match "clk *" $from]} {
            lappend clk_to_smp $delay
        }
    }
}

# what each input drives
puts $f "\n# input loads: the cell pins on each input's net"
foreach port [get_ports -filter "direction == input"] {
    set loads {}
    foreach pin [get_pins -of_objects [get_nets [get_full_name $port]]] {
        lappend loads "[get_property [get_cells -of_objects $pin] ref_name]/[get_property $pin lib_pin_name]"
    }
    puts $f [format "%-8s %s" [get_full_name $port] [join $loads ", "]]
}
close $f
if {$valid_to_b <= 0 || $clk_to_smp eq {}} {
    puts stderr "sta: no valid-to-b or clk-to-smp path"
    exit 1
}

puts "setup_slack_ns = [format %.4f [tcl::mathfunc::min {*}$setup]]"
puts "hold_slack_ns = [format %.4f [tcl::mathfunc::min {*}$hold]]"
puts "valid_to_b_ns = [format %.4f $valid_to_b]"
puts "clk_to_smp_ns = [format %.4f [tcl::mathfunc::max {*}$clk_to_smp]]"
