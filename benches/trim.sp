trim: comparator input-referred offset before and after the trim search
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
* one race from reset: top nodes float from 0.5 ns, CLKC falls at 1 ns; DEC is read when VALID
* crosses VDD/2, where the sequencer stores it, or at 25 ns if VALID never rises
Vsmp smp_c 0 PWL(0 {vdd} 0.5n {vdd} 0.6n 0)
Vclk clk_s 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)
.include benches/cmp_io.inc
XDUT vdd 0 ibias clkc inp inn t3 t2 t1 t0 vbn dec valid comparator

Vcmr cmr 0 {vcm}
.save v(half) v(cmr) v(dec) v(valid)
.control
set num_threads=1
op
let vh0 = v(half)
let vc0 = v(cmr)
set vhs = "$&vh0"
set vcs = "$&vc0"
* loop state lives in the const plot; each transient's plot is read, then destroyed
setplot const
destroy all
let vh = $vhs
let vhi = 2 * vh
* each transient stops as VALID rises, which halves the bench's time
stop when v(valid) > $vhs
let vcm = $vcs
* offsets of the 16 codes, in V
let off = vector(16) * 0
let code = 0
while code < 16
  let b3 = floor(code / 8)
  let b2 = floor(code / 4) - 2 * b3
  let b1 = floor(code / 2) - 4 * b3 - 2 * b2
  let b0 = code - 8 * b3 - 4 * b2 - 2 * b1
  let v3 = b3 * vhi
  let v2 = b2 * vhi
  let v1 = b1 * vhi
  let v0 = b0 * vhi
  alter vt3 = $&v3
  alter vt2 = $&v2
  alter vt1 = $&v1
  alter vt0 = $&v0
* offset at a code: the Vd at which DEC flips, by bisection to 0.031 mV. 0000 over +/-32 mV
* (11 halvings); other codes over 4 mV (7 halvings) about the offset that the steps so far
* predict, searched again over +/-32 mV if one window edge never moves
* the centre of a narrow window: the code's offset predicted from those found (pred = 1),
* else the whole +/-32 mV (pred = 0)
  let pred = 1
  let ctr = 0
  if code = 0
    let pred = 0
  end
  if code = 1
    let ctr = off[0] + 1.3m
  end
  if code > 1
    if code < 8
      let ctr = off[code - 1] + (off[code - 1] - off[0]) / (code - 1)
    end
  end
  if code = 8
    let ctr = off[0]
  end
  if code = 9
    let ctr = off[8] - (off[7] - off[0]) / 7
  end
  if code > 9
    let ctr = off[code - 1] + (off[code - 1] - off[8]) / (code - 9)
  end
  let pass = pred
  while pass >= 0
    if pass = 1
      let lo = ctr - 2m
      let hi = ctr + 2m
      let nit = 7
    else
      let lo = -32m
      let hi = 32m
      let nit = 11
    end
    let lo0 = lo
    let hi0 = hi
    let it = 0
    while it < nit
      let mid = (lo + hi) / 2
      let vp = vcm + mid / 2
      let vn = vcm - mid / 2
      alter vinp = $&vp
      alter vinn = $&vn
* 100 ps steps at most: against 25 ps the search's result moved by one of its 31 uV steps
* and the greatest trim step by 3 % (tt, nominal); the bench runs 40 % faster
      tran 50p 25n 0 100p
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
      let it = it + 1
    end
* a window that never moved one of its edges did not hold the offset: search the whole span
    let pass = pass - 1
    if pass = 0
      if lo = lo0
        let pass = 0
      else
        if hi = hi0
          let pass = 0
        else
          let pass = -1
        end
      end
    end
  end
  let off[code] = (lo + hi) / 2
  let code = code + 1
end
* the signed order s = -7..+7: codes 15..9 (line N), 0, 1..7 (line P); 1000 is zero like 0000
let sord = vector(15)
let k = 0
while k < 7
  let sord[k] = off[15 - k]
  let sord[8 + k] = off[1 + k]
  let k = k + 1
end
let sord[7] = off[0]
let smin = 1
let smax = -1
let mono = 1
let k = 0
while k < 14
  let st = sord[k + 1] - sord[k]
  if st < smin
    let smin = st
  end
  if st > smax
    let smax = st
  end
  if st <= 0
    let mono = 0
  end
  let k = k + 1
end
let rup = sord[14] - sord[7]
let rdn = sord[7] - sord[0]
let rng = rup
if rdn < rng
  let rng = rdn
end
let best = 0
let k = 1
while k < 16
  if abs(off[k]) < abs(off[best])
    let best = k
  end
  let k = k + 1
end
let offset_raw_mv = abs(off[0]) * 1e3
let offset_mv = abs(off[best]) * 1e3
let trim_code = best
let trim_step_min_mv = smin * 1e3
let trim_step_max_mv = smax * 1e3
let trim_range_mv = rng * 1e3
let trim_monotonic = mono
let offs_mv = off * 1e3
let raw_signed_mv = off[0] * 1e3
echo "signed offset at 0000 (mV): $&raw_signed_mv"
echo "offsets of codes 0..15 (mV): $&offs_mv"
echo "offset_raw_mv = $&offset_raw_mv"
echo "offset_mv = $&offset_mv"
echo "trim_code = $&trim_code"
echo "trim_step_min_mv = $&trim_step_min_mv"
echo "trim_step_max_mv = $&trim_step_max_mv"
echo "trim_range_mv = $&trim_range_mv"
echo "trim_monotonic = $&trim_monotonic"
.endc
.end
