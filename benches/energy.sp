energy: comparator energy per decision, run as the ADC runs it
* Each 1 us period: CLKC high for the 500 ns track phase, then 10 races at the tt bit rate
* (16 ns a bit: CLKC low 8 ns for the race and the logic's 1.5 ns, high 8 ns for the reset and
* t_settle, as the tt self-timed loop runs), then high
* again (DONE). The differential input alternates +1.5 mV / -1.5 mV at 0.88 V common mode,
* changing while CLKC is high, so DEC changes sign every race and both lines fire.
* Energy over two whole periods after a settling period, from VDD and at the IBIAS pin
* (its current times its voltage), over the 20 decisions: e_decision_fj. The same periods with
* CLKC held high (no race) give e_static_fj; e_dynamic_fj is the difference.
.include spice/vcdl.spice
.include spice/pd_latch.spice
.include spice/comparator.spice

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
* conversion window (CLKC free to fall) 500..660 ns of each period
Vwin win 0 PULSE({vdd} 0 500n 0.1n 0.1n 160n 1u)
* bit clock: falls at 501 + 16 k ns, low 8 ns (501 = 31 x 16 + 5)
Vpls pls 0 PULSE({vdd} 0 5n 0.1n 0.1n 7.9n 16n)
Bclk clk_s 0 V = max(max(v(win), v(pls)), {vdd}*(1 - race))
Vdh vdh 0 PULSE(0.75m -0.75m 1n 0.1n 0.1n 15.9n 32n)
Binp vinp_s 0 V = {vcm} + v(vdh)
Binn vinn_s 0 V = {vcm} - v(vdh)
* top nodes charged 0.5 .. 3.6 ns into each bit, floating through the race
Vsmp smp_c 0 PULSE(0 {vdd} 0.5n 0.1n 0.1n 3n 16n)
.include benches/cmp_io.inc
XDUT vddc 0 ibp clkc inp inn t3 t2 t1 t0 vbn dec valid comparator

.save v(vddc) v(ibp) i(vmv) i(vmib) v(clkc) v(valid) v(dec)
.control
set num_threads=1
tran 0.1n 3u 0 0.2n
let pw = v(vddc) * i(vmv) + v(ibp) * i(vmib)
meas tran e_dyn_run integ pw from=1u to=3u
* count the decisions in the measured periods (VALID rising)
meas tran nv1 when v(valid)=0.9 rise=11
meas tran nv2 when v(valid)=0.9 rise=30
let e_decision_fj = e_dyn_run / 20 * 1e15
let p_uw = e_dyn_run / 2e-6 * 1e6
* keep the first run's results across the second run's new plot
set ed = $&e_decision_fj
set pc = $&p_uw
alterparam race=0
reset
tran 0.1n 3u 0 0.2n
let pws = v(vddc) * i(vmv) + v(ibp) * i(vmib)
meas tran e_sta_run integ pws from=1u to=3u
let e_static_fj = e_sta_run / 20 * 1e15
let e_decision_fj = $ed
let p_uw = $pc
let e_dynamic_fj = e_decision_fj - e_static_fj
echo "e_decision_fj = $&e_decision_fj"
echo "e_static_fj = $&e_static_fj"
echo "e_dynamic_fj = $&e_dynamic_fj"
echo "p_comparator_uw = $&p_uw"
.endc
.end
