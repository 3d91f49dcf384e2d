# Review table

Each finding of the plan's design review (DR1-DR11, L1-L7, in the project's own words) and of
the second review of the plan (issue 4), with the bench or test that covers it and its status
as measured. Row names are those of signoff/partdsar.toml. Every figure below comes from RUN.

## Design review of the plan

| id | finding | covered by | status |
|---|---|---|---|
| DR1 | The DAC's decision levels came out one LSB high (codes covered x in [c + 0.5, c + 1.5)). Fix: the n side follows R, the p side its complement, INP = TOPP, D = ~R. | tcltest `dr1-transfer`, `dr1-levels` (tests/adcmeas.test: the charge calculation over a dense ramp, \|D - x\| <= 0.5); benches/dac_levels.sp (row dac_decision_levels, levels of D = 1, 512, 1023); tests/seq.test (the real sequencer with an ideal DAC, six codes exact); planted fault dac_drive_swapped | DR1_STATUS |
| DR2 | The LSB node went past the rails when the LSB array sampled the input. Fix: sample on the MSB array and a dummy, park the LSB array. | row lsb_node_range (ramp.lsb_headroom_v >= 0.1 V at every corner; ramp also prints lsb_min_v, lsb_max_v, top_min_v, vcm_v) | DR2_STATUS |
| DR3 | settle_dly had no bias (VBN was no port). Fix: VBN a port of vcdl and comparator, wired to settle_dly. | rows settle_bias (ramp.vbn_v) and settle_bias_gap (VBN against the IBIAS diode's voltage); ramp prints t_settle_ns, SETTLED falling after the sample | DR3_STATUS |
| DR4 | The bridge was compensated with the wrong sign. Fix: Cb = (32 Cu + Cp) / 31. | benches/dac_bridge.sp, row dac_bridge_steps (31-to-32 and 511-to-512 steps with 0, 0.5, 1 Cu on the LSB nodes, bridge resized by the same Cp); the model's DNL with Cp is not built yet (pending: model) | DR4_STATUS |
| DR5 | The energy row's decision rate was not pinned. Fix: 10 decisions in each 1 us period at the tt bit rate, IBIAS pin counted. | benches/energy.sp: e_decision_fj with e_static_fj and e_dynamic_fj; rows cmp_energy (500 fJ) and cmp_energy_budget (270 fJ) | DR5_STATUS |
| DR6 | The sampling path was budgeted only at boot_sw. Fix: plate switches on the boosted gate, a top short, a whole-path budget. | benches/track_res.sp at tt and ss_cold, rows track_tau, track_r_var. A transient sweep with SMPD held high stands in for the .dc sweep that the review names: the boosted gate's charge exists only in a transient. The ss_cold ramp at two slopes is not run yet. | DR6_STATUS |
| DR7 | No static-error budget for rows 1-2. Fix: the budget, Vd at the sources at CLK falling, trim 0000. | the ramp's signed errors (tcl/ramp_post.tcl); benches/held.sp, row held_typ (each input held through its track phase) | DR7_STATUS |
| DR8 | The trim window was narrower than the step's spread over temperature. Fix: per corner, step <= 3.0 mV and 7 x step >= the largest raw offset. | the trim bench over 30 mismatch samples at each corner: rows trim_step, trim_monotonic, trim_cover, cmp_offset | DR8_STATUS |
| DR9 | Bootstrap stress past 1.98 V. Fix: the \|Vgs\|, \|Vgd\|, \|Vds\| rule, boost <= 0.85 VDD, staged turn-off. | benches/boot_stress.sp at tt and ff_hot (IN = 0, 0.75, 1.5 V and a 0-to-1.5 V step), rows boot_vgs, boot_vgd, boot_vds | DR9_STATUS |
| DR10 | boot_sw could open before the top plates. Fix: cdac makes SMPD after its top switches open, the drivers after that. | benches/edge_order.sp at every corner, rows edge_top_to_boot, edge_boot_to_drv (>= 0.3 ns) | DR10_STATUS |
| DR11 | VALID waited for both lines, and at full scale the losing line never fires. Fix: VALID from the first line. | benches/decide.sp at +/-0.7 V, row cmp_valid_fullscale; planted fault valid_both_lines; the ramp's end codes at ss_cold | DR11_STATUS |
| L1 | Pointer preset to bit 9 while clk is high, not cleared. | rtl/sar_ctrl.sv; tests/seq.test (six codes exact) | done: seq.test passes |
| L2 | t_settle + t_reset - t_valid-to-b >= 10 DAC time constants at every corner. | settle.t_settle_ns (row settle_time) and decide.t_reset_ns; the DAC's time constant is not measured by a deck yet (the drivers were sized for about 0.25 ns at tt) | open: no deck measures the DAC's settling time constant yet (pending: review-L2) |
| L3 | Input capacitance <= 10 % of the top node. | benches/cin.sp, row cmp_cin | L3_STATUS |
| L4 | kT/C is about 0.11 mV rms differential. | the model's noise terms (not built yet) | not built yet (pending: model) |
| L5 | CLK starting high tracks with an uncharged boost capacitor. | benches/fixture.sp starts CLK low and every whole-ADC deck discards the first period; the overrun flag comes with the flow | done in the benches; the flag is not built yet (pending: logic) |
| L6 | A trim code found at 27 C drifts 2-3 mV at the temperature ends. | README.md says so; the trim bench searches at each corner as row 3 asks | stated |
| L7 | The power table counted the comparator and IBIAS pin apart. | benches/power.sp counts VDD, VREF and IBIAS once each (analog_uw) | L7_STATUS |

## Second review of the plan (issue 4)

| case | finding | covered by | status |
|---|---|---|---|
| 1 | STA does not check DEC against the VALID edge that stores it: pd_latch makes DEC final only a short margin before VALID, DEC passes an input buffer and bit-select gates in the routed logic, d_cosim's flops need no setup time, and an input delay timed against the next VALID edge shows false slack. | the circuit side: row cmp_dec_margin (decide.t_dec_margin_ns at every corner; pd_latch's margin was lengthened past the plan's 0.3 ns); the STA side: the rule in flow/README.md for the flow's SDC (dec's maximum input delay of the VALID period less that margin, a minimum from its earliest change) | CASE1_STATUS |
