partdsar ramp_fast: the whole ADC on transistors, the ramp's 16 levels on lines of twice its slope
* Run by bench ramp_slopes (tcl/slopes_bench.tcl) beside benches/ramp_adc.sp: conversion k
* samples the ramp's level k at the same instant, so any difference in code is tracking lag.
.param nconv = 16
* tshift: where in the 16 conversions this run starts, 0 for all of them (bench ramp_slopes runs
* them in two runs side by side; adcmeas::runs); the warm-up conversion then samples the level
* before the run's first, or the slow ramp's last level at the start
.param tshift = 0
* twin: where the window of the LSB, top-node and bias figures starts, after any warm-up
.param twin = 1.5u
.param step = {2.92 / 15}
.param vshift = {step * tshift / 1u}
.param vwarm = {tshift > 0 ? -1.46 + (tshift / 1u - 1) * step : 1.46}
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
