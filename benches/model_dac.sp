model_dac: the DAC's capacitors at the corner for the model (unit, bridge, LSB-node and top-node parasitic) and its EN timing
.include spice/cdac.spice

Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vhalf half 0 {vdd/2}
* sampling instant at 100 ns, track again from 400 ns
Vsmp smp 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 400n 0 400.2n {vdd})
* trial code 1000000000 from the sampling instant; B7 rises at 200 ns (an MSB step of 4 Cu),
* B2 at 300 ns (an LSB step of 4 Cu)
Vb9 b9 0 {vdd}
Vb8 b8 0 0
Vb7 b7 0 pwl(0 0 200n 0 200.2n {vdd})
Vb6 b6 0 0
Vb5 b5 0 0
Vb4 b4 0 0
Vb3 b3 0 0
Vb2 b2 0 pwl(0 0 300n 0 300.2n {vdd})
Vb1 b1 0 0
Vb0 b0 0 0
* buses at the input common mode, Vd = 0; ideal boosted gates
Vsbp sbp 0 0.75
Vsbn sbn 0 0.75
Bbgp bgp 0 V = (v(sbp) + {vdd}) * v(smpd) / {vdd}
Bbgn bgn 0 V = (v(sbn) + {vdd}) * v(smpd) / {vdd}
Xdac vdd 0 vref smp b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 sbp sbn bgp bgn smpd topp topn en cdac

* a lone unit on a 10 V/us ramp: i = Cu dV/dt
Vcu cu_n 0 pwl(0 0 100n 0 200n 1)
Xcu cu_n 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* tight tolerances: the LSB node moves a few mV at the MSB step
.options reltol=1e-5 vntol=1e-8 abstol=1e-14 chgtol=1e-18
.save v(half) v(smp) v(en) v(topp) v(xdac.lsbp) v(xdac.mp7) v(xdac.lp2) i(vcu)
.control
set num_threads=1
tran 0.1n 450n
let vh = v(half)[0]

* unit
meas tran icu avg i(vcu) from=120n to=180n
let cu = abs(icu) / 1e7

* the two steps, each read 2 ns before and 90 ns after its edge
meas tran t1a find v(topp) at=198n
meas tran t1b find v(topp) at=290n
meas tran l1a find v(xdac.lsbp) at=198n
meas tran l1b find v(xdac.lsbp) at=290n
meas tran p1a find v(xdac.mp7) at=198n
meas tran p1b find v(xdac.mp7) at=290n
meas tran t2a find v(topp) at=298n
meas tran t2b find v(topp) at=390n
meas tran l2a find v(xdac.lsbp) at=298n
meas tran l2b find v(xdac.lsbp) at=390n
meas tran p2a find v(xdac.lp2) at=298n
meas tran p2b find v(xdac.lp2) at=390n
let dt1 = t1b - t1a
let dl1 = l1b - l1a
let dp1 = p1b - p1a
let dt2 = t2b - t2a
let dl2 = l2b - l2a
let dp2 = p2b - p2a
echo "steps (V): msb top $&dt1 lsb $&dl1 plate $&dp1; lsb top $&dt2 lsb $&dl2 plate $&dp2"

* charge at the floating nodes, the p side (T: 31 Cu and the dummy; L: 31 Cu, the terminating
* unit and the limiter's 2 Cu):
*   MSB step: C_TT dT1 - Cb dL1 = 4 Cu dP1,  C_LL dL1 = Cb dT1
*   LSB step: C_TT dT2 = Cb dL2,             C_LL dL2 - Cb dT2 = 4 Cu dP2
let cb = 4 * cu * dp1 / (dt1 * dl2 / dt2 - dl1)
let ctt = cb * dl2 / dt2
let cll = cb * dt1 / dl1
let cll_check = (4 * cu * dp2 + cb * dt2) / dl2
let cu_ff = cu * 1e15
let cb_ff = cb * 1e15
let cp_ff = (cll - cb - 34 * cu) * 1e15
let ctp_ff = (ctt - cb - 32 * cu) * 1e15
let cll_err_ff = (cll_check - cll) * 1e15

* EN against SMP
meas tran ts_f when v(smp)=$&vh fall=1
meas tran te_r when v(en)=$&vh rise=1
meas tran ts_r when v(smp)=$&vh rise=1
meas tran te_f when v(en)=$&vh fall=1
let t_en_ns = (te_r - ts_f) * 1e9
let t_en_off_ns = (te_f - ts_r) * 1e9

echo "cu_ff = $&cu_ff"
echo "cb_ff = $&cb_ff"
echo "cp_ff = $&cp_ff"
echo "ctp_ff = $&ctp_ff"
echo "cll_err_ff = $&cll_err_ff"
echo "t_en_ns = $&t_en_ns"
echo "t_en_off_ns = $&t_en_off_ns"
.endc
.end
