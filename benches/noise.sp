noise: comparator input-referred noise, an ESTIMATE from .noise at the race's bias
* A time-domain comparator is not a linear circuit; this is a linearised estimate. Operating
* point: CLKC low (precharge off, tail on), inputs at the 0.88 V common mode, each line node held
* at 1.1 V (between VDD and the first inverter's trip, where a race spends its time) through a
* 1 GH inductor: a short at DC, an open in the noise band, so each line node integrates its
* noise current on its own capacitance as in a race. Output: the differential line voltage;
* input: the INP source. The race integrates for about T = 3 ns (VDD to the trip at tt), a
* noise bandwidth of 1/(2T) ~ 170 MHz; .noise is integrated from 10 kHz (flicker below the
* conversion's own time scale is left to the trim) to 170 MHz.
* noise_uv_rms: the integrated input-referred noise (an estimate). The default solver (KLU
* breaks .noise).
.include spice/vcdl.spice
.include spice/pd_latch.spice
.include spice/comparator.spice

.param ibias_nom=0.3u
.param vcm=0.88
Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias_nom}
Rib vdd ibias 10Meg
Cib ibias 0 2p
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vclk clk_s 0 0
Vinp vinp_s 0 DC {vcm} AC 1
Vinn vinn_s 0 DC {vcm}
Vsmp smp_c 0 {vdd}
.include benches/cmp_io.inc
XDUT vdd 0 ibias clkc inp inn t3 t2 t1 t0 vbn dec valid comparator
Vlp lpb 0 1.1
Vln lnb 0 1.1
Llp lpb xdut.xvcdl.ap 1G
Lln lnb xdut.xvcdl.an 1G

.control
set num_threads=1
op
let vs = v(xdut.xvcdl.s)
let itail = i(vlp) + i(vln)
echo "race operating point: S $&vs V, current into both line nodes $&itail A"
noise v(xdut.xvcdl.ap, xdut.xvcdl.an) vinp dec 20 10k 170meg
setplot noise2
let nu = inoise_total * 1e6
let noise_uv_rms = nu
echo "noise_uv_rms = $&noise_uv_rms"
.endc
.end
