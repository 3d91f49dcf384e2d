dac_bridge: bridge compensation against LSB-node parasitic
.include spice/cdac.spice

Vdd vdd 0 {vdd}
Vrefi vrefi 0 {vref}
Rref vrefi vref1 10
Lref vref1 vref 2n
Vsmp smp 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
* code selection: sel = 1 until 110 ns (track code 1000000000), then the trial bits c9..c0
Vsel sel 0 pwl(0 1 110n 1 110.2n 0)
Vc9 c9 0 dc 0
Vc8 c8 0 dc 0
Vc7 c7 0 dc 0
Vc6 c6 0 dc 0
Vc5 c5 0 dc 0
Vc4 c4 0 dc 0
Vc3 c3 0 dc 0
Vc2 c2 0 dc 0
Vc1 c1 0 dc 0
Vc0 c0 0 dc 0
Bb9 b9 0 V = {vdd} * (v(sel) + (1 - v(sel)) * v(c9))
Bb8 b8 0 V = {vdd} * (1 - v(sel)) * v(c8)
Bb7 b7 0 V = {vdd} * (1 - v(sel)) * v(c7)
Bb6 b6 0 V = {vdd} * (1 - v(sel)) * v(c6)
Bb5 b5 0 V = {vdd} * (1 - v(sel)) * v(c5)
Bb4 b4 0 V = {vdd} * (1 - v(sel)) * v(c4)
Bb3 b3 0 V = {vdd} * (1 - v(sel)) * v(c3)
Bb2 b2 0 V = {vdd} * (1 - v(sel)) * v(c2)
Bb1 b1 0 V = {vdd} * (1 - v(sel)) * v(c1)
Bb0 b0 0 V = {vdd} * (1 - v(sel)) * v(c0)
* differential input Vd (altered per run), common mode 0.75 V
Vvd vdn 0 dc 0
Bsbp sbp 0 V = 0.75 + v(vdn)/2
Bsbn sbn 0 V = 0.75 - v(vdn)/2
Bbgp bgp 0 V = (v(sbp) + {vdd}) * v(smpd) / {vdd}
Bbgn bgn 0 V = (v(sbn) + {vdd}) * v(smpd) / {vdd}

* tight tolerances: a decision level is a few mV on a 0.9 V node, reltol 1e-3 is 0.9 mV
.options reltol=1e-5 vntol=1e-8 abstol=1e-14 chgtol=1e-18
* cdac default cp (its .subckt line) and the extra capacitance, both altered per case
.param cp0 = 4.5f
.param cxv = 0
.param cpx = 4.5f
Xdac vdd 0 vref smp b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 sbp sbn bgp bgn smpd topp topn en cdac cp={cpx}
* the extra parasitic Cx on both LSB nodes
Cxp xdac.lsbp 0 {cxv}
Cxn xdac.lsbn 0 {cxv}

.save v(topp) v(topn)
.control
* values are carried between runs in string variables: a 'let' lives in the current plot only
* ==== Cx = 0.0 Cu, cp = cp0 + Cx
alterparam cxv = 0
alterparam cpx = 4.5e-15
reset
* -- trial code 992, expected level x = 31.5
alter @vc9[dc] = 1
alter @vc8[dc] = 1
alter @vc7[dc] = 1
alter @vc6[dc] = 1
alter @vc5[dc] = 1
alter @vc4[dc] = 0
alter @vc3[dc] = 0
alter @vc2[dc] = 0
alter @vc1[dc] = 0
alter @vc0[dc] = 0
alter @vvd[dc] = -1.41357422
tran 0.1n 150n
let n = length(v(topp))
let dtop = v(topp)[n-1] - v(topn)[n-1]
set d_cx0_992_lo = "$&dtop"
alter @vvd[dc] = -1.40185547
tran 0.1n 150n
let n = length(v(topp))
let dtop = v(topp)[n-1] - v(topn)[n-1]
set d_cx0_992_hi = "$&dtop"
* -- trial code 991, expected level x = 32.5
alter @vc9[dc] = 1
alter @vc8[dc] = 1
alter @vc7[dc] = 1
alter @vc6[dc] = 1
alter @vc5[dc] = 0
alter @vc4[dc] = 1
alter @vc3[dc] = 1
alter @vc2[dc] = 1
alter @vc1[dc] = 1
alter @vc0[dc] = 1
alter @vvd[dc] = -1.41064453
tran 0.1n 150n
let n = length(v(topp))
let dtop = v(topp)[n-1] - v(topn)[n-1]
set d_cx0_991_lo = "$&dtop"
alter @vvd[dc] = -1.39892578
tran 0.1n 150n
let n = length(v(topp))
let dtop = v(topp)[n-1] - v(topn)[n-1]
set d_cx0_991_hi = "$&dtop"
* -- trial code 512, expected level x = 511.5
alter @vc9[dc] = 1
alter @vc8[dc] = 0
alter @vc7[dc] = 0
alter @vc6[dc] = 0
alter @vc5[dc] = 0
alter @vc4[dc] = 0
alter @vc3[dc] = 0
alter @vc2[dc] = 0
alter @vc1[dc] = 0
alter @vc0[dc] = 0
alter @vvd[dc] = -0.00732421875
tran 0.1n 150n
let n = length(v(topp))
let dtop = v(topp)[n-1] - v(topn)[n-1]
set d_cx0_512_lo = "$&dtop"
alter @vvd[dc] = 0.00439453125
tran 0.1n 150n
let n = length(v(topp))
let dtop = v(topp)[n-1] - v(topn)[n-1]
set d_cx0_512_hi = "$&dtop"
* -- trial code 511, expected level x = 512.5
alter @vc9[dc] = 0
alter @vc8[dc] = 1
alter @vc7[dc] = 1
alter @vc6[dc] = 1
alter @vc5[dc] = 1
alter @vc4[dc] = 1
alter @vc3[dc] = 1
alter @vc2[dc] = 1
alter @vc1[dc] = 1
alter @vc0[dc] = 1
alter @vvd[dc] = -0.00439453125
tran 0.1n 150n
let n = length(v(topp))
let dtop = v(topp)[n-1] - v(topn)[n-1]
set d_cx0_511_lo = "$&dtop"
alter @vvd[dc] = 0.00732421875
tran 0.1n 150n
let n = length(v(topp))
let dtop = v(topp)[n-1] - v(topn)[n-1]
set d_cx0_511_hi = "$&dtop"
* ==== Cx = 0.5 Cu, cp = cp0 + Cx
alterparam cxv = 9.9225e-15
alterparam cpx = 1.44225e-14
reset
* -- trial code 992, expected level x = 31.5
alter @vc9[dc] = 1
alter @vc8[dc] = 1
alter @vc7[dc] = 1
alter @vc6[dc] = 1
alter @vc5[dc] = 1
alter @vc4[dc] = 0
alter @vc3[dc] = 0
alter @vc2[dc] = 0
alter @vc1[dc] = 0
alter @vc0[dc] = 0
alter @vvd[dc] = -1.41357422
tran 0.1n 150n
let n = length(v(topp))
let dtop = v(topp)[n-1] - v(topn)[n-1]
set d_cx05_992_lo = "$&dtop"
alter @vvd[dc] = -1.40185547
tran 0.1n 150n
let n = length(v(topp))
let dtop = v(topp)[n-1] - v(topn)[n-1]
set d_cx05_992_hi = "$&dtop"
* -- trial code 991, expected level x = 32.5
alter @vc9[dc] = 1
alter @vc8[dc] = 1
alter @vc7[dc] = 1
alter @vc6[dc] = 1
alter @vc5[dc] = 0
alter @vc4[dc] = 1
alter @vc3[dc] = 1
alter @vc2[dc] = 1
alter @vc1[dc] = 1
alter @vc0[dc] = 1
alter @vvd[dc] = -1.41064453
tran 0.1n 150n
let n = length(v(topp))
let dtop = v(topp)[n-1] - v(topn)[n-1]
set d_cx05_991_lo = "$&dtop"
alter @vvd[dc] = -1.39892578
tran 0.1n 150n
let n = length(v(topp))
let dtop = v(topp)[n-1] - v(topn)[n-1]
set d_cx05_991_hi = "$&dtop"
* -- trial code 512, expected level x = 511.5
alter @vc9[dc] = 1
alter @vc8[dc] = 0
alter @vc7[dc] = 0
alter @vc6[dc] = 0
alter @vc5[dc] = 0
alter @vc4[dc] = 0
alter @vc3[dc] = 0
alter @vc2[dc] = 0
alter @vc1[dc] = 0
alter @vc0[dc] = 0
alter @vvd[dc] = -0.00732421875
tran 0.1n 150n
let n = length(v(topp))
let dtop = v(topp)[n-1] - v(topn)[n-1]
set d_cx05_512_lo = "$&dtop"
alter @vvd[dc] = 0.00439453125
tran 0.1n 150n
let n = length(v(topp))
let dtop = v(topp)[n-1] - v(topn)[n-1]
set d_cx05_512_hi = "$&dtop"
* -- trial code 511, expected level x = 512.5
alter @vc9[dc] = 0
alter @vc8[dc] = 1
alter @vc7[dc] = 1
alter @vc6[dc] = 1
alter @vc5[dc] = 1
alter @vc4[dc] = 1
alter @vc3[dc] = 1
alter @vc2[dc] = 1
alter @vc1[dc] = 1
alter @vc0[dc] = 1
alter @vvd[dc] = -0.00439453125
tran 0.1n 150n
let n = length(v(topp))
let dtop = v(topp)[n-1] - v(topn)[n-1]
set d_cx05_511_lo = "$&dtop"
alter @vvd[dc] = 0.00732421875
tran 0.1n 150n
let n = length(v(topp))
let dtop = v(topp)[n-1] - v(topn)[n-1]
set d_cx05_511_hi = "$&dtop"
* ==== Cx = 1.0 Cu, cp = cp0 + Cx
alterparam cxv = 1.9845e-14
alterparam cpx = 2.4345e-14
reset
* -- trial code 992, expected level x = 31.5
alter @vc9[dc] = 1
alter @vc8[dc] = 1
alter @vc7[dc] = 1
alter @vc6[dc] = 1
alter @vc5[dc] = 1
alter @vc4[dc] = 0
alter @vc3[dc] = 0
alter @vc2[dc] = 0
alter @vc1[dc] = 0
alter @vc0[dc] = 0
alter @vvd[dc] = -1.41357422
tran 0.1n 150n
let n = length(v(topp))
let dtop = v(topp)[n-1] - v(topn)[n-1]
set d_cx1_992_lo = "$&dtop"
alter @vvd[dc] = -1.40185547
tran 0.1n 150n
let n = length(v(topp))
let dtop = v(topp)[n-1] - v(topn)[n-1]
set d_cx1_992_hi = "$&dtop"
* -- trial code 991, expected level x = 32.5
alter @vc9[dc] = 1
alter @vc8[dc] = 1
alter @vc7[dc] = 1
alter @vc6[dc] = 1
alter @vc5[dc] = 0
alter @vc4[dc] = 1
alter @vc3[dc] = 1
alter @vc2[dc] = 1
alter @vc1[dc] = 1
alter @vc0[dc] = 1
alter @vvd[dc] = -1.41064453
tran 0.1n 150n
let n = length(v(topp))
let dtop = v(topp)[n-1] - v(topn)[n-1]
set d_cx1_991_lo = "$&dtop"
alter @vvd[dc] = -1.39892578
tran 0.1n 150n
let n = length(v(topp))
let dtop = v(topp)[n-1] - v(topn)[n-1]
set d_cx1_991_hi = "$&dtop"
* -- trial code 512, expected level x = 511.5
alter @vc9[dc] = 1
alter @vc8[dc] = 0
alter @vc7[dc] = 0
alter @vc6[dc] = 0
alter @vc5[dc] = 0
alter @vc4[dc] = 0
alter @vc3[dc] = 0
alter @vc2[dc] = 0
alter @vc1[dc] = 0
alter @vc0[dc] = 0
alter @vvd[dc] = -0.00732421875
tran 0.1n 150n
let n = length(v(topp))
let dtop = v(topp)[n-1] - v(topn)[n-1]
set d_cx1_512_lo = "$&dtop"
alter @vvd[dc] = 0.00439453125
tran 0.1n 150n
let n = length(v(topp))
let dtop = v(topp)[n-1] - v(topn)[n-1]
set d_cx1_512_hi = "$&dtop"
* -- trial code 511, expected level x = 512.5
alter @vc9[dc] = 0
alter @vc8[dc] = 1
alter @vc7[dc] = 1
alter @vc6[dc] = 1
alter @vc5[dc] = 1
alter @vc4[dc] = 1
alter @vc3[dc] = 1
alter @vc2[dc] = 1
alter @vc1[dc] = 1
alter @vc0[dc] = 1
alter @vvd[dc] = -0.00439453125
tran 0.1n 150n
let n = length(v(topp))
let dtop = v(topp)[n-1] - v(topn)[n-1]
set d_cx1_511_lo = "$&dtop"
alter @vvd[dc] = 0.00732421875
tran 0.1n 150n
let n = length(v(topp))
let dtop = v(topp)[n-1] - v(topn)[n-1]
set d_cx1_511_hi = "$&dtop"
* ==== Cx = 1.0 Cu, cp left at cp0 (uncompensated)
alterparam cxv = 1.9845e-14
alterparam cpx = 4.5e-15
reset
* -- trial code 992, expected level x = 31.5
alter @vc9[dc] = 1
alter @vc8[dc] = 1
alter @vc7[dc] = 1
alter @vc6[dc] = 1
alter @vc5[dc] = 1
alter @vc4[dc] = 0
alter @vc3[dc] = 0
alter @vc2[dc] = 0
alter @vc1[dc] = 0
alter @vc0[dc] = 0
alter @vvd[dc] = -1.41357422
tran 0.1n 150n
let n = length(v(topp))
let dtop = v(topp)[n-1] - v(topn)[n-1]
set d_cx1u_992_lo = "$&dtop"
alter @vvd[dc] = -1.40185547
tran 0.1n 150n
let n = length(v(topp))
let dtop = v(topp)[n-1] - v(topn)[n-1]
set d_cx1u_992_hi = "$&dtop"
* -- trial code 991, expected level x = 32.5
alter @vc9[dc] = 1
alter @vc8[dc] = 1
alter @vc7[dc] = 1
alter @vc6[dc] = 1
alter @vc5[dc] = 0
alter @vc4[dc] = 1
alter @vc3[dc] = 1
alter @vc2[dc] = 1
alter @vc1[dc] = 1
alter @vc0[dc] = 1
alter @vvd[dc] = -1.41064453
tran 0.1n 150n
let n = length(v(topp))
let dtop = v(topp)[n-1] - v(topn)[n-1]
set d_cx1u_991_lo = "$&dtop"
alter @vvd[dc] = -1.39892578
tran 0.1n 150n
let n = length(v(topp))
let dtop = v(topp)[n-1] - v(topn)[n-1]
set d_cx1u_991_hi = "$&dtop"
* levels in LSB (x), from the zero of the line through the two runs (4 LSB apart)
let x_cx0_992 = 29.5 - $d_cx0_992_lo * 4 / ($d_cx0_992_hi - $d_cx0_992_lo)
let x_cx0_991 = 30.5 - $d_cx0_991_lo * 4 / ($d_cx0_991_hi - $d_cx0_991_lo)
let x_cx0_512 = 509.5 - $d_cx0_512_lo * 4 / ($d_cx0_512_hi - $d_cx0_512_lo)
let x_cx0_511 = 510.5 - $d_cx0_511_lo * 4 / ($d_cx0_511_hi - $d_cx0_511_lo)
let x_cx05_992 = 29.5 - $d_cx05_992_lo * 4 / ($d_cx05_992_hi - $d_cx05_992_lo)
let x_cx05_991 = 30.5 - $d_cx05_991_lo * 4 / ($d_cx05_991_hi - $d_cx05_991_lo)
let x_cx05_512 = 509.5 - $d_cx05_512_lo * 4 / ($d_cx05_512_hi - $d_cx05_512_lo)
let x_cx05_511 = 510.5 - $d_cx05_511_lo * 4 / ($d_cx05_511_hi - $d_cx05_511_lo)
let x_cx1_992 = 29.5 - $d_cx1_992_lo * 4 / ($d_cx1_992_hi - $d_cx1_992_lo)
let x_cx1_991 = 30.5 - $d_cx1_991_lo * 4 / ($d_cx1_991_hi - $d_cx1_991_lo)
let x_cx1_512 = 509.5 - $d_cx1_512_lo * 4 / ($d_cx1_512_hi - $d_cx1_512_lo)
let x_cx1_511 = 510.5 - $d_cx1_511_lo * 4 / ($d_cx1_511_hi - $d_cx1_511_lo)
let x_cx1u_992 = 29.5 - $d_cx1u_992_lo * 4 / ($d_cx1u_992_hi - $d_cx1u_992_lo)
let x_cx1u_991 = 30.5 - $d_cx1u_991_lo * 4 / ($d_cx1u_991_hi - $d_cx1u_991_lo)
let step_31_32_cx0_lsb = x_cx0_991 - x_cx0_992
let step_511_512_cx0_lsb = x_cx0_511 - x_cx0_512
let step_31_32_cx05_lsb = x_cx05_991 - x_cx05_992
let step_511_512_cx05_lsb = x_cx05_511 - x_cx05_512
let step_31_32_cx1_lsb = x_cx1_991 - x_cx1_992
let step_511_512_cx1_lsb = x_cx1_511 - x_cx1_512
let step_31_32_cx1_uncomp_lsb = x_cx1u_991 - x_cx1u_992
let errs = vector(6)
let errs[0] = abs(step_31_32_cx0_lsb - 1)
let errs[1] = abs(step_511_512_cx0_lsb - 1)
let errs[2] = abs(step_31_32_cx05_lsb - 1)
let errs[3] = abs(step_511_512_cx05_lsb - 1)
let errs[4] = abs(step_31_32_cx1_lsb - 1)
let errs[5] = abs(step_511_512_cx1_lsb - 1)
let bridge_err_lsb = vecmax(errs)
print step_31_32_cx0_lsb
print step_511_512_cx0_lsb
print step_31_32_cx05_lsb
print step_511_512_cx05_lsb
print step_31_32_cx1_lsb
print step_511_512_cx1_lsb
print step_31_32_cx1_uncomp_lsb
print bridge_err_lsb
.endc
.end
