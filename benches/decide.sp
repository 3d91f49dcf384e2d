decide: comparator (vcdl + pd_latch) decision time, DEC correctness, reset time, kickback
.include spice/vcdl.spice
.include spice/pd_latch.spice
.include spice/comparator.spice

.param ibias_nom=0.3u
.param vcm=0.88
Vdd vdd 0 {vdd}
Vhalf half 0 {vdd/2}
Ibias vdd ibias {ibias_nom}
Rib vdd ibias 10Meg
Cib ibias 0 2p
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
* differential input: +1.5 mV, -1.5 mV, +0.7 V, -0.7 V for the races at 50, 100, 150, 220 ns
Vdp vdh 0 PWL(0 0.75m 85n 0.75m 86n -0.75m 135n -0.75m 136n 0.35 205n 0.35 206n -0.35)
Binp vinp_s 0 V = {vcm} + v(vdh)
Binn vinn_s 0 V = {vcm} - v(vdh)
* top nodes float from 3 ns before each race until after the next input change
Vsmp smp_c 0 PWL(0 {vdd} 47n {vdd} 47.1n 0 87n 0 87.1n {vdd} 97n {vdd} 97.1n 0 137n 0 137.1n {vdd}
+ 147n {vdd} 147.1n 0 207n 0 207.1n {vdd} 217n {vdd} 217.1n 0)
Vclk clk_s 0 PWL(0 {vdd} 50n {vdd} 50.1n 0 80n 0 80.1n {vdd} 100n {vdd} 100.1n 0 130n 0 130.1n {vdd}
+ 150n {vdd} 150.1n 0 200n 0 200.1n {vdd} 220n {vdd} 220.1n 0 270n 0 270.1n {vdd})
.include benches/cmp_io.inc
XDUT vdd 0 ibias clkc inp inn t3 t2 t1 t0 vbn dec valid comparator

.save v(half) v(clkc) v(valid) v(dec) v(xdut.xpd.decb) v(xdut.xpd.hold) v(inp) v(inn) v(xdut.xvcdl.ap)
+ v(xdut.xvcdl.an) v(xdut.xpd.q) v(xdut.xpd.qb) v(xdut.xpd.ready)
.control
set num_threads=1
tran 5p 290n 0 20p
let vh = v(half)[0]
* clock falling edges (race starts) and rising edges (reset starts)
meas tran tf1 when v(clkc)=$&vh fall=1
meas tran tf2 when v(clkc)=$&vh fall=2
meas tran tf3 when v(clkc)=$&vh fall=3
meas tran tf4 when v(clkc)=$&vh fall=4
meas tran tr1 when v(clkc)=$&vh rise=1
meas tran tr2 when v(clkc)=$&vh rise=2
* VALID rising, one per race
meas tran tv1 when v(valid)=$&vh rise=1
meas tran tv2 when v(valid)=$&vh rise=2
meas tran tv3 when v(valid)=$&vh rise=3
meas tran tv4 when v(valid)=$&vh rise=4
* VALID falling after the first two resets
meas tran tvf1 when v(valid)=$&vh fall=1
meas tran tvf2 when v(valid)=$&vh fall=2
let tva = tv1 - tf1
let tvb = tv2 - tf2
let tvc = tv3 - tf3
let tvd = tv4 - tf4
let t_valid = tva
if tvb > t_valid
  let t_valid = tvb
end
let t_fs = tvc
if tvd > t_fs
  let t_fs = tvd
end
let t_reset = tvf1 - tr1
if tvf2 - tr2 > t_reset
  let t_reset = tvf2 - tr2
end
* DEC 0.5 ns after each VALID: 1, 0, 1, 0 expected
let s1 = tv1 + 0.5n
let s2 = tv2 + 0.5n
let s3 = tv3 + 0.5n
let s4 = tv4 + 0.5n
meas tran d1 find v(dec) at=$&s1
meas tran d2 find v(dec) at=$&s2
meas tran d3 find v(dec) at=$&s3
meas tran d4 find v(dec) at=$&s4
let dec_ok = 0
if d1 > vh
  if d2 < vh
    let dec_ok = 1
  end
end
let dec_fs_ok = 0
if d3 > vh
  if d4 < vh
    let dec_fs_ok = 1
  end
end
* DEC's final crossing before VALID: DEC rising where INP wins; where INN wins DEC must stay
* low (its maximum is checked) and the latch's final edge is its complement DECB rising
meas tran c1 when v(dec)=$&vh cross=last from=$&tf1 to=$&tv1
meas tran c3 when v(dec)=$&vh cross=last from=$&tf3 to=$&tv3
meas tran c2 when v(xdut.xpd.decb)=$&vh cross=last from=$&tf2 to=$&tv2
meas tran c4 when v(xdut.xpd.decb)=$&vh cross=last from=$&tf4 to=$&tv4
meas tran m2 max v(dec) from=$&tf2 to=$&s2
meas tran m4 max v(dec) from=$&tf4 to=$&s4
if m2 > vh
  let dec_ok = 0
end
if m4 > vh
  let dec_fs_ok = 0
end
let mg = tv1 - c1
if tv2 - c2 < mg
  let mg = tv2 - c2
end
if tv3 - c3 < mg
  let mg = tv3 - c3
end
if tv4 - c4 < mg
  let mg = tv4 - c4
end
* kickback at +1.5 mV: the input's fall by VALID, and what is left at the end of the reset
let tk0 = tf1 - 0.1n
meas tran kp0 find v(inp) at=$&tk0
meas tran kn0 find v(inn) at=$&tk0
meas tran kp1 find v(inp) at=$&tv1
meas tran kn1 find v(inn) at=$&tv1
meas tran kp2 find v(inp) at=84n
meas tran kn2 find v(inn) at=84n
let kick_race_mv = ((kp0 - kn0) - (kp1 - kn1)) * 1e3
let kick_left_mv = ((kp0 - kn0) - (kp2 - kn2)) * 1e3
let t_valid_ns = t_valid * 1e9
let t_valid_fs_ns = t_fs * 1e9
let t_reset_ns = t_reset * 1e9
let t_dec_margin_ns = mg * 1e9
let tvp = tva * 1e9
let tvn = tvb * 1e9
* the line nodes, each on an nfet's gate, over every race and reset: a node lifted past VDD by
* channel charge must stay within the devices' 1.98 V
meas tran apmax max v(xdut.xvcdl.ap)
meas tran anmax max v(xdut.xvcdl.an)
let line_max_v = apmax
if anmax > line_max_v
  let line_max_v = anmax
end
* pd_latch's nodes that drive gates (Q, QB, DEC, DECB, READY, HOLD, VALID), over the same span
* and within the same limit
meas tran pmq max v(xdut.xpd.q)
meas tran pmqb max v(xdut.xpd.qb)
meas tran pmd max v(dec)
meas tran pmdb max v(xdut.xpd.decb)
meas tran pmr max v(xdut.xpd.ready)
meas tran pmh max v(xdut.xpd.hold)
meas tran pmv max v(valid)
let pms = vector(7)
let pms[0] = pmq
let pms[1] = pmqb
let pms[2] = pmd
let pms[3] = pmdb
let pms[4] = pmr
let pms[5] = pmh
let pms[6] = pmv
let latch_max_v = vecmax(pms)
* 10-90 % edges into the sequencer's pins, the slowest of each: VALID rising in the four races
* and falling in the first three resets, DEC rising in its two races and falling after them
let v10 = 0.2 * vh
let v90 = 1.8 * vh
let vrise = vector(4)
let vfall = vector(3)
let drise = vector(2)
let dfall = vector(2)
let k = 1
while k <= 4
  meas tran e trig v(valid) val=$&v10 rise=$&k targ v(valid) val=$&v90 rise=$&k
  let vrise[k - 1] = e
  if k <= 3
    meas tran e trig v(valid) val=$&v90 fall=$&k targ v(valid) val=$&v10 fall=$&k
    let vfall[k - 1] = e
  end
  if k <= 2
    meas tran e trig v(dec) val=$&v10 rise=$&k targ v(dec) val=$&v90 rise=$&k
    let drise[k - 1] = e
    meas tran e trig v(dec) val=$&v90 fall=$&k targ v(dec) val=$&v10 fall=$&k
    let dfall[k - 1] = e
  end
  let k = k + 1
end
let valid_rise_ns = vecmax(vrise) * 1e9
let valid_fall_ns = vecmax(vfall) * 1e9
let dec_rise_ns = vecmax(drise) * 1e9
let dec_fall_ns = vecmax(dfall) * 1e9
echo "race at +1.5 mV: $&tvp ns, at -1.5 mV: $&tvn ns"
echo "t_valid_ns = $&t_valid_ns"
echo "dec_ok = $&dec_ok"
echo "dec_fs_ok = $&dec_fs_ok"
echo "t_dec_margin_ns = $&t_dec_margin_ns"
echo "t_valid_fs_ns = $&t_valid_fs_ns"
echo "t_reset_ns = $&t_reset_ns"
echo "kick_race_mv = $&kick_race_mv"
echo "kick_left_mv = $&kick_left_mv"
echo "line_max_v = $&line_max_v"
echo "latch_max_v = $&latch_max_v"
echo "valid_rise_ns = $&valid_rise_ns"
echo "valid_fall_ns = $&valid_fall_ns"
echo "dec_rise_ns = $&dec_rise_ns"
echo "dec_fall_ns = $&dec_fall_ns"
.endc
.end
