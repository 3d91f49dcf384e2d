partdsar ramp_adc: the whole ADC on transistors, a 16-code differential ramp at 0.75 V common mode
* Run by the benches ramp (tcl/ramp_bench.tcl, beside benches/dac_tau.sp), ramp_slopes and model.
* Vd runs from -1.46 V at the first measured sample (2.000625 us) to +1.46 V at the sixteenth,
* starting 250 ns early so that the tracking lag is steady, and held outside 1.75 .. 17.25 us
.param nconv = 16
* tshift: where on the 16-conversion ramp this run starts, 0 for the whole ramp (the benches
* run it in two runs side by side, each with its own warm-up period as the whole ramp has;
* adcmeas::runs)
.param tshift = 0
* twin: where the window of the LSB, top-node and bias figures starts, after any warm-up
.param twin = 1.5u
.param ts1 = 2.000625u
.param slope = {2.92 / 15u}
.param tend = {17.25u - tshift}
.param vda = {-1.46 + slope * (1.75u + tshift - ts1)}
.param vdb = {-1.46 + slope * (17.25u - ts1)}
Vinp vinp_src 0 PWL(0 {0.75 + vda / 2} 1.75u {0.75 + vda / 2} {tend} {0.75 + vdb / 2})
Vinn vinn_src 0 PWL(0 {0.75 - vda / 2} 1.75u {0.75 - vda / 2} {tend} {0.75 - vdb / 2})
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
