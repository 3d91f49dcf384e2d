* adc.inc: the whole ADC under test and its conversion read-out, shared by the whole-ADC
* decks (ramp.sp, held.sp). The deck sets .param nconv (conversions to read after the
* discarded first period) and supplies the input sources; fixture.sp supplies the rest.
* Each conversion k prints one raw line (read by tcl/ramp_post.tcl):
*   conv K t_rise_s T t_fall_s T vd_v V t_done_s T code C
* t_rise, t_fall: CLK at the macro pin crossing VDD/2; vd_v: the ideal sources' differential
* voltage at the falling crossing (the sampling instant); t_done: DONE rising through VDD/2
* within the period; code: D9..D0 read 5 ns after DONE. A conversion with no DONE leaves its
* measure failed: the run is void and the rows that read it have no value.

xadc VDD VSS VREF IBIAS CLK VINP VINN TRIM3 TRIM2 TRIM1 TRIM0
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE partdsar

* The conversion count as a node, so that .control can read it.
Vnconv nconv_n 0 {nconv}

.save v(CLK) v(vinp_src) v(vinn_src) v(DONE) v(half)
+ v(D9) v(D8) v(D7) v(D6) v(D5) v(D4) v(D3) v(D2) v(D1) v(D0)
+ v(xadc.xdac.lsbp) v(xadc.xdac.lsbn) v(xadc.vbn) v(xadc.busy) v(xadc.settled) v(nconv_n)
+ v(IBIAS) v(xadc.topp) v(xadc.topn) v(xadc.xdac.vcm)
.tran 0.5n {0.5u + (nconv + 1) * 1u}

.control
run
let vh = v(half)[0]
let nconv = v(nconv_n)[0]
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
  let k = k + 1
end
* DR2: both LSB nodes over the measured periods, held to 0.1 V .. VDD - 0.1 V.
let t0 = 1.5u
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
* The top nodes (the comparator's inputs) and VCM over the same periods, for the record.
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
* DR3: VBN at settle_dly against the comparator's diode, and SETTLED falling t_settle after
* the sample (BUSY falling with SMP) in the first measured period.
meas tran vbn_sd avg v(xadc.vbn) from=$&t0 to=$&t1
meas tran vdio avg v(IBIAS) from=$&t0 to=$&t1
let vbn_gap = 1000 * abs(vbn_sd - vdio)
echo "vbn_v = $&vbn_sd"
echo "vdiode_v = $&vdio"
echo "vbn_diode_mv = $&vbn_gap"
let t_b = -1
let t_s = -1
meas tran t_b when v(xadc.busy)=$&vh fall=2
meas tran t_s when v(xadc.settled)=$&vh fall=1 from=$&t_b
let t_settle = (t_s - t_b) * 1e9
echo "t_settle_ns = $&t_settle"
.endc
