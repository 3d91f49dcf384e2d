cin: comparator input capacitance at INP and INN, as the DAC top node sees it (AC small-signal)
.include spice/vcdl.spice
.include spice/pd_latch.spice
.include spice/comparator.spice

.param ibias_nom=0.3u
.param vcm=0.88
.param ckv=1
.param acp=1
.param acn=0
Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias_nom}
Rib vdd ibias 10Meg
Cib ibias 0 2p
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vclk clk_s 0 {vdd*ckv}
Vinp vinp_s 0 DC {vcm} AC {acp}
Vinn vinn_s 0 DC {vcm} AC {acn}
Vsmp smp_c 0 {vdd}
.include benches/cmp_io.inc
* meters at the comparator's pins: the top nodes' own MIMs are not its input capacitance
Vmp inp inp_d 0
Vmn inn inn_d 0
XDUT vdd 0 ibias clkc inp_d inn_d t3 t2 t1 t0 vbn dec valid comparator
* race bias: each line node held at 1.1 V, between VDD and the first inverter's trip, through
* 1 GH (a short at DC, open at the AC frequency), so the line moves and the input devices' Cgd
* shows its Miller part; in reset the sources follow VDD and carry nothing
Vlp lpb 0 {1.1 + (vdd - 1.1)*ckv}
Vln lnb 0 {1.1 + (vdd - 1.1)*ckv}
Llp lpb xdut.xvcdl.ap 1G
Lln lnb xdut.xvcdl.an 1G

.control
set num_threads=1
let cw = 0
* reset at 1 MHz, race at 50 MHz (1 / (2 pi x 3 ns), a race's own time scale)
* reset, INP
ac lin 1 1meg 1meg
let c_rp = imag(i(vmp)) / (2 * pi * 1e6) * 1e15
let c_rp0 = c_rp
set s1 = "$&c_rp0"
* reset, INN
alterparam acp=0
alterparam acn=1
reset
ac lin 1 1meg 1meg
let c_rn = imag(i(vmn)) / (2 * pi * 1e6) * 1e15
let c_rn0 = c_rn
set s2 = "$&c_rn0"
* race, INN
alterparam ckv=0
reset
op
let vap = v(xdut.xvcdl.ap)
let vs = v(xdut.xvcdl.s)
let ilp = i(vlp)
echo "race operating point: line P $&vap V, S $&vs V, holding current $&ilp A"
ac lin 1 50meg 50meg
let c_an = imag(i(vmn)) / (2 * pi * 50e6) * 1e15
let c_an0 = c_an
set s3 = "$&c_an0"
* race, INP
alterparam acp=1
alterparam acn=0
reset
ac lin 1 50meg 50meg
let c_ap = imag(i(vmp)) / (2 * pi * 50e6) * 1e15
let c_ap0 = c_ap
set s4 = "$&c_ap0"
let cin_reset_p_ff = $s1
let cin_reset_n_ff = $s2
let cin_race_n_ff = $s3
let cin_race_p_ff = $s4
let cin_ff = cin_reset_p_ff
if cin_reset_n_ff > cin_ff
  let cin_ff = cin_reset_n_ff
end
if cin_race_p_ff > cin_ff
  let cin_ff = cin_race_p_ff
end
if cin_race_n_ff > cin_ff
  let cin_ff = cin_race_n_ff
end
echo "cin_reset_p_ff = $&cin_reset_p_ff"
echo "cin_reset_n_ff = $&cin_reset_n_ff"
echo "cin_race_p_ff = $&cin_race_p_ff"
echo "cin_race_n_ff = $&cin_race_n_ff"
echo "cin_ff = $&cin_ff"
.endc
.end
