foreach v {POWER_LIBERTY POWER_RESULTS POWER_SDC POWER_VCD POWER_WINDOW_NS POWER_VALID_RISES
           POWER_CLK_RISES} {
    if {![info exists env($v)]} {
        puts stderr "power_sta: $v is not set: run tcl/power.tcl"
        exit 1
    }
}
read_liberty $env(POWER_LIBERTY)
read_verilog $env(POWER_RESULTS)/6_final.v
link_design sar_ctrl
read_spef $env(POWER_RESULTS)/6_final.spef
read_sdc $env(POWER_SDC)

# OpenSTA takes a clock network's activity from its clock, not from the VCD, so each clock is
# given the mean period of its edges in the window
set window $env(POWER_WINDOW_NS)
create_clock -name valid -period [expr {$window / $env(POWER_VALID_RISES)}] [get_ports valid]
create_clock -name clk -period [expr {$window / $env(POWER_CLK_RISES)}] [get_ports clk]
set_propagated_clock [all_clocks]

read_vcd -scope power_tb/dut $env(POWER_VCD)
report_power -digits 4
lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
if {![string is double -strict $total] || $total <= 0} {
    puts stderr "power_sta: no power from OpenSTA ('$total')"
    exit 1
}
puts "logic_uw = [format %.4f [expr {$total * 1e6}]]"
