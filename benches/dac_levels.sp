dac_levels: cdac decision levels for D = 1, 512, 1023
* The level into code D, ideal x = D - 0.5, is that of trial code B = 1024 - D: the zero of the
* line through TOPP - TOPN at two inputs 2 LSB either side of it.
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
* gear integration: trapezoidal rule rang the ideal gate sources into "timestep too small" at
* ff_hot once the top nodes were driven past the rails (seen with the drives swapped)
.options reltol=1e-5 vntol=1e-8 abstol=1e-14 chgtol=1e-18 method=gear
Xdac vdd 0 vref smp b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 sbp sbn bgp bgn smpd topp topn en cdac

.save v(topp) v(topn) v(vrefi)
.control
* values are carried between runs in string variables: a 'let' lives in the current plot only
let lsb = 3/1024
* ---- D = 1: trial code B = 1023 = 1111111111
alter @vc9[dc] = 1
alter @vc8[dc] = 1
alter @vc7[dc] = 1
alter @vc6[dc] = 1
alter @vc5[dc] = 1
alter @vc4[dc] = 1
alter @vc3[dc] = 1
alter @vc2[dc] = 1
alter @vc1[dc] = 1
alter @vc0[dc] = 1
let vin = -1.5 + (1 - 0.5 + (-2)) * 3/1024
set valo = "$&vin"
alter @vvd[dc] = $valo
tran 0.1n 150n
let n = length(v(topp))
let dtop = v(topp)[n-1] - v(topn)[n-1]
set dalo = "$&dtop"
let vin = -1.5 + (1 - 0.5 + (2)) * 3/1024
set vahi = "$&vin"
alter @vvd[dc] = $vahi
tran 0.1n 150n
let n = length(v(topp))
let dtop = v(topp)[n-1] - v(topn)[n-1]
set dahi = "$&dtop"
* ---- D = 512: trial code B = 512 = 1000000000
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
let vin = -1.5 + (512 - 0.5 + (-2)) * 3/1024
set vblo = "$&vin"
alter @vvd[dc] = $vblo
tran 0.1n 150n
let n = length(v(topp))
let dtop = v(topp)[n-1] - v(topn)[n-1]
set dblo = "$&dtop"
let vin = -1.5 + (512 - 0.5 + (2)) * 3/1024
set vbhi = "$&vin"
alter @vvd[dc] = $vbhi
tran 0.1n 150n
let n = length(v(topp))
let dtop = v(topp)[n-1] - v(topn)[n-1]
set dbhi = "$&dtop"
* ---- D = 1023: trial code B = 1 = 0000000001
alter @vc9[dc] = 0
alter @vc8[dc] = 0
alter @vc7[dc] = 0
alter @vc6[dc] = 0
alter @vc5[dc] = 0
alter @vc4[dc] = 0
alter @vc3[dc] = 0
alter @vc2[dc] = 0
alter @vc1[dc] = 0
alter @vc0[dc] = 1
let vin = -1.5 + (1023 - 0.5 + (-2)) * 3/1024
set vclo = "$&vin"
alter @vvd[dc] = $vclo
tran 0.1n 150n
let n = length(v(topp))
let dtop = v(topp)[n-1] - v(topn)[n-1]
set dclo = "$&dtop"
let vin = -1.5 + (1023 - 0.5 + (2)) * 3/1024
set vchi = "$&vin"
alter @vvd[dc] = $vchi
tran 0.1n 150n
let n = length(v(topp))
let dtop = v(topp)[n-1] - v(topn)[n-1]
set dchi = "$&dtop"
* decision level: zero of the line through the two runs, as x = (Vd + 1.5)/LSB
let vlev = $valo - $dalo * ($vahi - $valo) / ($dahi - $dalo)
let dl_d1_lsb = (vlev + 1.5) * 1024/3
let ea = abs(dl_d1_lsb - 0.5)
let vlev = $vblo - $dblo * ($vbhi - $vblo) / ($dbhi - $dblo)
let dl_d512_lsb = (vlev + 1.5) * 1024/3
let eb = abs(dl_d512_lsb - 511.5)
let vlev = $vclo - $dclo * ($vchi - $vclo) / ($dchi - $dclo)
let dl_d1023_lsb = (vlev + 1.5) * 1024/3
let ec = abs(dl_d1023_lsb - 1022.5)
let dl_err_lsb = max(max(ea, eb), ec)
print dl_d1_lsb
print dl_d512_lsb
print dl_d1023_lsb
print dl_err_lsb
echo "raw $dalo $dahi $dblo $dbhi $dclo $dchi"
.endc
.end
