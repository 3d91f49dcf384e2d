partdsar ramp_slopes: the whole ADC on transistors at two input slopes
* Conversions 1-16 take the specification's ramp; 17-32 sample the same 16 levels on lines of
* twice its slope, so any difference in code is tracking lag.
.param nconv = 32
.include benches/ramp_slopes_src.inc

.include benches/fixture.sp
.include spice/boot_sw.spice
.include spice/cdac.spice
.include spice/vcdl.spice
.include spice/pd_latch.spice
.include spice/settle_dly.spice
.include spice/comparator.spice
.include spice/partdsar.spice
.include benches/adc.inc
.end
