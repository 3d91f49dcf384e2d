energy: comparator energy per decision, run as the ADC runs it
.include spice/vcdl.spice
.include spice/pd_latch.spice
.include spice/comparator.spice
.include spice/settle_dly.spice
.include spice/sar_seq.spice

.param ibias_nom=0.3u
.param vcm=0.88
.param race=1
Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias_nom}
Rib vdd ibias 10Meg
Cib ibias 0 2p
* meters: DUT supply and IBIAS pin currents
Vmv vdd vddc 0
Vmib ibias ibp 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vhalf half 0 {vdd/2}

* the loop of the ADC: the sequencer (spice/sar_seq.spice, as partdsar holds it) and settle_dly
* on the comparator's VBN; CLK high 0.5 .. 1 us of each period is the track phase
Vclk clk 0 PULSE(0 {vdd} 0.5u 1.25n 1.25n 498.75n 1u)
* RSTN as benches/fixture.sp drives it
Vrstn rstn 0 PWL(0 0 0.2u 0 {0.2u + 1.25n} {vdd})
XSEQ clk rstn valid dec settled busy clkq nb9 nb8 nb7 nb6 nb5 nb4 nb3 nb2 nb1 nb0
+ done nd9 nd8 nd7 nd6 nd5 nd4 nd3 nd2 nd1 nd0 novr 0 sar_seq
* the drivers' enable, high through the conversion as in the ADC
Ven en 0 {vdd}
XSD vdd 0 vbn busy settled en settle_dly
* race = 0 holds CLKC high: the static part
Bclk clk_s 0 V = max(v(clkq), {vdd}*(1 - race))

* +1.5 mV and -1.5 mV in turn, toggled by each VALID, so both lines fire and DEC changes
avalid [%vd(valid 0)] [valid_d] tog_in
.model tog_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n
* a D flop with its inverted output on D toggles at each VALID
atog tgn_d valid_d NULL NULL tg_d tgn_d tog_ff
.model tog_ff d_dff clk_delay=1.5n set_delay=1n reset_delay=1n rise_delay=0.1n fall_delay=0.1n
atg [tg_d] [%vd(tg 0)] tog_out
.model tog_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=0.4n t_fall=0.4n
Binp vinp_s 0 V = {vcm} + 0.75m * (2 * v(tg) / {vdd} - 1)
Binn vinn_s 0 V = {vcm} - 0.75m * (2 * v(tg) / {vdd} - 1)
* top nodes charged while CLKC is high, floating through the race
Bsmp smp_c 0 V = v(clk_s)
.include benches/cmp_io.inc
XDUT vddc 0 ibp clkc inp inn t3 t2 t1 t0 vbn dec valid comparator

.save v(vddc) v(ibp) i(vmv) i(vmib) v(clkc) v(valid) v(dec) v(done) v(half)
.control
set num_threads=1
* two whole periods after a settling one, 1.5 .. 3.5 us: 10 decisions in each
tran 0.1n 3.5u 0 0.2n
let vh = v(half)[0]
let pw = v(vddc) * i(vmv) + v(ibp) * i(vmib)
meas tran e_dyn_run integ pw from=1.5u to=3.5u
* DONE in both periods, so each made its 10 decisions
meas tran tda when v(done)=$&vh rise=1 from=2u to=2.5u
meas tran tdb when v(done)=$&vh rise=1 from=3u to=3.5u
meas tran tv1 when v(valid)=$&vh rise=1 from=2u
meas tran tv10 when v(valid)=$&vh rise=10 from=2u
let t_bit_ns = (tv10 - tv1) / 9 * 1e9
* DEC rises at half of the 20 decisions; without the tenth rise the input did not alternate, and
* e_decision_fj is left undefined, so the run gives no value
meas tran tdec10 when v(dec)=$&vh rise=10 from=1.5u to=3.5u
let e_decision_fj = e_dyn_run / 20 * 1e15 + 0 * tdec10
let p_uw = e_dyn_run / 2e-6 * 1e6
let conv_a_ns = (tda - 2u) * 1e9
let conv_b_ns = (tdb - 3u) * 1e9
echo "conversions end $&conv_a_ns and $&conv_b_ns ns after CLK falls; $&t_bit_ns ns a bit"
* keep the first run's results across the second run's new plot
set ed = $&e_decision_fj
set pc = $&p_uw
set tb = $&t_bit_ns
alterparam race=0
reset
tran 0.1n 3.5u 0 0.2n
let pws = v(vddc) * i(vmv) + v(ibp) * i(vmib)
meas tran e_sta_run integ pws from=1.5u to=3.5u
let e_static_fj = e_sta_run / 20 * 1e15
let e_decision_fj = $ed
let p_uw = $pc
let t_bit_ns = $tb
let e_dynamic_fj = e_decision_fj - e_static_fj
echo "e_decision_fj = $&e_decision_fj"
echo "e_static_fj = $&e_static_fj"
echo "e_dynamic_fj = $&e_dynamic_fj"
echo "p_comparator_uw = $&p_uw"
echo "t_bit_ns = $&t_bit_ns"
.endc
.end
