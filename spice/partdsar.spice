* partdsar: top level of the 10-bit 1 MS/s asynchronous SAR ADC (architecture.md "Block diagram",
* "Blocks and ports", "Conversion"). Wiring only: the analog blocks, and the sequencer sar_ctrl
* (rtl/sar_ctrl.sv) co-simulated through ngspice's d_cosim (Verilator, built by `make cosim`
* as build/cosim/sar_ctrl_cosim.so) behind XSPICE bridges. No devices of its own.
*
* Leaves (boot_sw, cdac, vcdl, pd_latch, settle_dly) and the parent comparator are included by
* the deck, as signoff supplies the leaves. $ROOT in the .model line is the project's root:
* signoff substitutes it in the deck and in every file the deck includes, this one too, so a
* deck run by hand needs the path written out.
*
* Delays, VALID at VDD/2 to B[k] at VDD/2 = 1.5 ns, the routed netlist's slow-corner figure
* that architecture.md assumes until the flow gives it:
*   adc_bridge 0.1 ns  the logic's input pin (threshold crossing into the first gate)
*   d_cosim    1.2 ns  valid to Q of the pointer and R flops plus the b = R | pointer OR gate
*   dac_bridge 0.4 ns  output edge, 0 to 100 % linear, so it crosses VDD/2 after 0.2 ns
* Every path through the sequencer (CLK to SMP, BUSY, CLKC, DONE, D) gets the same 1.5 ns.
* Bridges read and drive against VSS (%vd), not ground, so the sequencer rides on the macro's
* own ground; thresholds at {vdd/2}, the corner's supply.

.subckt partdsar VDD VSS VREF IBIAS CLK VINP VINN TRIM3 TRIM2 TRIM1 TRIM0
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE

***** analog blocks *****

* Bootstrapped input switches: VINP/VINN to the sampling buses while SMPD is high; their
* boosted gates BGP/BGN also run the cdac's plate input switches (DR6).
xbp VDD VSS SMPD VINP SBP BGP boot_sw
xbn VDD VSS SMPD VINN SBN BGN boot_sw

* Split-capacitor DAC: samples on SMP, makes SMPD after its top switches open (DR10), drives
* its plates from B9..B0; TOPP/TOPN are the comparator's inputs (INP = TOPP, DR1).
xdac VDD VSS VREF SMP B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 SBP SBN BGP BGN SMPD TOPP TOPN cdac

* Time-domain comparator: race started by CLKC falling; DEC = 1 when TOPP's line fires first;
* VALID from the first line to fire (DR11); holds the IBIAS diode and exports VBN (DR3).
xcmp VDD VSS IBIAS CLKC TOPP TOPN TRIM3 TRIM2 TRIM1 TRIM0 VBN DEC VALID comparator

* Settle delay on the comparator's bias: SETTLED falls t_settle after BUSY falls.
xsd VDD VSS VBN BUSY SETTLED settle_dly

***** sequencer (d_cosim) *****

* Inputs, in the order of the wrapper's vector {clk, valid, dec, settled}.
aseq_in [%vd(CLK VSS) %vd(VALID VSS) %vd(DEC VSS) %vd(SETTLED VSS)]
+ [clk_d valid_d dec_d settled_d] seq_in
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n

* The sequencer; outputs in the order of the wrapper's vector
* {smp, busy, clkc, b[9:0], done, d[9:0]}.
aseq [clk_d valid_d dec_d settled_d]
+ [smp_d busy_d clkc_d b9_d b8_d b7_d b6_d b5_d b4_d b3_d b2_d b1_d b0_d
+ done_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] seq_cosim
.model seq_cosim d_cosim simulation="$ROOT/build/cosim/sar_ctrl_cosim.so" delay=1.2n

* Outputs, each against VSS, swinging VSS to the corner's VDD.
aseq_out [smp_d busy_d clkc_d b9_d b8_d b7_d b6_d b5_d b4_d b3_d b2_d b1_d b0_d
+ done_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d]
+ [%vd(SMP VSS) %vd(BUSY VSS) %vd(CLKC VSS)
+ %vd(B9 VSS) %vd(B8 VSS) %vd(B7 VSS) %vd(B6 VSS) %vd(B5 VSS)
+ %vd(B4 VSS) %vd(B3 VSS) %vd(B2 VSS) %vd(B1 VSS) %vd(B0 VSS)
+ %vd(DONE VSS) %vd(D9 VSS) %vd(D8 VSS) %vd(D7 VSS) %vd(D6 VSS) %vd(D5 VSS)
+ %vd(D4 VSS) %vd(D3 VSS) %vd(D2 VSS) %vd(D1 VSS) %vd(D0 VSS)] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=0.4n t_fall=0.4n

.ends partdsar
