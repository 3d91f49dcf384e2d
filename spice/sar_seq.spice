* sar_seq
.subckt sar_seq CLK RSTN VALID DEC SETTLED BUSY CLKC B9 B8 B7 B6 B5 B4 B3 B2 B1 B0
+ DONE D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 OVR VSS

* inputs {clk, rstn, valid, dec, settled}, the model's two priming inputs and the paths' gate;
* the bridges read and drive against VSS, so the logic rides on its user's ground
aseq_in [%vd(CLK VSS) %vd(RSTN VSS) %vd(VALID VSS) %vd(DEC VSS) %vd(SETTLED VSS)
+ %vd(PRIME1 VSS) %vd(PRIME2 VSS) %vd(PRIMED VSS)]
+ [clk_d rstn_d valid_d dec_d settled_d prime1_d prime2_d primed_d] seq_in
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n

* Priming of the d_cosim model: its outputs all rise and fall once in the first 3 ns, before
* sar_ctrl drives them, because d_cosim can drop an output's first rise (rtl/sar_ctrl_cosim.v).
* Whether a priming rise is dropped depends on the heap, so each path below is an AND with
* PRIMED, low until 4 ns: the blocks never see the priming, and a run does not depend on where
* its files lie. A simulation aid, not part of the circuit.
VPRIME1 PRIME1 VSS PWL(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)
VPRIME2 PRIME2 VSS PWL(0 0 2n 0 2.1n {vdd})
VPRIMED PRIMED VSS PWL(0 0 4n 0 4.1n {vdd})

* sequencer
aseq [clk_d rstn_d valid_d dec_d settled_d prime1_d prime2_d]
+ [smp_d busy_d clkc_d b9_d b8_d b7_d b6_d b5_d b4_d b3_d b2_d b1_d b0_d
+ done_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d ovr_d] seq_cosim
.model seq_cosim d_cosim simulation="$ROOT/build/cosim/sar_ctrl_cosim.so" delay=0.1n

* each path's logic: the routed sequencer's slow-corner delay from the input pin to the input of
* the kit cell that drives the output (build/flow/seq_timing.txt of make flow; the run is named
* in flow/README.md), less 0.1 ns in the input bridge, 0.1 ns in the model and 0.2 ns to VDD/2
* in the output bridge's 0.4 ns edge
* busy from valid: 1.267 ns rising, 1.420 falling
abusy [busy_d primed_d] busy_l seq_busy
.model seq_busy d_and rise_delay=0.867n fall_delay=1.020n
* clkc from settled: 0.484 ns rising, 1.150 falling
aclkc [clkc_d primed_d] clkc_l seq_clkc
.model seq_clkc d_and rise_delay=0.084n fall_delay=0.750n
* b from valid: 3.20-3.66 ns, all at b[0]'s 3.656
ab9 [b9_d primed_d] b9_l seq_b
ab8 [b8_d primed_d] b8_l seq_b
ab7 [b7_d primed_d] b7_l seq_b
ab6 [b6_d primed_d] b6_l seq_b
ab5 [b5_d primed_d] b5_l seq_b
ab4 [b4_d primed_d] b4_l seq_b
ab3 [b3_d primed_d] b3_l seq_b
ab2 [b2_d primed_d] b2_l seq_b
ab1 [b1_d primed_d] b1_l seq_b
ab0 [b0_d primed_d] b0_l seq_b
.model seq_b d_and rise_delay=3.256n fall_delay=3.256n
* done and d from valid to their pins: 2.70-2.77 ns, all at d[8]'s 2.768
adone [done_d primed_d] done_l seq_d
ad9 [d9_d primed_d] d9_l seq_d
ad8 [d8_d primed_d] d8_l seq_d
ad7 [d7_d primed_d] d7_l seq_d
ad6 [d6_d primed_d] d6_l seq_d
ad5 [d5_d primed_d] d5_l seq_d
ad4 [d4_d primed_d] d4_l seq_d
ad3 [d3_d primed_d] d3_l seq_d
ad2 [d2_d primed_d] d2_l seq_d
ad1 [d1_d primed_d] d1_l seq_d
ad0 [d0_d primed_d] d0_l seq_d
.model seq_d d_and rise_delay=2.368n fall_delay=2.368n
* ovr from clk to its pin: 1.182 ns
aovr [ovr_d primed_d] ovr_l seq_ovr
.model seq_ovr d_and rise_delay=0.782n fall_delay=0.782n

* to the output cells, VSS to the corner's VDD
aseq_out [busy_l clkc_l b9_l b8_l b7_l b6_l b5_l b4_l b3_l b2_l b1_l b0_l]
+ [%vd(BUSY VSS) %vd(CLKC VSS) %vd(B9 VSS) %vd(B8 VSS) %vd(B7 VSS) %vd(B6 VSS) %vd(B5 VSS)
+ %vd(B4 VSS) %vd(B3 VSS) %vd(B2 VSS) %vd(B1 VSS) %vd(B0 VSS)] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=0.4n t_fall=0.4n

* the code and flags leave the macro, where only the bench reads them: ideal edges at the
* routed delay to the pin, their buf_2 included
aseq_pin [done_l d9_l d8_l d7_l d6_l d5_l d4_l d3_l d2_l d1_l d0_l ovr_l]
+ [%vd(DONE VSS) %vd(D9 VSS) %vd(D8 VSS) %vd(D7 VSS) %vd(D6 VSS) %vd(D5 VSS)
+ %vd(D4 VSS) %vd(D3 VSS) %vd(D2 VSS) %vd(D1 VSS) %vd(D0 VSS) %vd(OVR VSS)] seq_pin
.model seq_pin dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=0.4n t_fall=0.4n
.ends sar_seq
