* comparator: the time-domain comparator, vcdl + pd_latch (wiring only).
* VBN is a pin so that settle_dly, outside, is biased from the vcdl's IBIAS diode.
.subckt comparator VDD VSS IBIAS CLKC INP INN TRIM3 TRIM2 TRIM1 TRIM0 VBN DEC VALID
XVCDL VDD VSS IBIAS CLKC INP INN TRIM3 TRIM2 TRIM1 TRIM0 VBN OUTP OUTN vcdl
XPD VDD VSS OUTP OUTN DEC VALID pd_latch
* pd_latch abuts vcdl's bottom edge, where INP and INN meet OUTP and OUTN
CWOP OUTP VSS 0.15f $ 1 um met2 across the joint, 0.15 fF/um
CWON OUTN VSS 0.15f $ same as CWOP
.ends comparator
