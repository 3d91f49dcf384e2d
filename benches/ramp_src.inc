* The 16-code differential ramp at 0.75 V common mode (benches ramp and model): Vd runs from
* -1.46 V at the first measured sample (2.000625 us) to +1.46 V at the sixteenth, starting
* 250 ns early so that the tracking lag is steady, and held outside 1.75 .. 17.25 us
.param nconv = 16
.param ts1 = 2.000625u
.param slope = {2.92 / 15u}
.param vda = {-1.46 + slope * (1.75u - ts1)}
.param vdb = {-1.46 + slope * (17.25u - ts1)}
Vinp vinp_src 0 PWL(0 {0.75 + vda / 2} 1.75u {0.75 + vda / 2} 17.25u {0.75 + vdb / 2})
Vinn vinn_src 0 PWL(0 {0.75 - vda / 2} 1.75u {0.75 - vda / 2} 17.25u {0.75 - vdb / 2})
