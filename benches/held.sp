partdsar held: the whole ADC at the ramp's 16 input values, each held through its track phase
.param nconv = 16
* tshift: where in the 16 conversions this run starts, 0 for all of them (bench held runs them
* in two runs side by side, each with its own warm-up period; adcmeas::runs)
.param tshift = 0
* twin: where the window of the LSB, top-node and bias figures starts, after any warm-up
.param twin = 1.5u
.param step = {2.92 / 15}
.param vshift = {step * tshift / 1u}
* Vd_k = -1.46 + (k - 1) * step, applied from k + 0.2 us (k = 2..16); Vd_1 from the start,
* through the discarded first period. Conversion k tracks from 0.5 + k us and samples at 1 + k us.
Vinp vinp_src 0 PWL(0 {0.75 + (-1.46 + vshift) / 2}
+ 2.2u {0.75 + (-1.46 + vshift) / 2} 2.201u {0.75 + (-1.46 + 1 * step + vshift) / 2}
+ 3.2u {0.75 + (-1.46 + 1 * step + vshift) / 2} 3.201u {0.75 + (-1.46 + 2 * step + vshift) / 2}
+ 4.2u {0.75 + (-1.46 + 2 * step + vshift) / 2} 4.201u {0.75 + (-1.46 + 3 * step + vshift) / 2}
+ 5.2u {0.75 + (-1.46 + 3 * step + vshift) / 2} 5.201u {0.75 + (-1.46 + 4 * step + vshift) / 2}
+ 6.2u {0.75 + (-1.46 + 4 * step + vshift) / 2} 6.201u {0.75 + (-1.46 + 5 * step + vshift) / 2}
+ 7.2u {0.75 + (-1.46 + 5 * step + vshift) / 2} 7.201u {0.75 + (-1.46 + 6 * step + vshift) / 2}
+ 8.2u {0.75 + (-1.46 + 6 * step + vshift) / 2} 8.201u {0.75 + (-1.46 + 7 * step + vshift) / 2}
+ 9.2u {0.75 + (-1.46 + 7 * step + vshift) / 2} 9.201u {0.75 + (-1.46 + 8 * step + vshift) / 2}
+ 10.2u {0.75 + (-1.46 + 8 * step + vshift) / 2} 10.201u {0.75 + (-1.46 + 9 * step + vshift) / 2}
+ 11.2u {0.75 + (-1.46 + 9 * step + vshift) / 2} 11.201u {0.75 + (-1.46 + 10 * step + vshift) / 2}
+ 12.2u {0.75 + (-1.46 + 10 * step + vshift) / 2} 12.201u {0.75 + (-1.46 + 11 * step + vshift) / 2}
+ 13.2u {0.75 + (-1.46 + 11 * step + vshift) / 2} 13.201u {0.75 + (-1.46 + 12 * step + vshift) / 2}
+ 14.2u {0.75 + (-1.46 + 12 * step + vshift) / 2} 14.201u {0.75 + (-1.46 + 13 * step + vshift) / 2}
+ 15.2u {0.75 + (-1.46 + 13 * step + vshift) / 2} 15.201u {0.75 + (-1.46 + 14 * step + vshift) / 2}
+ 16.2u {0.75 + (-1.46 + 14 * step + vshift) / 2} 16.201u {0.75 + (-1.46 + 15 * step + vshift) / 2})
Vinn vinn_src 0 PWL(0 {0.75 - (-1.46 + vshift) / 2}
+ 2.2u {0.75 - (-1.46 + vshift) / 2} 2.201u {0.75 - (-1.46 + 1 * step + vshift) / 2}
+ 3.2u {0.75 - (-1.46 + 1 * step + vshift) / 2} 3.201u {0.75 - (-1.46 + 2 * step + vshift) / 2}
+ 4.2u {0.75 - (-1.46 + 2 * step + vshift) / 2} 4.201u {0.75 - (-1.46 + 3 * step + vshift) / 2}
+ 5.2u {0.75 - (-1.46 + 3 * step + vshift) / 2} 5.201u {0.75 - (-1.46 + 4 * step + vshift) / 2}
+ 6.2u {0.75 - (-1.46 + 4 * step + vshift) / 2} 6.201u {0.75 - (-1.46 + 5 * step + vshift) / 2}
+ 7.2u {0.75 - (-1.46 + 5 * step + vshift) / 2} 7.201u {0.75 - (-1.46 + 6 * step + vshift) / 2}
+ 8.2u {0.75 - (-1.46 + 6 * step + vshift) / 2} 8.201u {0.75 - (-1.46 + 7 * step + vshift) / 2}
+ 9.2u {0.75 - (-1.46 + 7 * step + vshift) / 2} 9.201u {0.75 - (-1.46 + 8 * step + vshift) / 2}
+ 10.2u {0.75 - (-1.46 + 8 * step + vshift) / 2} 10.201u {0.75 - (-1.46 + 9 * step + vshift) / 2}
+ 11.2u {0.75 - (-1.46 + 9 * step + vshift) / 2} 11.201u {0.75 - (-1.46 + 10 * step + vshift) / 2}
+ 12.2u {0.75 - (-1.46 + 10 * step + vshift) / 2} 12.201u {0.75 - (-1.46 + 11 * step + vshift) / 2}
+ 13.2u {0.75 - (-1.46 + 11 * step + vshift) / 2} 13.201u {0.75 - (-1.46 + 12 * step + vshift) / 2}
+ 14.2u {0.75 - (-1.46 + 12 * step + vshift) / 2} 14.201u {0.75 - (-1.46 + 13 * step + vshift) / 2}
+ 15.2u {0.75 - (-1.46 + 13 * step + vshift) / 2} 15.201u {0.75 - (-1.46 + 14 * step + vshift) / 2}
+ 16.2u {0.75 - (-1.46 + 14 * step + vshift) / 2} 16.201u {0.75 - (-1.46 + 15 * step + vshift) / 2})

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
