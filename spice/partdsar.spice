* partdsar
.subckt partdsar VDD VSS VREF IBIAS CLK RSTN VINP VINN TRIM3 TRIM2 TRIM1 TRIM0
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE OVR

***** analog blocks *****
* sampling switches
xbp VDD VSS SMPD VINP SBP BGP boot_sw
xbn VDD VSS SMPD VINN SBN BGN boot_sw

* DAC
xdac VDD VSS VREF SMP B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 SBP SBN BGP BGN SMPD TOPP TOPN EN cdac

* comparator
xcmp VDD VSS IBIAS CLKC TOPP TOPN TRIM3 TRIM2 TRIM1 TRIM0 VBN DEC VALID comparator

* settle delay: counts from the later of BUSY falling and the DAC's drivers taking the code
xsd VDD VSS VBN BUSY SETTLED EN settle_dly

***** wire loads between blocks *****
* comparator inputs, run side by side
CWTP TOPP VSS 9f $ 60 um met2 from cdac to the comparator, 0.15 fF/um
CWTN TOPN VSS 9f $ same as CWTP
CWTT TOPP TOPN 3f $ the same 60 um pair, 0.05 fF/um between them
* comparator to logic and back
CWDC DEC VSS 18f $ 120 um met2, 0.15 fF/um
CWVA VALID VSS 18f $ 120 um met2, 0.15 fF/um
CWCK CLKC VSS 18f $ 120 um met2, 0.15 fF/um
* logic to cdac and settle_dly
CWB9 B9 VSS 23f $ 150 um met2 to cdac's drivers, 0.15 fF/um
CWB8 B8 VSS 23f $ same as CWB9
CWB7 B7 VSS 23f $ same as CWB9
CWB6 B6 VSS 23f $ same as CWB9
CWB5 B5 VSS 23f $ same as CWB9
CWB4 B4 VSS 23f $ same as CWB9
CWB3 B3 VSS 23f $ same as CWB9
CWB2 B2 VSS 23f $ same as CWB9
CWB1 B1 VSS 23f $ same as CWB9
CWB0 B0 VSS 23f $ same as CWB9
CWSM SMP VSS 23f $ 150 um met2 to cdac, 0.15 fF/um
CWBU BUSY VSS 15f $ 100 um met2 to settle_dly, 0.15 fF/um
CWSE SETTLED VSS 15f $ 100 um met2 from settle_dly, 0.15 fF/um
* bias and enables
CWVB VBN VSS 9f $ 60 um met1 from the comparator to settle_dly, 0.15 fF/um
CWEN EN VSS 12f $ 80 um met2 from cdac to settle_dly, 0.15 fF/um
* sampling switches to cdac
CWSD SMPD VSS 24f $ 2 x 80 um met2 from cdac to both boot_sw, 0.15 fF/um
CWSP SBP VSS 6f $ 40 um met2 from boot_sw's output to cdac's bus, 0.15 fF/um
CWSN SBN VSS 6f $ same as CWSP
CWGP BGP VSS 6f $ 40 um met2 from boot_sw's boosted gate to cdac, 0.15 fF/um
CWGN BGN VSS 6f $ same as CWGP

***** sequencer (d_cosim) *****
* The bridges and the model share the sequencer's valid-to-b delay of 1.5 ns (VALID at VDD/2 to
* B[k] at VDD/2): 0.1 ns in, 1.2 ns in the model, 0.4 ns out (a linear edge, VDD/2 at 0.2 ns).
* Every path through the sequencer gets the same delay. The bridges read and drive against VSS,
* so the logic rides on the macro's ground.

* inputs {clk, rstn, valid, dec, settled}
aseq_in [%vd(CLK VSS) %vd(RSTN VSS) %vd(VALID VSS) %vd(DEC VSS) %vd(SETTLED VSS)]
+ [clk_d rstn_d valid_d dec_d settled_d] seq_in
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n

* sequencer
aseq [clk_d rstn_d valid_d dec_d settled_d]
+ [smp_d busy_d clkc_d b9_d b8_d b7_d b6_d b5_d b4_d b3_d b2_d b1_d b0_d
+ done_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d ovr_d] seq_cosim
.model seq_cosim d_cosim simulation="$ROOT/build/cosim/sar_ctrl_cosim.so" delay=1.2n

* outputs {smp, busy, clkc, b[9:0], done, d[9:0], ovr}, VSS to the corner's VDD
aseq_out [smp_d busy_d clkc_d b9_d b8_d b7_d b6_d b5_d b4_d b3_d b2_d b1_d b0_d
+ done_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d ovr_d]
+ [%vd(SMP VSS) %vd(BUSY VSS) %vd(CLKC VSS)
+ %vd(B9 VSS) %vd(B8 VSS) %vd(B7 VSS) %vd(B6 VSS) %vd(B5 VSS)
+ %vd(B4 VSS) %vd(B3 VSS) %vd(B2 VSS) %vd(B1 VSS) %vd(B0 VSS)
+ %vd(DONE VSS) %vd(D9 VSS) %vd(D8 VSS) %vd(D7 VSS) %vd(D6 VSS) %vd(D5 VSS)
+ %vd(D4 VSS) %vd(D3 VSS) %vd(D2 VSS) %vd(D1 VSS) %vd(D0 VSS) %vd(OVR VSS)] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=0.4n t_fall=0.4n

.ends partdsar
