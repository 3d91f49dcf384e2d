# flow/: the sequencer's OpenROAD flow

The sequencer rtl/sar_ctrl.sv is synthesised, placed and routed on sky130_fd_sc_hd by the kit's
stock OpenROAD flow ($FLOW_HOME, platform sky130hd). flow/run.sh runs that flow, then times the
routed netlist with OpenSTA at a slow and a fast corner and checks the routing. The flow reads
its settings from flow/config.mk and its constraints from flow/sar_ctrl.sdc, and nothing in
$FLOW_HOME is changed or written.

| file | contents |
|---|---|
| config.mk | the flow's settings (design, corners, margins, floorplan, port buffers, clock tree) |
| sar_ctrl.sdc | clocks, derate, the DEC constraint, asynchronous inputs, output loads |
| run.sh | runs the flow, then sta.tcl and route.tcl, and prints the figures |
| sta.tcl | OpenSTA on the routed netlist: slack, output delays and drivers |
| route.tcl | OpenROAD on the final database: DRC, antenna, unrouted and open nets |
| spef_opens.tcl | the open-net check on the extracted SPEF, tested by tests/flow.test |

## Running

`make flow` runs `sh flow/run.sh`, which writes into build/flow. `sh flow/run.sh OUT` writes into
OUT instead, and FLOW_CORES (default 2) sets the flow's thread count. The bench `flow` of
signoff/partdsar.toml runs the same command with no corners, since the flow times its own Liberty
corners, and its figures feed the rows logic_setup, logic_hold and logic_route. The stock flow
runs from its own work folder OUT/orfs, so its results are in
OUT/orfs/results/sky130hd/sar_ctrl/base (6_final.odb, 6_final.v, 6_final.spef, 6_final.gds). A
run takes 1.5 to 2 minutes on two cores (96 s in build/flow, 115 s in an earlier run of
the same settings).

The script fails, with the tail of the log that failed, when a tool is missing, the flow stops,
a result file is missing, or OpenSTA or OpenROAD does not give every figure.

## Flow settings

| setting | value | reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog |
| CORNERS | slow fast | the flow repairs both corners |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_n40C_1v60 | the kit's nearest slow view outside 1.71 V and -40 C |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95 | the kit's nearest fast view outside 1.89 V |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns | repair past zero slack |
| CORE_UTILIZATION, PLACE_DENSITY | 30 %, 0.55 | about 130 cells in a small square core |
| BUFFER_PORTS_ARGS | buf_2 on every port | DEC sees less load than the buf_1 of the decide bench, and smp gets a driver |
| CTS_ARGS | valid only, clkbuf_4 root, no dummy loads | smp follows clk without a tree, VALID sees about 4 fF |

The cold slow view is the slower of the two 1.60 V ss views, and the cold fast view the faster
of the two 1.95 V ff views (the clock-to-Q of dfrtp_1 in their tables).

## Constraints

Times are in ns and loads in pF.

| clock | port | period | use |
|---|---|---|---|
| valid | valid | 20 ns (50 MHz) | the comparator's decision strobe: pointer, R and the output register |
| clk | clk | 1000 ns (1 MHz) | the overrun flag's three flops |

The two clocks are asynchronous groups. A derate of 0.95 (early) and 1.05 (late) applies to
every delay. Every input has a 0.2 ns transition but valid and dec, which take pd_latch's
10-90 % edges into their wire from the decide bench on the extracted cells (a bound on the
kit's 20-80 % slews): the slowest, at ss_cold, as the maximum and the fastest, at ff_hot, as the
minimum.

| port | rise, max | rise, min | fall, max | fall, min |
|---|---|---|---|---|
| valid | 1.595 ns | 0.981 ns | 0.268 ns | 0.209 ns |
| dec | 1.184 ns | 0.619 ns | 0.297 ns | 0.226 ns |

### DEC against the VALID edge that stores it

pd_latch makes DEC final only a short margin before VALID rises, and that same VALID edge stores
DEC in R. d_cosim's flops have no setup time, so only STA can see a DEC path (input buffer,
bit-select logic, setup) that is longer than that margin plus VALID's clock latency. dec
therefore has a maximum input delay against valid of the VALID period less the margin, and a
minimum input delay of DEC's earliest change after the edge, so that setup and hold are checked
against the edge that captures DEC and not the next one. If the setup slack is negative,
pd_latch's VALID delay must be lengthened.

| input delay | value | source |
|---|---|---|
| maximum | 20 - 0.472 = 19.528 ns | the least DEC margin on the extracted cells: metastable.t_dec_margin_meta_ns, a race at the comparator's threshold, 0.472 ns at ff_hot (0.627 at tt, 0.935 at ss_cold), below decide.t_dec_margin_ns's 0.793 ns there (build/fin1 at commit 18fba77) |
| minimum | 0.35 + 0.27 + 0.454 = 1.074 ns | valid to busy and settled to clkc, the routed netlist's least delays at the fast corner, and DEC's fall 0.454 ns after CLKC rises at ff_hot (a copy of the decide deck that also measures that fall, on the same extracted cells) |

In reset both lines of pd_latch are low, so DEC falls when CLKC resets the comparator. CLKC
rises only after VALID has passed through busy, settle_dly and clkc, so the sum is a lower
bound on DEC's earliest change: settle_dly's own delay is left out, and the slow corner's delays
are longer. The two routed delays in it come from the flow's own result, so they are read again
whenever the flow changes (an OpenSTA min-path report on 6_final.v and 6_final.spef at the fast
corner, settled's false path lifted).

### Asynchronous inputs

settled reaches only clkc, a path that settle_dly times, and rstn is an asynchronous reset, so
both are false paths. clk also presets the pointer and clears R asynchronously while it is high,
and the asynchronous clock groups keep those paths out of the valid domain's checks. The sequence
that the analog side guarantees (the first decision at least t_settle after clk falls) is not
timed by STA.

### Output loads

Each output is loaded with the gates that it drives and the top level's wire estimate of
spice/partdsar.spice. Gate capacitance is taken from the kit's inv_1 (2.30 fF over its 1.65 um
of gate width, 1.40 fF a um at l = 0.15 um, pro rata for longer gates).

| output | gates driven | gates | wire | load |
|---|---|---|---|---|
| b[9] | cdac's bit-9 drivers and complement, 9.66 um | 13.5 fF | 23 fF | 36.5 fF |
| b[8] | 5.46 um | 7.6 fF | 23 fF | 30.6 fF |
| b[7:5] | 3.36 um each | 4.7 fF | 23 fF | 27.7 fF |
| b[4] | 6.30 um | 8.8 fF | 23 fF | 31.8 fF |
| b[3] | 2.94 um | 4.1 fF | 23 fF | 27.1 fF |
| b[2:0] | 2.10 um each | 2.9 fF | 23 fF | 25.9 fF |
| smp | cdac, 2.52 um at l = 0.15 and 1.26 um at l = 1 | 15.3 fF | 23 fF | 38.3 fF |
| busy | settle_dly's input, 1.26 um | 1.8 fF | 15 fF | 16.8 fF |
| clkc | vcdl, 2.52 um at l = 0.15 and 0.84 um at l = 0.45 | 7.1 fF | 18 fF | 25.1 fF |
| d[9:0], done, ovr | the macro's pins, one inv_1 assumed | 2.3 fF | 23 fF | 25.3 fF |

## Results

run.sh prints these figures as "name = number".

| figure | meaning |
|---|---|
| setup_slack_ns | worst setup slack of the routed netlist over the slow and fast corners, extracted wires (6_final.spef), propagated clocks |
| hold_slack_ns | worst hold slack, the same way |
| valid_to_b_ns | worst delay at the slow corner from VALID rising at its port to any b[k] at its port |
| clk_to_smp_ns | worst delay at the slow corner from either edge of clk to smp |
| route_drc | violations in the detailed router's last DRC report (5_route_drc.rpt) |
| route_antenna | nets that check_antennas finds in violation on 6_final.odb |
| route_unrouted | signal nets with two or more pins and no wire in 6_final.odb |
| route_opens | nets whose pins the extracted resistors of 6_final.spef do not join |
| route_violations | the sum of the four above |

OUT/seq_timing.txt lists, at the slow corner, each output's worst delay from every input edge
that moves it (valid, clk and settled, rising and falling), the same delay up to the input of
the cell that drives the output, that cell, and the cells that each input drives.
spice/sar_seq.spice takes these: its d_cosim bridges and per-path gates give each output the
delay up to its driving cell. spice/partdsar.spice simulates the driving cells (buf_2 on
b[9:0], smp, busy and clkc) and the input pins' cells from the kit's transistor netlists, so
that no ideal source drives an analog block. benches/dac_settle.sp takes valid_to_b_ns for the L2 margin.
OUT/sta.log holds the worst setup and hold paths, and OUT/route.log the nets named by the
routing checks.

| figure | value | run |
|---|---|---|
| setup_slack_ns | 0.040 ns (dec to d[0], slow) | build/flow (make flow at commit 0902f9b) |
| hold_slack_ns | 0.251 ns (ptr[3] to ptr[2], fast) | build/flow |
| route_violations | 0 | build/flow |
| valid_to_b_ns | 4.021 ns (b[0]) | build/flow |
| clk_to_smp_ns | 0.526 ns | build/flow |

Every output is driven by its port buffer, sky130_fd_sc_hd__buf_2. At the slow corner, settled
moves clkc in 0.88 ns (rising) and 1.51 ns (falling), and valid moves busy in 1.55 ns (rising)
and 1.76 ns (falling). The delays include the late derate. With VALID's 1.6 ns edge at ss_cold
the clock tree takes 1.15-1.5 ns where it took about 0.4 ns with 0.2 ns edges, and valid to b
grew from 3.43 to 4.02 ns.

## Logic power (bench power)

The bench power (tcl/power.tcl, signoff/partdsar.toml) adds the routed sequencer's power to the
analog transient of benches/power.sp at the same activity. It runs the deck through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, and ngspice records the sequencer's five inputs from the
d_cosim event nodes (eprvcd). Meanwhile the bench routes the sequencer with flow/run.sh into its
own folder on one core. Icarus then replays the recorded inputs into the routed netlist
(6_final.v with the kit's hd Verilog models, functional and zero-delay) and dumps every net over
the deck's measured window (1.5 to 3.5 us). OpenSTA (tcl/power_sta.tcl) reads that VCD with the
tt library and the extracted wires. Because OpenSTA takes a clock network's activity from its
clock and not from the VCD, each clock is redefined with the mean period of its edges in the
window (valid 100 ns, clk 1000 ns). A zero-delay replay counts no glitches.

logic_uw includes the outputs' loads of sar_ctrl.sdc (2.70 uW of the 29.41 uW, from the activity
of build/flow/sim-power read again without the set_load lines, build/flow/noload). The transistor
run holds the output cells that drive cdac, settle_dly and the comparator, and the input pins'
cells, on VDDL, which spice/partdsar.spice joins to VDD through the 0 V source VLOGIC. The deck
reads their power apart (pin_cells_uw): analog_uw, the analog blocks' power (row analog_power),
leaves it out, and pins_uw, all that enters the macro's pins, holds it. total_uw is pins_uw plus
logic_uw, the specification's definition of power, so those cells count twice and the total is
high by pin_cells_uw.

| figure | value | run |
|---|---|---|
| analog_uw | 17.96 uW | build/pw (signoff sim, bench power at tt) |
| pin_cells_uw | 4.49 uW | build/pw |
| pins_uw | 22.45 uW | build/pw |
| logic_uw | 29.41 uW | build/pw |
| total_uw | 51.86 uW | build/pw |

Of the logic's power, the flops take 14.5 uW, nearly all in the 32 that valid clocks at every
decision (about 45 fJ each a decision), and valid's clock tree 11.0 uW. The bench runs at tt
only, because the kit has no hd Liberty view at the supply and temperature of the other corners.
