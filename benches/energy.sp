energy: comparator energy per decision, run as the ADC runs it
.include spice/vcdl.spice
.include spice/pd_latch.spice
.include spice/comparator.spice
.include spice/settle_dly.spice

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

* the loop of the ADC: the sequencer (d_cosim, with the delays of spice/partdsar.spice) and
* settle_dly on the comparator's VBN; CLK high 0.5 .. 1 us of each period is the track phase
Vclk clk 0 PULSE(0 {vdd} 0.5u 1.25n 1.25n 498.75n 1u)
* RSTN as benches/fixture.sp drives it
Vrstn rstn 0 PWL(0 0 0.2u 0 {0.2u + 1.25n} {vdd})
* the d_cosim model's priming and the paths' gate, as in spice/partdsar.spice
Vprime1 prime1 0 PWL(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)
Vprime2 prime2 0 PWL(0 0 2n 0 2.1n {vdd})
Vprimed primed 0 PWL(0 0 4n 0 4.1n {vdd})
aseq_in [%vd(clk 0) %vd(rstn 0) %vd(valid 0) %vd(dec 0) %vd(settled 0) %vd(prime1 0) %vd(prime2 0)
+ %vd(primed 0)] [clk_d rstn_d valid_d dec_d settled_d prime1_d prime2_d primed_d] seq_in
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n
aseq [clk_d rstn_d valid_d dec_d settled_d prime1_d prime2_d]
+ [smp_d busy_d clkc_d b9_d b8_d b7_d b6_d b5_d b4_d b3_d b2_d b1_d b0_d
+ done_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d ovr_d] seq_cosim
.model seq_cosim d_cosim simulation="$ROOT/build/cosim/sar_ctrl_cosim.so" delay=0.1n
abusy [busy_d primed_d] busy_l seq_busy
.model seq_busy d_and rise_delay=0.269n fall_delay=0.968n
aclkc [clkc_d primed_d] clkc_l seq_clkc
.model seq_clkc d_and rise_delay=0.071n fall_delay=0.742n
adone [done_d primed_d] done_l seq_done
.model seq_done d_and rise_delay=1p fall_delay=1p
aseq_out [busy_l clkc_l done_l] [%vd(busy 0) %vd(clkq 0) %vd(done 0)] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=0.4n t_fall=0.4n
* the drivers' enable, high through the conversion as in the ADC
Ven en 0 {vdd}
XSD vdd 0 vbn busy settled en settle_dly
* race = 0 holds CLKC high: the static part
Bclk clk_s 0 V = max(v(clkq), {vdd}*(1 - race))

* +1.5 mV and -1.5 mV in turn, toggled by each VALID, so both lines fire and DEC changes
atog valid_d tg_d tgn_d seq_tff
.model seq_tff d_tff clk_delay=1.5n set_delay=1n reset_delay=1n
atg [tg_d] [%vd(tg 0)] seq_out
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
let e_decision_fj = e_dyn_run / 20 * 1e15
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
