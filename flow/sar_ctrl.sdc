# sar_ctrl on sky130_fd_sc_hd: times in ns, loads in pF
current_design sar_ctrl

# clocks
# valid, the comparator's decision strobe, is timed as a 50 MHz clock; clk is the 1 MHz
# sample clock
create_clock -name valid -period 20 [get_ports valid]
create_clock -name clk -period 1000 [get_ports clk]
set_clock_groups -asynchronous -group valid -group clk
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# input edges: 0.2 ns, and pd_latch's outputs at their 10-90 % edges into their wire in the decide
# bench on the extracted cells, the slowest (ss_cold) as -max and the fastest (ff_hot) as -min
# (build/d in a copy of the tree at commit 18fba77; the kit's tables take 20-80 %, so these bound
# them)
set_input_transition 0.2 [all_inputs]
set_input_transition -rise -max 1.595 [get_ports valid]
set_input_transition -rise -min 0.981 [get_ports valid]
set_input_transition -fall -max 0.268 [get_ports valid]
set_input_transition -fall -min 0.209 [get_ports valid]
set_input_transition -rise -max 1.184 [get_ports dec]
set_input_transition -rise -min 0.619 [get_ports dec]
set_input_transition -fall -max 0.297 [get_ports dec]
set_input_transition -fall -min 0.226 [get_ports dec]

# dec against the valid edge that stores it
# pd_latch makes DEC final 0.472 ns before VALID crosses VDD/2 at the least: in a race at the
# comparator's threshold at ff_hot (metastable bench; 0.627 ns at tt, 0.935 at ss_cold), against
# 0.793 ns in the decide bench's races there (signoff sim signoff/partdsar.toml decide metastable
# --corner tt,ss_cold,ff_hot on the extracted cells, build/fin1 at commit 18fba77). The same edge
# stores it, so dec arrives one period less that margin after the previous edge.
set dec_margin 0.472
set_input_delay -max [expr {20.0 - $dec_margin}] -clock valid [get_ports dec]
# DEC first changes after a decision when CLKC resets the comparator, and CLKC rises only through
# busy, settle_dly and clkc after VALID: at the least 0.35 ns from valid to busy and 0.27 ns from
# settled to clkc (min paths of this SDC's route at the fast corner, build/flow), and DEC falls
# 0.454 ns after CLKC rises at ff_hot (a copy of the decide deck that also measures DEC's first
# fall against CLKC's first rise, on the extracted cells of commit 18fba77). settle_dly's own
# delay only adds to the 1.074 ns, and the slow corner's delays are longer.
set_input_delay -min 1.074 -clock valid [get_ports dec]

# asynchronous inputs
# settled only reaches clkc, an analog path that settle_dly times; clk is the pointer's
# asynchronous preset and R's clear as well as the clk domain's clock; rstn is an asynchronous
# reset. None has a timing relation to valid.
set_false_path -from [get_ports settled]
set_false_path -from [get_ports rstn]

# output loads: the gates that each pin drives (kit inv_1's 2.30 fF over its 1.65 um of width,
# 1.40 fF a um at l = 0.15, pro rata for longer gates) and the top level's wire estimate
# b[9]: 9.66 um of cdac driver gates (13.5 fF) and 150 um of met2 (23 fF)
set_load 0.0365 [get_ports {b[9]}]
# b[8]: 5.46 um (7.6 fF) and 23 fF
set_load 0.0306 [get_ports {b[8]}]
# b[7:5]: 3.36 um each (4.7 fF) and 23 fF
set_load 0.0277 [get_ports {b[7] b[6] b[5]}]
# b[4]: 6.30 um (8.8 fF) and 23 fF
set_load 0.0318 [get_ports {b[4]}]
# b[3]: 2.94 um (4.1 fF) and 23 fF
set_load 0.0271 [get_ports {b[3]}]
# b[2:0]: 2.10 um each (2.9 fF) and 23 fF
set_load 0.0259 [get_ports {b[2] b[1] b[0]}]
# smp: cdac's 2.52 um at l = 0.15 and its 1.26 um delay stage at l = 1 (15.3 fF), and 23 fF
set_load 0.0383 [get_ports smp]
# busy: settle_dly's input, 1.26 um (1.8 fF), and 100 um of met2 (15 fF)
set_load 0.0168 [get_ports busy]
# clkc: vcdl's 2.52 um at l = 0.15 and 0.84 um at l = 0.45 (7.1 fF), and 120 um of met2 (18 fF)
set_load 0.0251 [get_ports clkc]
# d, done, ovr leave the macro: 150 um of met2 (23 fF) and one kit inv_1 (2.3 fF)
set_load 0.0253 [get_ports {d[*] done ovr}]
