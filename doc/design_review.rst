# Review table

Each finding of the plan's design review (DR1-DR11, L1-L7, in the project's own words) and of
the second review of the plan (issue 4), with the bench or test that covers it and its status
as measured. Row names are those of signoff/partdsar.toml. Every figure below comes from run `CI b7f2279` (README.md): `bash .ci/run` on a clean clone of commit b7f2279.

## Design review of the plan

| id | finding | covered by | status |
|---|---|---|---|
| DR1 | The DAC's decision levels came out one LSB high (codes covered x in [c + 0.5, c + 1.5)). Fix: the n side follows R, the p side its complement, INP = TOPP, D = ~R. | tcltest `dr1-transfer`, `dr1-levels` (tests/adcmeas.test: the charge calculation over a dense ramp, \|D - x\| <= 0.5); benches/dac_levels.sp (row dac_decision_levels, levels of D = 1, 512, 1023); tests/seq.test (the real sequencer with an ideal DAC, six codes exact); planted fault dac_drive_swapped | met: levels 0.494-0.498, 511.5, 1022.5 LSB, worst error 0.0062 LSB (ff_hot); tcltests pass; the planted fault dac_drive_swapped fails the row (signoff faults check) |
| DR2 | The LSB node went past the rails when the LSB array sampled the input. Fix: sample on the MSB array and a dummy, park the LSB array. | row lsb_node_range (ramp.lsb_headroom_v >= 0.1 V at every corner; ramp also prints lsb_min_v, lsb_max_v, top_min_v, vcm_v) | met: least headroom 0.144 V (ss_cold; LSB nodes 0.144-1.521 V), 0.180 V tt, 0.217 V ff_hot |
| DR3 | settle_dly had no bias (VBN was no port). Fix: VBN a port of vcdl and comparator, wired to settle_dly. | rows settle_bias (ramp.vbn_v) and settle_bias_gap (VBN against the IBIAS diode's voltage); ramp prints t_settle_ns, SETTLED falling after the sample | met: VBN 0.57-0.72 V over the corners, 2 uV from the diode's voltage; SETTLED falls 9.1-10.0 ns after the sample |
| DR4 | The bridge was compensated with the wrong sign. Fix: Cb = (32 Cu + Cp) / 31. | benches/dac_bridge.sp, row dac_bridge_steps (31-to-32 and 511-to-512 steps with 0, 0.5, 1 Cu on the LSB nodes, bridge resized by the same Cp); the model's DNL with Cp is not built yet (pending: model) | open: 0.0055 LSB at tt, 0.137 at ss_cold, 0.166 at ff_hot against 0.05 (pending: dac_bridge_steps, with its cause) |
| DR5 | The energy row's decision rate was not pinned. Fix: 10 decisions in each 1 us period at the tt bit rate, IBIAS pin counted. | benches/energy.sp: e_decision_fj with e_static_fj and e_dynamic_fj; rows cmp_energy (500 fJ) and cmp_energy_budget (270 fJ) | energy 326 fJ a decision at tt: row cmp_energy (500) met, budget row cmp_energy_budget (270) open (pending) |
| DR6 | The sampling path was budgeted only at boot_sw. Fix: plate switches on the boosted gate, a top short, a whole-path budget. | benches/track_res.sp at tt and ss_cold, rows track_tau, track_r_var. A transient sweep with SMPD held high stands in for the .dc sweep that the review names: the boosted gate's charge exists only in a transient. The ss_cold ramp at two slopes is not run yet. | met: tau 1.07 ns tt, 1.56 ns ss_cold; input-dependent part 78 / 89 Ohm; the two-slope ramp is open (pending: review-DR6-slopes) |
| DR7 | No static-error budget for rows 1-2. Fix: the budget, Vd at the sources at CLK falling, trim 0000. | the ramp's signed errors (tcl/ramp_post.tcl); benches/held.sp, row held_typ (each input held through its track phase) | met: held-input codes at tt within 0.562 LSB, the same codes as the ramp's |
| DR8 | The trim window was narrower than the step's spread over temperature. Fix: per corner, step <= 3.0 mV and 7 x step >= the largest raw offset. | the trim bench over 30 mismatch samples at each corner: rows trim_step, trim_monotonic, trim_cover, cmp_offset | met over 30 samples at each corner: greatest step 2.51 mV (ff_hot), all monotonic, least cover 1.53 mV (ss_cold), offset after trim at most 0.89 mV |
| DR9 | Bootstrap stress past 1.98 V. Fix: the \|Vgs\|, \|Vgd\|, \|Vds\| rule, boost <= 0.85 VDD, staged turn-off. | benches/boot_stress.sp at tt and ff_hot (IN = 0, 0.75, 1.5 V and a 0-to-1.5 V step), rows boot_vgs, boot_vgd, boot_vds | met: worst 1.929 / 1.957 / 1.953 V (Vgs / Vgd / Vds, ff_hot) |
| DR10 | boot_sw could open before the top plates. Fix: cdac makes SMPD after its top switches open, the drivers after that. | benches/edge_order.sp at every corner, rows edge_top_to_boot, edge_boot_to_drv (>= 0.3 ns) | met: at least 1.79 ns (top to boot_sw, ff_hot) and 2.36 ns (boot_sw to drivers, tt) |
| DR11 | VALID waited for both lines, and at full scale the losing line never fires. Fix: VALID from the first line. | benches/decide.sp at +/-0.7 V, row cmp_valid_fullscale; planted fault valid_both_lines; the ramp's end codes at ss_cold | met: VALID within 3.65-5.48 ns at +/-0.7 V; the planted fault valid_both_lines fails the row (signoff faults check); the ramp's end codes at ss_cold are right |
| L1 | Pointer preset to bit 9 while clk is high, not cleared. | rtl/sar_ctrl.sv; tests/seq.test (six codes exact) | done: seq.test passes |
| L2 | t_settle + t_reset - t_valid-to-b >= 10 DAC time constants at every corner. | settle.t_settle_ns (row settle_time) and decide.t_reset_ns; the DAC's time constant is not measured by a deck yet (the drivers were sized for about 0.25 ns at tt) | open: no deck measures the DAC's settling time constant yet (pending: review-L2) |
| L3 | Input capacitance <= 10 % of the top node. | benches/cin.sp, row cmp_cin | met: 28.4-33.0 fF against 66 fF |
| L4 | kT/C is about 0.11 mV rms differential. | the model's noise terms (not built yet) | not built yet (pending: model) |
| L5 | CLK starting high tracks with an uncharged boost capacitor. | benches/fixture.sp starts CLK low and every whole-ADC deck discards the first period; the overrun flag comes with the flow | done in the benches; the flag is not built yet (pending: logic) |
| L6 | A trim code found at 27 C drifts 2-3 mV at the temperature ends. | README.md says so; the trim bench searches at each corner as row 3 asks | stated |
| L7 | The power table counted the comparator and IBIAS pin apart. | benches/power.sp counts VDD, VREF and IBIAS once each (analog_uw) | done: analog power 12.8 uW at tt (row analog_power); the total waits for the flow (pending: power) |

## Second review of the plan (issue 4)

| case | finding | covered by | status |
|---|---|---|---|
| 1 | STA does not check DEC against the VALID edge that stores it: pd_latch makes DEC final only a short margin before VALID, DEC passes an input buffer and bit-select gates in the routed logic, d_cosim's flops need no setup time, and an input delay timed against the next VALID edge shows false slack. | the circuit side: row cmp_dec_margin (decide.t_dec_margin_ns at every corner; pd_latch's margin was lengthened past the plan's 0.3 ns); the STA side: the rule in flow/README.md for the flow's SDC (dec's maximum input delay of the VALID period less that margin, a minimum from its earliest change) | circuit side met: DEC final 0.77 ns (ff_hot) to 1.33 ns before VALID; STA side not built yet (pending: review2-case1) |
