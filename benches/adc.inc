* adc.inc
xadc VDD VSS VREF IBIAS CLK RSTN VINP VINN TRIM3 TRIM2 TRIM1 TRIM0
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE OVR partdsar

* the deck's conversion count and window start, as nodes that .control can read
Vnconv nconv_n 0 {nconv}
Vtwin twin_n 0 {twin}

.save v(CLK) v(vinp_src) v(vinn_src) v(DONE) v(half)
+ v(D9) v(D8) v(D7) v(D6) v(D5) v(D4) v(D3) v(D2) v(D1) v(D0)
+ v(xadc.xdac.lsbp) v(xadc.xdac.lsbn) v(xadc.vbn) v(xadc.busy) v(xadc.settled) v(nconv_n) v(twin_n)
+ v(IBIAS) v(xadc.topp) v(xadc.topn) v(xadc.xdac.vcm) v(xadc.clkc) v(xadc.en)
+ v(xadc.b9) v(xadc.b8) v(xadc.b7) v(xadc.b6) v(xadc.b5)
+ v(xadc.b4) v(xadc.b3) v(xadc.b2) v(xadc.b1) v(xadc.b0)
+ v(xadc.xdac.gpp9) v(xadc.xdac.gpp8) v(xadc.xdac.gpp7) v(xadc.xdac.gpp6) v(xadc.xdac.gpp5)
+ v(xadc.xdac.gnp9) v(xadc.xdac.gnp8) v(xadc.xdac.gnp7) v(xadc.xdac.gnp6) v(xadc.xdac.gnp5)
+ v(xadc.xdac.gpn9) v(xadc.xdac.gpn8) v(xadc.xdac.gpn7) v(xadc.xdac.gpn6) v(xadc.xdac.gpn5)
+ v(xadc.xdac.gnn9) v(xadc.xdac.gnn8) v(xadc.xdac.gnn7) v(xadc.xdac.gnn6) v(xadc.xdac.gnn5)
+ v(xadc.xdac.glp4) v(xadc.xdac.glp3) v(xadc.xdac.glp2) v(xadc.xdac.glp1) v(xadc.xdac.glp0)
+ v(xadc.xdac.gln4) v(xadc.xdac.gln3) v(xadc.xdac.gln2) v(xadc.xdac.gln1) v(xadc.xdac.gln0)
.tran 0.5n {0.5u + (nconv + 1) * 1u}

.control
run
let vh = v(half)[0]
let nconv = v(nconv_n)[0]

* plate drivers: every driver gate and EN (the dummies' gate) as one word, bit k weighted 2^k,
* and the samples where the word changes; a change is dated at the first sample past the
* crossing, which can only shorten the gaps measured from it
let drv = (v(xadc.en) gt vh)
let drv = drv + 2 * (v(xadc.xdac.gpp9) gt vh) + 4 * (v(xadc.xdac.gpp8) gt vh)
let drv = drv + 8 * (v(xadc.xdac.gpp7) gt vh) + 16 * (v(xadc.xdac.gpp6) gt vh)
let drv = drv + 32 * (v(xadc.xdac.gpp5) gt vh) + 64 * (v(xadc.xdac.gnp9) gt vh)
let drv = drv + 128 * (v(xadc.xdac.gnp8) gt vh) + 256 * (v(xadc.xdac.gnp7) gt vh)
let drv = drv + 512 * (v(xadc.xdac.gnp6) gt vh) + 1024 * (v(xadc.xdac.gnp5) gt vh)
let drv = drv + 2048 * (v(xadc.xdac.gpn9) gt vh) + 4096 * (v(xadc.xdac.gpn8) gt vh)
let drv = drv + 8192 * (v(xadc.xdac.gpn7) gt vh) + 16384 * (v(xadc.xdac.gpn6) gt vh)
let drv = drv + 32768 * (v(xadc.xdac.gpn5) gt vh) + 65536 * (v(xadc.xdac.gnn9) gt vh)
let drv = drv + 131072 * (v(xadc.xdac.gnn8) gt vh) + 262144 * (v(xadc.xdac.gnn7) gt vh)
let drv = drv + 524288 * (v(xadc.xdac.gnn6) gt vh) + 1048576 * (v(xadc.xdac.gnn5) gt vh)
let drv = drv + 2097152 * (v(xadc.xdac.glp4) gt vh) + 4194304 * (v(xadc.xdac.glp3) gt vh)
let drv = drv + 8388608 * (v(xadc.xdac.glp2) gt vh) + 16777216 * (v(xadc.xdac.glp1) gt vh)
let drv = drv + 33554432 * (v(xadc.xdac.glp0) gt vh) + 67108864 * (v(xadc.xdac.gln4) gt vh)
let drv = drv + 134217728 * (v(xadc.xdac.gln3) gt vh) + 268435456 * (v(xadc.xdac.gln2) gt vh)
let drv = drv + 536870912 * (v(xadc.xdac.gln1) gt vh) + 1073741824 * (v(xadc.xdac.gln0) gt vh)
let bword = (v(xadc.b0) gt vh) + 2 * (v(xadc.b1) gt vh) + 4 * (v(xadc.b2) gt vh)
let bword = bword + 8 * (v(xadc.b3) gt vh) + 16 * (v(xadc.b4) gt vh) + 32 * (v(xadc.b5) gt vh)
let bword = bword + 64 * (v(xadc.b6) gt vh) + 128 * (v(xadc.b7) gt vh) + 256 * (v(xadc.b8) gt vh)
let bword = bword + 512 * (v(xadc.b9) gt vh)
let npt = length(time)
let tnext = time[1, npt - 1]
let drv_at = tnext * (drv[1, npt - 1] ne drv[0, npt - 2])
let bword_at = tnext * (bword[1, npt - 1] ne bword[0, npt - 2])
let t_plate_race = 1
let t_code_en = 1

* conversions
let k = 1
while k <= nconv
  let nr = k + 1
  let t_r = -1
  let t_f = -1
  let t_d = -1
  let vp = -99
  let vn = -99
  meas tran t_r when v(CLK)=$&vh rise=$&nr
  meas tran t_f when v(CLK)=$&vh fall=$&nr
  meas tran vp find v(vinp_src) at=$&t_f
  meas tran vn find v(vinn_src) at=$&t_f
  let vd = vp - vn
  let t_end = t_r + 1u
  meas tran t_d when v(DONE)=$&vh rise=1 from=$&t_r to=$&t_end
  let t_s = t_d + 5n
  meas tran b9 find v(D9) at=$&t_s
  meas tran b8 find v(D8) at=$&t_s
  meas tran b7 find v(D7) at=$&t_s
  meas tran b6 find v(D6) at=$&t_s
  meas tran b5 find v(D5) at=$&t_s
  meas tran b4 find v(D4) at=$&t_s
  meas tran b3 find v(D3) at=$&t_s
  meas tran b2 find v(D2) at=$&t_s
  meas tran b1 find v(D1) at=$&t_s
  meas tran b0 find v(D0) at=$&t_s
  let code = 512*(b9 gt vh) + 256*(b8 gt vh) + 128*(b7 gt vh) + 64*(b6 gt vh) + 32*(b5 gt vh)
  let code = code + 16*(b4 gt vh) + 8*(b3 gt vh) + 4*(b2 gt vh) + 2*(b1 gt vh) + (b0 gt vh)
  echo "conv $&k t_rise_s $&t_r t_fall_s $&t_f vd_v $&vd t_done_s $&t_d code $&code"
* the first trial code against EN, and each race start against the plate drivers
  let t_en = -1
  meas tran t_en when v(xadc.en)=$&vh rise=1 from=$&t_f to=$&t_d
  let gap = t_en - vecmax(bword_at * (tnext lt t_en))
  let t_code_en = t_code_en * (t_code_en le gap) + gap * (t_code_en gt gap)
  let j = 1
  while j <= 10
    let t_c = -1
    meas tran t_c when v(xadc.clkc)=$&vh fall=$&j from=$&t_f to=$&t_d
    let gap = t_c - vecmax(drv_at * (tnext lt t_c))
    let t_plate_race = t_plate_race * (t_plate_race le gap) + gap * (t_plate_race gt gap)
    let j = j + 1
  end
  let k = k + 1
end
let t_plate_race_ns = t_plate_race * 1e9
let t_code_to_en_ns = t_code_en * 1e9
echo "t_plate_race_ns = $&t_plate_race_ns"
echo "t_code_to_en_ns = $&t_code_to_en_ns"

* LSB nodes, top nodes and VCM over the measured periods
let t0 = v(twin_n)[0]
let t1 = 0.5u + (nconv + 1) * 1u
meas tran lsbp_lo min v(xadc.xdac.lsbp) from=$&t0 to=$&t1
meas tran lsbp_hi max v(xadc.xdac.lsbp) from=$&t0 to=$&t1
meas tran lsbn_lo min v(xadc.xdac.lsbn) from=$&t0 to=$&t1
meas tran lsbn_hi max v(xadc.xdac.lsbn) from=$&t0 to=$&t1
let lsb_min = lsbp_lo*(lsbp_lo le lsbn_lo) + lsbn_lo*(lsbp_lo gt lsbn_lo)
let lsb_max = lsbp_hi*(lsbp_hi ge lsbn_hi) + lsbn_hi*(lsbp_hi lt lsbn_hi)
let top_gap = 2*vh - lsb_max
let lsb_headroom = lsb_min*(lsb_min le top_gap) + top_gap*(lsb_min gt top_gap)
echo "lsb_min_v = $&lsb_min"
echo "lsb_max_v = $&lsb_max"
echo "lsb_headroom_v = $&lsb_headroom"
meas tran topp_lo min v(xadc.topp) from=$&t0 to=$&t1
meas tran topn_lo min v(xadc.topn) from=$&t0 to=$&t1
let top_min = topp_lo*(topp_lo le topn_lo) + topn_lo*(topp_lo gt topn_lo)
echo "top_min_v = $&top_min"
meas tran topp_hi max v(xadc.topp) from=$&t0 to=$&t1
meas tran topn_hi max v(xadc.topn) from=$&t0 to=$&t1
let top_max = topp_hi*(topp_hi ge topn_hi) + topn_hi*(topp_hi lt topn_hi)
echo "top_max_v = $&top_max"
meas tran vcm_avg avg v(xadc.xdac.vcm) from=$&t0 to=$&t1
echo "vcm_v = $&vcm_avg"

* settle_dly's bias against the comparator's diode, and t_settle in the first measured
* conversion: BUSY's second fall after t0 is VALID falling after the first race (EN already
* high), counted from t0 because the sequencer already runs races after RSTN rises at 0.2 us
meas tran vbn_sd avg v(xadc.vbn) from=$&t0 to=$&t1
meas tran vdio avg v(IBIAS) from=$&t0 to=$&t1
let vbn_gap = 1000 * abs(vbn_sd - vdio)
echo "vbn_v = $&vbn_sd"
echo "vdiode_v = $&vdio"
echo "vbn_diode_mv = $&vbn_gap"
let t_b = -1
let t_s = -1
meas tran t_b when v(xadc.busy)=$&vh fall=2 from=$&t0
meas tran t_s when v(xadc.settled)=$&vh fall=1 from=$&t_b
let t_settle = (t_s - t_b) * 1e9
echo "t_settle_ns = $&t_settle"
.endc
