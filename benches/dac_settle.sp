dac_settle: settling of the DAC's hard transitions, and the settling budget around it
.include spice/cdac.spice
.include spice/vcdl.spice
.include spice/pd_latch.spice
.include spice/comparator.spice
.include spice/settle_dly.spice

Vdd vdd 0 {vdd}
Vhalf half 0 {vdd/2}

* VREF behind 10 Ohm and 2 nH
Vrefi vrefi 0 {vref}
Rref vrefi vref1 10
Lref vref1 vref 2n

* DAC: samples until 100 ns with the first trial code preset; bit-9 carry down at 200 ns and
* up at 300 ns, with the bridges' 0.4 ns edges
Vsmp smp 0 pwl(0 {vdd} 100n {vdd} 100.4n 0)
Vb9 b9 0 pwl(0 {vdd} 200n {vdd} 200.4n 0 300n 0 300.4n {vdd})
Vblo blo 0 pwl(0 0 200n 0 200.4n {vdd} 300n {vdd} 300.4n 0)
Vvd vdn 0 dc 0
Bsbp sbp 0 V = 0.75 + v(vdn)/2
Bsbn sbn 0 V = 0.75 - v(vdn)/2
Bbgp bgp 0 V = (v(sbp) + {vdd}) * v(smpd) / {vdd}
Bbgn bgn 0 V = (v(sbn) + {vdd}) * v(smpd) / {vdd}
Xdac vdd 0 vref smp b9 blo blo blo blo blo blo blo blo blo sbp sbn bgp bgn smpd topp topn en cdac

* comparator, as the ADC runs it: inputs at VDD/2 +/- 0.75 mV, two races with CLKC's 0.4 ns edges
.param ibias_nom = 300n
Iib vdd ib_n {ibias_nom}
Rib vdd ib_n 10Meg
Cib ib_n 0 2p
Vclkc clkc 0 pwl(0 {vdd} 30n {vdd} 30.4n 0 60n 0 60.4n {vdd} 100n {vdd} 100.4n 0 130n 0 130.4n {vdd})
Vcd cdh 0 pwl(0 0.75m 80n 0.75m 81n -0.75m)
Bcinp cinp 0 V = {vdd/2} + v(cdh)
Bcinn cinn 0 V = {vdd/2} - v(cdh)
Xcmp vdd 0 ib_n clkc cinp cinn 0 0 0 0 vbn dec valid comparator
Cdec dec 0 5f
Cval valid 0 5f

* settle delay on the comparator's bias: IN falls at 20 ns, EN high
Vsin sin 0 pwl(0 {vdd} 20n {vdd} 20.4n 0)
Xsd vdd 0 vbn sin sout vdd settle_dly
Csout sout 0 3f

.save v(half) v(topp) v(topn) v(smpd) v(en) v(b9) v(clkc) v(valid) v(sin) v(sout)
* a 0.25 LSB band on 0.9 V nodes: reltol 1e-4 is 0.09 mV
.options reltol=1e-4 vntol=1e-7 abstol=1e-14 method=gear
.control
set num_threads=1
* 0.25 LSB. The effective time constant is the settling time over ln(start error / band),
* the start error being the largest distance from the final value after the transition
* begins: the code's own step where the response does not overshoot, the whole excursion
* at a carry, whose differential step is 1 LSB but whose plates swing by VREF.
let band = 0.25 * 3 / 1024
set band = "$&band"

* Vd = -1.46 V
alter @vvd[dc] = -1.46
tran 0.02n 400n
let vh = v(half)[0]
let vdt = v(topp) - v(topn)
meas tran t_smpd when v(smpd)=$&vh fall=1
meas tran t_en when v(en)=$&vh rise=1
meas tran t_dn when v(b9)=$&vh fall=1
meas tran t_up when v(b9)=$&vh rise=1
meas tran v_end find vdt at=195n
meas tran v_start find vdt at=$&t_en
let err = abs(vdt - v_end)
meas tran err_pk max err from=$&t_en to=195n
* never outside the band: settled at once
let t_in = t_en
meas tran t_in when err=$band cross=last from=$&t_en to=195n
let t_s = (t_in - t_en) * 1e9
let step = abs(v_end - v_start)
let tau = t_s / log(err_pk / $band)
set ts_first_m146 = "$&t_s"
set tau_first_m146 = "$&tau"
set step_first_m146 = "$&step"
echo "raw Vd -1.46 first: step $&step V, peak error $&err_pk V, settles in $&t_s ns, tau $&tau ns"
meas tran v_end find vdt at=295n
meas tran v_start find vdt at=$&t_dn
let err = abs(vdt - v_end)
meas tran err_pk max err from=$&t_dn to=295n
* never outside the band: settled at once
let t_in = t_dn
meas tran t_in when err=$band cross=last from=$&t_dn to=295n
let t_s = (t_in - t_dn) * 1e9
let step = abs(v_end - v_start)
let tau = t_s / log(err_pk / $band)
set ts_down_m146 = "$&t_s"
set tau_down_m146 = "$&tau"
set step_down_m146 = "$&step"
echo "raw Vd -1.46 down: step $&step V, peak error $&err_pk V, settles in $&t_s ns, tau $&tau ns"
meas tran v_end find vdt at=395n
meas tran v_start find vdt at=$&t_up
let err = abs(vdt - v_end)
meas tran err_pk max err from=$&t_up to=395n
* never outside the band: settled at once
let t_in = t_up
meas tran t_in when err=$band cross=last from=$&t_up to=395n
let t_s = (t_in - t_up) * 1e9
let step = abs(v_end - v_start)
let tau = t_s / log(err_pk / $band)
set ts_up_m146 = "$&t_s"
set tau_up_m146 = "$&tau"
set step_up_m146 = "$&step"
echo "raw Vd -1.46 up: step $&step V, peak error $&err_pk V, settles in $&t_s ns, tau $&tau ns"
meas tran v_first find vdt at=195n
meas tran v_again find vdt at=395n
let residue = abs(v_again - v_first) * 1e3
set residue_m146 = "$&residue"
meas tran top_lo min v(topn) from=200n to=400n
meas tran top_hi max v(topn) from=200n to=400n
meas tran topp_lo min v(topp) from=200n to=400n
meas tran topp_hi max v(topp) from=200n to=400n
echo "raw Vd -1.46 carries: TOPN $&top_lo .. $&top_hi V, TOPP $&topp_lo .. $&topp_hi V, first trial again after both $&residue mV off"
let t_se = (t_en - t_smpd) * 1e9
set smpd_en_m146 = "$&t_se"
* settle_dly and the comparator's reset, the same in every run
meas tran t_sin when v(sin)=$&vh fall=1
meas tran t_sout when v(sout)=$&vh fall=1
let t_settle = (t_sout - t_sin) * 1e9
set t_settle = "$&t_settle"
meas tran t_cr1 when v(clkc)=$&vh rise=1
meas tran t_cr2 when v(clkc)=$&vh rise=2
meas tran t_vf1 when v(valid)=$&vh fall=1
meas tran t_vf2 when v(valid)=$&vh fall=2
let t_reset = (t_vf1 - t_cr1) * 1e9
let t_reset2 = (t_vf2 - t_cr2) * 1e9
let t_reset = t_reset * (t_reset ge t_reset2) + t_reset2 * (t_reset lt t_reset2)
set t_reset = "$&t_reset"

* Vd = 0 V
alter @vvd[dc] = 0
tran 0.02n 400n
let vh = v(half)[0]
let vdt = v(topp) - v(topn)
meas tran t_smpd when v(smpd)=$&vh fall=1
meas tran t_en when v(en)=$&vh rise=1
meas tran t_dn when v(b9)=$&vh fall=1
meas tran t_up when v(b9)=$&vh rise=1
meas tran v_end find vdt at=195n
meas tran v_start find vdt at=$&t_en
let err = abs(vdt - v_end)
meas tran err_pk max err from=$&t_en to=195n
* never outside the band: settled at once
let t_in = t_en
meas tran t_in when err=$band cross=last from=$&t_en to=195n
let t_s = (t_in - t_en) * 1e9
let step = abs(v_end - v_start)
let tau = t_s / log(err_pk / $band)
set ts_first_0 = "$&t_s"
set tau_first_0 = "$&tau"
set step_first_0 = "$&step"
echo "raw Vd 0 first: step $&step V, peak error $&err_pk V, settles in $&t_s ns, tau $&tau ns"
meas tran v_end find vdt at=295n
meas tran v_start find vdt at=$&t_dn
let err = abs(vdt - v_end)
meas tran err_pk max err from=$&t_dn to=295n
* never outside the band: settled at once
let t_in = t_dn
meas tran t_in when err=$band cross=last from=$&t_dn to=295n
let t_s = (t_in - t_dn) * 1e9
let step = abs(v_end - v_start)
let tau = t_s / log(err_pk / $band)
set ts_down_0 = "$&t_s"
set tau_down_0 = "$&tau"
set step_down_0 = "$&step"
echo "raw Vd 0 down: step $&step V, peak error $&err_pk V, settles in $&t_s ns, tau $&tau ns"
meas tran v_end find vdt at=395n
meas tran v_start find vdt at=$&t_up
let err = abs(vdt - v_end)
meas tran err_pk max err from=$&t_up to=395n
* never outside the band: settled at once
let t_in = t_up
meas tran t_in when err=$band cross=last from=$&t_up to=395n
let t_s = (t_in - t_up) * 1e9
let step = abs(v_end - v_start)
let tau = t_s / log(err_pk / $band)
set ts_up_0 = "$&t_s"
set tau_up_0 = "$&tau"
set step_up_0 = "$&step"
echo "raw Vd 0 up: step $&step V, peak error $&err_pk V, settles in $&t_s ns, tau $&tau ns"
meas tran v_first find vdt at=195n
meas tran v_again find vdt at=395n
let residue = abs(v_again - v_first) * 1e3
set residue_0 = "$&residue"
meas tran top_lo min v(topn) from=200n to=400n
meas tran top_hi max v(topn) from=200n to=400n
meas tran topp_lo min v(topp) from=200n to=400n
meas tran topp_hi max v(topp) from=200n to=400n
echo "raw Vd 0 carries: TOPN $&top_lo .. $&top_hi V, TOPP $&topp_lo .. $&topp_hi V, first trial again after both $&residue mV off"
let t_se = (t_en - t_smpd) * 1e9
set smpd_en_0 = "$&t_se"

* Vd = 1.46 V
alter @vvd[dc] = 1.46
tran 0.02n 400n
let vh = v(half)[0]
let vdt = v(topp) - v(topn)
meas tran t_smpd when v(smpd)=$&vh fall=1
meas tran t_en when v(en)=$&vh rise=1
meas tran t_dn when v(b9)=$&vh fall=1
meas tran t_up when v(b9)=$&vh rise=1
meas tran v_end find vdt at=195n
meas tran v_start find vdt at=$&t_en
let err = abs(vdt - v_end)
meas tran err_pk max err from=$&t_en to=195n
* never outside the band: settled at once
let t_in = t_en
meas tran t_in when err=$band cross=last from=$&t_en to=195n
let t_s = (t_in - t_en) * 1e9
let step = abs(v_end - v_start)
let tau = t_s / log(err_pk / $band)
set ts_first_p146 = "$&t_s"
set tau_first_p146 = "$&tau"
set step_first_p146 = "$&step"
echo "raw Vd 1.46 first: step $&step V, peak error $&err_pk V, settles in $&t_s ns, tau $&tau ns"
meas tran v_end find vdt at=295n
meas tran v_start find vdt at=$&t_dn
let err = abs(vdt - v_end)
meas tran err_pk max err from=$&t_dn to=295n
* never outside the band: settled at once
let t_in = t_dn
meas tran t_in when err=$band cross=last from=$&t_dn to=295n
let t_s = (t_in - t_dn) * 1e9
let step = abs(v_end - v_start)
let tau = t_s / log(err_pk / $band)
set ts_down_p146 = "$&t_s"
set tau_down_p146 = "$&tau"
set step_down_p146 = "$&step"
echo "raw Vd 1.46 down: step $&step V, peak error $&err_pk V, settles in $&t_s ns, tau $&tau ns"
meas tran v_end find vdt at=395n
meas tran v_start find vdt at=$&t_up
let err = abs(vdt - v_end)
meas tran err_pk max err from=$&t_up to=395n
* never outside the band: settled at once
let t_in = t_up
meas tran t_in when err=$band cross=last from=$&t_up to=395n
let t_s = (t_in - t_up) * 1e9
let step = abs(v_end - v_start)
let tau = t_s / log(err_pk / $band)
set ts_up_p146 = "$&t_s"
set tau_up_p146 = "$&tau"
set step_up_p146 = "$&step"
echo "raw Vd 1.46 up: step $&step V, peak error $&err_pk V, settles in $&t_s ns, tau $&tau ns"
meas tran v_first find vdt at=195n
meas tran v_again find vdt at=395n
let residue = abs(v_again - v_first) * 1e3
set residue_p146 = "$&residue"
meas tran top_lo min v(topn) from=200n to=400n
meas tran top_hi max v(topn) from=200n to=400n
meas tran topp_lo min v(topp) from=200n to=400n
meas tran topp_hi max v(topp) from=200n to=400n
echo "raw Vd 1.46 carries: TOPN $&top_lo .. $&top_hi V, TOPP $&topp_lo .. $&topp_hi V, first trial again after both $&residue mV off"
let t_se = (t_en - t_smpd) * 1e9
set smpd_en_p146 = "$&t_se"

* worst of the nine transitions
let tsv = vector(9)
let tauv = vector(9)
let tsv[0] = $ts_first_m146
let tauv[0] = $tau_first_m146
let tsv[1] = $ts_down_m146
let tauv[1] = $tau_down_m146
let tsv[2] = $ts_up_m146
let tauv[2] = $tau_up_m146
let tsv[3] = $ts_first_0
let tauv[3] = $tau_first_0
let tsv[4] = $ts_down_0
let tauv[4] = $tau_down_0
let tsv[5] = $ts_up_0
let tauv[5] = $tau_up_0
let tsv[6] = $ts_first_p146
let tauv[6] = $tau_first_p146
let tsv[7] = $ts_down_p146
let tauv[7] = $tau_down_p146
let tsv[8] = $ts_up_p146
let tauv[8] = $tau_up_p146
let settle_ns = vecmax(tsv)
let tau_ns = vecmax(tauv)
let sev = vector(3)
let sev[0] = $smpd_en_m146
let sev[1] = $smpd_en_0
let sev[2] = $smpd_en_p146
let t_smpd_to_en_ns = vecmin(sev)
let t_settle_ns = $t_settle
let t_reset_ns = $t_reset
* the routed sequencer's worst VALID-to-B delay at the slow corner (b[0]), 5 % derate included
* (build/flow/seq_timing.txt of make flow)
let t_valid_to_b_ns = 4.021
let l2_margin_ns = t_settle_ns + t_reset_ns - t_valid_to_b_ns - 10 * tau_ns
let rv = vector(3)
let rv[0] = $residue_m146
let rv[1] = $residue_0
let rv[2] = $residue_p146
let carry_residue_mv = vecmax(rv)
print tau_ns settle_ns t_settle_ns t_reset_ns l2_margin_ns t_smpd_to_en_ns carry_residue_mv
.endc
.end
