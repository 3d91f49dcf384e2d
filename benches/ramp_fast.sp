partdsar ramp_fast: the whole ADC on transistors, the ramp's 16 levels on lines of twice its slope
* Run by bench ramp_slopes (tcl/slopes_bench.tcl) beside benches/ramp_adc.sp: conversion k
* samples the ramp's level k at the same instant, so any difference in code is tracking lag.
.param nconv = 16
.include benches/ramp_fast_src.inc
.include benches/fixture.sp
.include spice/boot_sw.spice
.include spice/cdac.spice
.include spice/vcdl.spice
.include spice/pd_latch.spice
.include spice/settle_dly.spice
.include spice/comparator.spice
.include spice/partdsar.spice
.include spice/sar_seq.spice
.include benches/adc.inc
.end
