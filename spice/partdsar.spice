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

***** sequencer *****
* rtl/sar_ctrl.sv in d_cosim with the routed delays up to each output's driving cell; the kit
* cells themselves, and the cells on the inputs, are simulated from their transistors, so no
* ideal source drives an analog block
XSEQ CLK RSTN VALID DEC SETTLED busy_a clkc_a b9_a b8_a b7_a b6_a b5_a b4_a b3_a b2_a b1_a b0_a
+ DONE D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 OVR VSS sar_seq

* the pins' cells below take VDD through a 0 V source, so that bench power reads their current
* apart from the analog blocks': OpenSTA's logic power counts them with their loads
VLOGIC VDD VDDL 0

* input pins' cells, as loads: two clkbuf_4 at the root of valid's tree, a buf_2 on each other
XIV1 VALID VSS VSS VDDL VDDL valid_t1 sky130_fd_sc_hd__clkbuf_4
XIV2 VALID VSS VSS VDDL VDDL valid_t2 sky130_fd_sc_hd__clkbuf_4
XID DEC VSS VSS VDDL VDDL dec_b sky130_fd_sc_hd__buf_2
XIS SETTLED VSS VSS VDDL VDDL settled_b sky130_fd_sc_hd__buf_2
XIR RSTN VSS VSS VDDL VDDL rstn_b sky130_fd_sc_hd__buf_2

* output cells: the routed netlist's buf_2 at every port; smp is clk through its buffer alone
XOSMP CLK VSS VSS VDDL VDDL SMP sky130_fd_sc_hd__buf_2
XOBUSY busy_a VSS VSS VDDL VDDL BUSY sky130_fd_sc_hd__buf_2
XOCLKC clkc_a VSS VSS VDDL VDDL CLKC sky130_fd_sc_hd__buf_2
XOB9 b9_a VSS VSS VDDL VDDL B9 sky130_fd_sc_hd__buf_2
XOB8 b8_a VSS VSS VDDL VDDL B8 sky130_fd_sc_hd__buf_2
XOB7 b7_a VSS VSS VDDL VDDL B7 sky130_fd_sc_hd__buf_2
XOB6 b6_a VSS VSS VDDL VDDL B6 sky130_fd_sc_hd__buf_2
XOB5 b5_a VSS VSS VDDL VDDL B5 sky130_fd_sc_hd__buf_2
XOB4 b4_a VSS VSS VDDL VDDL B4 sky130_fd_sc_hd__buf_2
XOB3 b3_a VSS VSS VDDL VDDL B3 sky130_fd_sc_hd__buf_2
XOB2 b2_a VSS VSS VDDL VDDL B2 sky130_fd_sc_hd__buf_2
XOB1 b1_a VSS VSS VDDL VDDL B1 sky130_fd_sc_hd__buf_2
XOB0 b0_a VSS VSS VDDL VDDL B0 sky130_fd_sc_hd__buf_2

.ends partdsar
