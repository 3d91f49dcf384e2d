* comparator: the time-domain comparator, vcdl + pd_latch (wiring only).
* VBN is a pin so that settle_dly, outside, is biased from the vcdl's IBIAS diode.
.subckt comparator VDD VSS IBIAS CLKC INP INN TRIM3 TRIM2 TRIM1 TRIM0 VBN DEC VALID
XVCDL VDD VSS IBIAS CLKC INP INN TRIM3 TRIM2 TRIM1 TRIM0 VBN OUTP OUTN vcdl
XPD VDD VSS OUTP OUTN DEC VALID pd_latch
.ends comparator
