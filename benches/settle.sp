settle: settle_dly alone, biased from the vcdl's VBN (IBIAS diode)
* IN (BUSY) high 20 ns, then low 40 ns, three times; OUT must fall t_settle after IN falls and
* rise within 1 ns of IN rising. The vcdl sits in reset (CLKC high) and only supplies VBN.
* p_settle_uw: settle_dly's own supply energy for one IN cycle x 11 cycles a conversion
* (10 bits and the sample) at 1 MS/s.
.include spice/vcdl.spice
.include spice/settle_dly.spice

.param ibias_nom=0.3u
Vdd vdd 0 {vdd}
Vds vdd vdds 0
Vhalf half 0 {vdd/2}
Ibias vdd ibias {ibias_nom}
Rib vdd ibias 10Meg
Cib ibias 0 2p
Vck clkc 0 {vdd}
Vinp inp 0 0.88
Vinn inn 0 0.88
XV vdd 0 ibias clkc inp inn 0 0 0 0 vbn outp outn vcdl
Vin in 0 PULSE({vdd} 0 20n 0.2n 0.2n 40n 60n)
XDUT vdds 0 vbn in out settle_dly
* the sequencer's input on SETTLED
Cout out 0 3f

.save v(half) v(in) v(out) i(vds)
.control
set num_threads=1
tran 5p 200n 0 20p
let vh = v(half)[0]
* third cycle: IN falls at 140 ns, rises at 180.2 ns
meas tran tinf when v(in)=$&vh fall=3
meas tran toutf when v(out)=$&vh fall=3
meas tran tinr when v(in)=$&vh rise=3
meas tran toutr when v(out)=$&vh rise=3
meas tran qcyc integ i(vds) from=80n to=140n
let t_settle_ns = (toutf - tinf) * 1e9
let t_rise_ns = (toutr - tinr) * 1e9
let p_settle_uw = qcyc * vh * 2 * 11 * 1e6 * 1e6
echo "t_settle_ns = $&t_settle_ns"
echo "t_rise_ns = $&t_rise_ns"
echo "p_settle_uw = $&p_settle_uw"
.endc
.end
