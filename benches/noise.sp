noise: comparator input-referred noise, an ESTIMATE from .noise at the race's bias
* A time-domain comparator is not linear: this linearises it at a race's midpoint.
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
* line nodes held at 1.1 V, between VDD and the first inverter's trip, through 1 GH: a short
* at DC, open in the band, so each node integrates its noise current as in a race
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
* a race integrates about 3 ns at tt: 1 / (2 x 3 ns) = 170 MHz; flicker below 10 kHz is left to
* the trim. The default solver: KLU breaks .noise.
noise v(xdut.xvcdl.ap, xdut.xvcdl.an) vinp dec 20 10k 170meg
setplot noise2
let nu = inoise_total * 1e6
let noise_uv_rms = nu
echo "noise_uv_rms = $&noise_uv_rms"
.endc
.end
