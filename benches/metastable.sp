metastable: DEC against VALID in races at the comparator's own threshold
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
Vinp vinp_s 0 {vcm}
Vinn vinn_s 0 {vcm}
* one race from reset, as in the trim bench: top nodes float from 0.5 ns, CLKC falls at 1 ns
Vsmp smp_c 0 PWL(0 {vdd} 0.5n {vdd} 0.6n 0)
Vclk clk_s 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)
.include benches/cmp_io.inc
XDUT vdd 0 ibias clkc inp inn t3 t2 t1 t0 vbn dec valid comparator

Vcmr cmr 0 {vcm}
.save v(half) v(cmr) v(dec) v(xdut.xpd.decb) v(valid)
.control
set num_threads=1
* A race 10 nV from the threshold leaves the latch an imbalance of well under a microvolt. At the
* default reltol of 1e-3 the threshold found moves by about 100 nV against reltol 1e-6; at 1e-5
* it lies within about 1 nV of it, so 1e-5 with node and current floors far below the imbalance,
* and steps of at most 10 ps.
option reltol=1e-5 vntol=1e-9 abstol=1e-14
op
let vh0 = v(half)
let vc0 = v(cmr)
set vhs = "$&vh0"
set vcs = "$&vc0"
setplot const
destroy all
let vh = $vhs
let vcm = $vcs
let vlo = 0.2 * vh
let vhi = 1.8 * vh

* the threshold: DEC flips at Vd = off, by bisection from +/-4 mV until the window is under
* 1e-15 V, where the sources' double-precision steps begin
let lo = -4m
let hi = 4m
let lo0 = lo
let hi0 = hi
let steps = 0
while hi - lo > 1e-15
  let mid = (lo + hi) / 2
  let vp = vcm + mid / 2
  let vn = vcm - mid / 2
  alter vinp = vp
  alter vinn = vn
  tran 10p 30n 0 10p
  let dend = v(dec)[length(v(dec)) - 1]
  set dvs = "$&dend"
  setplot const
  destroy all
  let dd = $dvs
  if dd > vh
    let hi = mid
  else
    let lo = mid
  end
  let steps = steps + 1
end
if lo = lo0
  echo "metastable: the threshold lies outside +/-4 mV"
  quit 1
end
if hi = hi0
  echo "metastable: the threshold lies outside +/-4 mV"
  quit 1
end
let off = (lo + hi) / 2

* races at off +/- 1 uV, +/- 10 nV and at both ends of the last window: the least time from the
* last moment DEC or DECB left its final rail's 10 % band to VALID crossing VDD/2
let vds = vector(6)
let vds[0] = off + 1u
let vds[1] = off - 1u
let vds[2] = off + 10n
let vds[3] = off - 10n
let vds[4] = hi
let vds[5] = lo
let margins = vector(6)
let tvalids = vector(6)
let sign_ok = 1
let k = 0
while k < 6
  let vd = vds[k]
  let vp = vcm + vd / 2
  let vn = vcm - vd / 2
  alter vinp = vp
  alter vinn = vn
  tran 10p 30n 0 10p
  meas tran tv when v(valid)=$&vh rise=1
  let dend = v(dec)[length(v(dec)) - 1]
  if dend > vh
    meas tran tlast when v(dec)=$&vhi cross=last
  else
    meas tran tlast when v(xdut.xpd.decb)=$&vhi cross=last
    meas tran dmax max v(dec) from=1n to=30n
    if dmax > vlo
      meas tran tdec when v(dec)=$&vlo cross=last
      if tdec > tlast
        let tlast = tdec
      end
    end
  end
  let mg = tv - tlast
  let won = 0
  if dend > vh
    let won = 1
  end
  set mgs = "$&mg"
  set tvs = "$&tv"
  set wons = "$&won"
  setplot const
  destroy all
  let margins[k] = $mgs
  let tvalids[k] = $tvs
  let up = 0
  if vds[k] > off
    let up = 1
  end
  if up <> $wons
    let sign_ok = 0
  end
  let k = k + 1
end

let offset_uv = off * 1e6
let window_v = hi - lo
let margins_ns = margins * 1e9
let tvalids_ns = (tvalids - 1n) * 1e9
let t_dec_margin_meta_ns = vecmin(margins) * 1e9
echo "threshold after $&steps halvings: $&offset_uv uV, last window $&window_v V"
echo "races at +1 uV, -1 uV, +10 nV, -10 nV and the window's ends"
echo "VALID after CLKC falls (ns): $&tvalids_ns"
echo "DEC final before VALID (ns): $&margins_ns"
echo "meta_offset_uv = $&offset_uv"
echo "meta_sign_ok = $&sign_ok"
echo "t_dec_margin_meta_ns = $&t_dec_margin_meta_ns"
.endc
.end
