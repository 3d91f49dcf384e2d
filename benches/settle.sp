settle: settle_dly alone, biased from the vcdl's VBN (IBIAS diode)
.include spice/vcdl.spice
.include spice/settle_dly.spice

.param ibias_nom=0.3u
Vdd vdd 0 {vdd}
Vds vdd vdds 0
Vhalf half 0 {vdd/2}
Ibias vdd ibias {ibias_nom}
Rib vdd ibias 10Meg
Cib ibias 0 2p

* vcdl in reset, only for VBN
Vck clkc 0 {vdd}
Vinp inp 0 0.88
Vinn inn 0 0.88
XV vdd 0 ibias clkc inp inn 0 0 0 0 vbn outp outn vcdl

* IN: high 20 ns, low 40 ns, three times; EN high
Vin in 0 PULSE({vdd} 0 20n 0.2n 0.2n 40n 60n)
XDUT vdds 0 vbn in out vdds settle_dly
Cout out 0 3f

* EN: IN low from 10 ns, EN rises at 30 ns and falls at 70 ns
Vin2 in2 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
Ven2 en2 0 pwl(0 0 30n 0 30.2n {vdd} 70n {vdd} 70.2n 0)
XDEN vdd 0 vbn in2 out2 en2 settle_dly
Cout2 out2 0 3f

.save v(half) v(in) v(out) i(vds) v(in2) v(en2) v(out2)
.control
set num_threads=1
tran 5p 200n 0 20p
let vh = v(half)[0]

* third IN cycle: falls at 140 ns, rises at 180.2 ns
meas tran tinf when v(in)=$&vh fall=3
meas tran toutf when v(out)=$&vh fall=3
meas tran tinr when v(in)=$&vh rise=3
meas tran toutr when v(out)=$&vh rise=3
let t_settle_ns = (toutf - tinf) * 1e9
let t_rise_in = (toutr - tinr) * 1e9

* EN rising and falling
meas tran tenr when v(en2)=$&vh rise=1
meas tran tout2f when v(out2)=$&vh fall=1
meas tran tenf when v(en2)=$&vh fall=1
meas tran tout2r when v(out2)=$&vh rise=1
let t_settle_en_ns = (tout2f - tenr) * 1e9
let t_rise_en = (tout2r - tenf) * 1e9
let t_rise_ns = t_rise_in * (t_rise_in ge t_rise_en) + t_rise_en * (t_rise_in lt t_rise_en)

* supply energy of one IN cycle, 11 cycles a conversion at 1 MS/s
meas tran qcyc integ i(vds) from=80n to=140n
let p_settle_uw = qcyc * vh * 2 * 11 * 1e6 * 1e6
print t_settle_ns t_settle_en_ns t_rise_ns p_settle_uw
.endc
.end
