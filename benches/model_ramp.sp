partdsar model_ramp: the model bench's transistor ramp, the ramp bench's without its DAC-only cdac
* The model's agreement needs the 16 codes alone; the DAC-only instance that ramp.sp adds for
* the DAC's time constant would more than double this run (128 s against 296 s for three
* conversions at tt).
.include benches/ramp_src.inc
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
