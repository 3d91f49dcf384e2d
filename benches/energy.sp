energy: comparator energy per decision, run as the ADC runs it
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
* bit clock at the tt bit rate: falls at 501 + 16 k ns, low 8 ns (501 = 31 x 16 + 5)
Vpls pls 0 PULSE({vdd} 0 5n 0.1n 0.1n 7.9n 16n)
Bclk clk_s 0 V = max(max(v(win), v(pls)), {vdd}*(1 - race))
* +1.5 mV and -1.5 mV in turn, so both lines fire and DEC changes every race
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
* two whole periods after a settling one: 20 decisions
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
* the same periods with CLKC held high: the static part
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
