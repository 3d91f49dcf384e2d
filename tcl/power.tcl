set root [file normalize [pwd]]
source [file join $root tcl benchdeck.tcl]
if {[catch {benchdeck::begin {SIGNOFF_CORNER}} dir]} {
    puts stderr "power: $dir"
    exit 1
}
# the kit's hd Liberty has a view at tt only among the sign-off corners (1.8 V, 25 C)
if {$env(SIGNOFF_CORNER) ne "tt"} {
    puts stderr "power: the logic's power is read at tt only (sky130_fd_sc_hd__tt_025C_1v80), not at $env(SIGNOFF_CORNER)"
    exit 1
}
set source [expr {$argc > 0 ? [lindex $argv 0] : "benches/power.sp"}]
set leaves {boot_sw cdac vcdl pd_latch settle_dly}
set analog_figures {vdd_uw vref_uw ibias_uw pin_cells_uw analog_uw pins_uw}
set inputs {clk rstn valid dec settled}
set hd $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# a failure waits for a flow still running, so that none is left behind
proc fail {message} {
    global flow
    if {[info exists flow]} { catch {close $flow} }
    puts stderr "power: $message"
    exit 1
}

# the deck as benchdeck builds it (signoff's header and netlist, the leaves' includes dropped, the
# others inlined), with the sequencer's inputs as its d_cosim saw them written at the end
if {![regexp {^benches/(\w+)\.sp$} $source -> deck_name]} {
    fail "the deck '$source' is not a deck of benches/"
}
if {[catch {benchdeck::make $root $dir power_run $leaves $deck_name} msg]} {
    fail $msg
}
set f [open [file join $dir power_run.sp] r]
set body [split [read $f] "\n"]
close $f
set out {}
set window {}
foreach line $body {
    if {[regexp -nocase {^\s*meas\s+tran\s+e_vdd\s+integ\s+\S+\s+from=(\S+)\s+to=(\S+)} $line -> from to]} {
        set window [list $from $to]
    }
    if {[regexp -nocase {^\s*\.endc} $line]} {
        lappend out "eprvcd [join [lmap n $inputs {string cat xadc.xseq. $n _d}]] > seq_in.vcd"
    }
    lappend out $line
}
if {$window eq {}} { fail "$source has no 'meas tran e_vdd integ ... from= to=' line" }
set seconds {}
foreach t $window {
    if {![regexp -nocase {^([0-9.]+)(u|n)?$} $t -> number unit]} { fail "window time '$t' is not read" }
    lappend seconds [expr {$number * ($unit eq "u" ? 1e-6 : ($unit eq "n" ? 1e-9 : 1.0))}]
}
lassign $seconds t_from t_to
set f [open [file join $dir power_run.sp] w]
puts $f [join $out "\n"]
close $f

# the routed sequencer: a flow of this bench's own, run beside the transistor simulation on
# one core, so that the two together take two
set flow_dir [file join $dir flow]
file mkdir $flow_dir
set env(FLOW_CORES) 1
set flow [open "|sh [file join $root flow run.sh] $flow_dir 2>@1" r]

# the transistor run
file delete -force seq_in.vcd
if {[catch {exec ngspice -b power_run.sp > power_run.log 2>@1} msg]} {
    fail "ngspice failed ($msg); see [file join $dir power_run.log]"
}
if {[catch {benchdeck::check_log $dir power_run} log]} {
    fail $log
}
set found {}
foreach line [split $log "\n"] {
    if {[regexp {^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)(\s|$)} $line -> name value]} {
        if {![dict exists $found $name] && [string is double -strict $value]} {
            dict set found $name $value
        }
    }
}
foreach name [concat $analog_figures t_d1 t_d2] {
    if {![dict exists $found $name]} { fail "the deck printed no $name; see [file join $dir power_run.log]" }
}
# both measured periods must have converted
foreach name {t_d1 t_d2} {
    if {[dict get $found $name] <= 0} { fail "DONE did not rise in a measured period ($name); see power_run.log" }
}

# the sequencer's inputs: value changes in femtoseconds from ngspice's event nodes
if {![file exists seq_in.vcd]} { fail "ngspice wrote no seq_in.vcd" }
set f [open seq_in.vcd r]
set ids {}
set now 0
set events {}
set initial {}
set timescale {}
while {[gets $f line] >= 0} {
    set line [string trim $line]
    if {[regexp {^\$timescale\s+(.*?)\s*\$end$} $line -> timescale]} {
    } elseif {[regexp {^\$var\s+\S+\s+1\s+(\S+)\s+xadc\.xseq\.(\w+)_d\s} $line -> id name]} {
        dict set ids $id $name
    } elseif {[regexp {^#(\d+)$} $line -> now]} {
    } elseif {[regexp {^([01xXzZ])(\S+)$} $line -> value id] && [dict exists $ids $id]} {
        set value [string map {X x Z z} $value]
        if {$now == 0} {
            dict set initial [dict get $ids $id] $value
        } else {
            lappend events [list $now [dict get $ids $id] $value]
        }
    }
}
close $f
if {$timescale ne "1 fs"} { fail "seq_in.vcd's timescale is '$timescale', not 1 fs" }
foreach name $inputs {
    if {$name ni [dict values $ids]} { fail "seq_in.vcd has no input $name" }
    if {![dict exists $initial $name]} { dict set initial $name x }
}

# edges of the two clocks within the measured window, for OpenSTA's clock activity
set fs_from [expr {round($t_from * 1e15)}]
set fs_to [expr {round($t_to * 1e15)}]
set rises {clk 0 valid 0}
foreach event $events {
    lassign $event time name value
    if {$time >= $fs_from && $time < $fs_to && $name in {clk valid} && $value eq "1"} {
        dict incr rises $name
    }
}
foreach name {clk valid} {
    if {[dict get $rises $name] == 0} { fail "$name has no rising edge within the measured window" }
}

# the routed netlist, from this bench's own flow
set flow_log [read $flow]
set f [open $flow_dir.log w]
puts -nonewline $f $flow_log
close $f
set rc [catch {close $flow}]
unset flow
if {$rc} { fail "the flow failed; see $flow_dir.log" }
set results [file join $flow_dir orfs results sky130hd sar_ctrl base]
foreach name {6_final.v 6_final.spef} {
    if {![file exists [file join $results $name]]} { fail "the flow left no $name in $results" }
}

# replay: the inputs at their recorded times into the routed netlist, zero-delay kit models;
# every net dumped over the measured window
set tb [list "`timescale 1ns/1fs" "module power_tb;"]
set regs {}
foreach name $inputs { lappend regs "$name = 1'b[dict get $initial $name]" }
lappend tb "  reg [join $regs {, }];" \
    "  wire smp, busy, clkc, done, ovr;" "  wire \[9:0\] b, d;" \
    "  sar_ctrl dut (.clk(clk), .rstn(rstn), .valid(valid), .dec(dec), .settled(settled)," \
    "    .smp(smp), .busy(busy), .clkc(clkc), .b(b), .done(done), .d(d), .ovr(ovr));" \
    "  initial begin" "    \$dumpfile(\"logic.vcd\");" \
    "    #[format %.6f [expr {$fs_from * 1e-6}]] \$dumpvars(0, dut);" \
    "    #[format %.6f [expr {($fs_to - $fs_from) * 1e-6}]] \$dumpall;" "    \$finish;" "  end" \
    "  initial begin"
set last 0
foreach event [lsort -integer -index 0 $events] {
    lassign $event time name value
    if {$time > $fs_to} { break }
    lappend tb "    #[format %.6f [expr {($time - $last) * 1e-6}]] $name = 1'b$value;"
    set last $time
}
lappend tb "  end" "endmodule"
set f [open power_tb.v w]
puts $f [join $tb "\n"]
close $f
set sources [list power_tb.v [file join $results 6_final.v] $hd/verilog/primitives.v \
                 $hd/verilog/sky130_fd_sc_hd.v]
if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o power_tb.vvp {*}$sources \
                > iverilog.log 2>@1} msg]} {
    fail "iverilog failed ($msg); see [file join $dir iverilog.log]"
}
if {[catch {exec vvp -n power_tb.vvp > vvp.log 2>@1} msg]} {
    fail "vvp failed ($msg); see [file join $dir vvp.log]"
}
if {![file exists logic.vcd]} { fail "vvp wrote no logic.vcd" }

# OpenSTA's power of the routed netlist at that activity
set env(POWER_LIBERTY) $liberty
set env(POWER_RESULTS) $results
set env(POWER_SDC) [file join $root flow sar_ctrl.sdc]
set env(POWER_VCD) [file join $dir logic.vcd]
set env(POWER_WINDOW_NS) [expr {($fs_to - $fs_from) * 1e-6}]
set env(POWER_VALID_RISES) [dict get $rises valid]
set env(POWER_CLK_RISES) [dict get $rises clk]
if {[catch {exec sta -no_init -no_splash -exit [file join $root tcl power_sta.tcl] \
                > power_sta.log 2>@1} msg]} {
    fail "OpenSTA failed ($msg); see [file join $dir power_sta.log]"
}
set f [open power_sta.log r]
set sta_log [read $f]
close $f
if {![regexp -line {^logic_uw = ([-+0-9.eE]+)$} $sta_log -> logic]} {
    fail "OpenSTA printed no logic_uw; see [file join $dir power_sta.log]"
}

foreach name $analog_figures { puts "$name = [dict get $found $name]" }
puts "logic_uw = $logic"
# the specification's total: all that enters the macro's pins in the transistor run plus the
# routed netlist's power, so the pins' cells count in both (high by pin_cells_uw)
puts [format "total_uw = %.4f" [expr {[dict get $found pins_uw] + $logic}]]
