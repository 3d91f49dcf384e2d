# Real-number model

The model in model/ converts as partdsar does, one block a file, and runs in Icarus Verilog
(`iverilog -g2012`) around the sequencer's own RTL, rtl/sar_ctrl.sv. The bench model
(tcl/model_bench.tcl, `make model`) simulates every parameter at the corner of its row and then
runs the model, so each figure it prints comes from that run.

## Blocks

| file | block | behaviour |
|---|---|---|
| source.sv | ideal source | vd = ramp + sine, set by plusargs |
| sampler.sv | 1 kOhm source, boot_sw, plate switch, top short | one pole, dv/dt = (vd - v) / tau, held at SMP falling |
| cdac_model.sv | cdac | two nodes a side joined by the bridge, charges frozen at the sampling instant, each capacitor drawn once from the kit's MIM matching, kT/C on both nodes; EN after SMP |
| cmp_model.sv | comparator | DEC = 1 when vd + offset + noise < 0; VALID after the decision delay; no decision at a zero effective input |
| settle_model.sv | settle_dly | SETTLED falls t_settle after the later of BUSY falling and EN rising |
| adc_model.sv | partdsar | the blocks and sar_ctrl, with the path delays of busy, clkc and b that spice/sar_seq.spice gives the sequencer |
| tb_model.sv | bench | CLK and RSTN as benches/fixture.sp drives them; one line a period with the code, DONE and OVR |

The decision delay follows the measured races:

    t = t_fs + t_span exp(-|v| / v_k) + tau ln(v_min / |v|)   (the last term below v_min only)

where v is the input less the offset. The exponential term is the tail current moving into the
faster line; the logarithmic term is the latch's resolution below the least measured input.

## Parameters

Each is simulated by the bench at the row's corner, on the netlist signoff supplies.

| parameter | deck | figure printed |
|---|---|---|
| offset at trim 0000, trim step, residual after the search | benches/trim.sp | offset_trim0_mv, trim_step_mv, offset_resid_mv |
| decision delay at 13 inputs from 0.1 mV to 0.7 V, reset | benches/model_decide.sp | t_dec_fs_ns, t_dec_span_ns, t_dec_vk_mv, t_dec_tau_ns, t_dec_vmin_mv, t_dec_fit_err_ns, t_reset_ns |
| input-referred noise (an estimate from .noise) | benches/noise.sp | noise_estimate_uv_rms |
| unit, bridge, LSB-node and top-node parasitic, EN delay | benches/model_dac.sp | cu_ff, cb_ff, cp_ff, ctp_ff, t_en_ns |
| tracking time constant | benches/track_res.sp | tau_track_ns |
| t_settle from BUSY and from EN, SETTLED rising | benches/settle.sp | t_settle_ns, t_settle_en_ns, t_rise_ns |

model_dac.sp steps a 4 Cu plate of the MSB array and then one of the LSB array, with both nodes
floating, and solves the two nodes' charge equations for the bridge and both nodes' totals. The
MIM matching (sw_mm_cmim in models_global.spice, sw_cap_mim_dw in parameters_cap_nom.spice) is
read from the kit at run time.

## Runs and figures

| run | model set-up | figures |
|---|---|---|
| SNDR | every capacitor drawn, noise, kT/C, offset after trim; seeds 1 to 4 | sndr_db, the worst seed |
| code sweep | as SNDR, seed 1, 16 hits a code | dnl_lsb, inl_lsb, missing_codes |
| agreement | nominal capacitors, no noise, offset at trim 0000 | agree_lsb, conv_time_ns |
| transistor ramp | benches/ramp_adc.sp, the deck of bench ramp without its DAC-only time-constant deck, at the same corner, as two runs of 8 conversions side by side (tshift 0 and 7 us, the second from one conversion early), shared with bench ramp's runs at that corner and started first | the 16 codes that agree_lsb compares |

The SNDR record holds 2048 samples with the sine in bin 207 (101.07 kHz at 1 MS/s) at
-0.5 dBFS, coherent, so no window is applied. DNL and INL come from the histogram of a slow
ramp over codes 1 to 1022, with INL against the line through the end transitions.
`make linearity` runs the same sweep at 64 hits a code for every seed (bench linearity) and
records it in doc/linearity.md.
