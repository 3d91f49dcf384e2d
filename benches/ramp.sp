partdsar ramp: the whole ADC on transistors, a 16-code differential ramp at 0.75 V common mode
* Rows ramp_typ (<= 1 LSB at tt), ramp_corners (<= 2 LSB), conv_time (<= 1000 ns); DR2, DR3, DR7.
* Vd runs linearly from -1.46 V at the first measured sampling instant (CLK falling at
* 2.000625 us) to +1.46 V at the sixteenth (17.000625 us), 0.19467 V/us, through the 1 kOhm
* of the fixture. It starts 250 ns before the first sample (the tracking lag is then steady,
* > 100 time constants) and is held outside 1.75 .. 17.25 us. Each input swings 0.75 V +/- Vd/2.
* tcl/ramp_post.tcl reads the conversion lines and prints each code against its ideal value,
* its signed error, code_err_lsb and conv_time_ns.
.param nconv = 16
.param ts1 = 2.000625u
.param slope = {2.92 / 15u}
.param vda = {-1.46 + slope * (1.75u - ts1)}
.param vdb = {-1.46 + slope * (17.25u - ts1)}
Vinp vinp_src 0 PWL(0 {0.75 + vda / 2} 1.75u {0.75 + vda / 2} 17.25u {0.75 + vdb / 2})
Vinn vinn_src 0 PWL(0 {0.75 - vda / 2} 1.75u {0.75 - vda / 2} 17.25u {0.75 - vdb / 2})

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
