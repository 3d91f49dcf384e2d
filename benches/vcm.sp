vcm: loop gain of cdac's VCM generator in track and in conversion, and its start-up from 0 V
.include spice/cdac.spice

* supplies: DC values for the operating point, a 1 us ramp from 0 V for the start-up run
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Vref vref 0 dc {vref} pwl(0 0 1u {vref})
Vsmp smp 0 dc {vdd} pwl(0 0 1u {vdd})

* the buses at the input common mode, so the sampled plates hold the top plates to AC ground
Bsb sb 0 V = 0.75 * v(vdd) / {vdd}

Xdac vdd 0 vref smp 0 0 0 0 0 0 0 0 0 0 sb sb vdd vdd smpd topp topn en cdac

* Loop gain by Blackman's impedance relation at vcm, the loop's high-impedance node:
* Z(vcm) = Z0 / (1 + T), with Z0 taken with both pull-up gates (vlo, vbo) held to AC ground
* by 1 F, which keeps the operating point. A series L cannot be placed on vcm from a deck,
* because the pair's gate and the pull-up's drain share that net inside cdac.
Iinj 0 xdac.vcm dc 0 ac 1
Chlo xdac.vlo vdd 1e-18
Chbo xdac.vbo vdd 1e-18

.control
set num_threads=1

* track: top plates and switches on vcm
ac dec 20 10 1g
let zc = v(xdac.vcm)
alter chlo 1
alter chbo 1
ac dec 20 10 1g
let t = v(xdac.vcm) / ac1.zc - 1
let tmag = abs(t)
let tph = cph(t) * 180 / pi
meas ac t_low find tmag at=10
meas ac f_unity when tmag=1 fall=1
meas ac ph_unity find tph at=f_unity
let phase_margin_deg = 180 + ph_unity
let unity_khz = f_unity / 1e3
let loop_gain_db = 20 * log10(t_low)
print phase_margin_deg unity_khz loop_gain_db

* conversion: vcm carries only its reservoir, the loop's fastest case
alter chlo 1e-18
alter chbo 1e-18
alter vsmp dc = 0
ac dec 20 10 1g
let zc = v(xdac.vcm)
alter chlo 1
alter chbo 1
ac dec 20 10 1g
let t = v(xdac.vcm) / ac3.zc - 1
let tmag = abs(t)
let tph = cph(t) * 180 / pi
meas ac f_unity_conv when tmag=1 fall=1
meas ac ph_unity_conv find tph at=f_unity_conv
let phase_margin_conv_deg = 180 + ph_unity_conv
print phase_margin_conv_deg

* start-up in track: every node at 0 V, VDD from 0 to its value in 1 us
alter chlo 1e-18
alter chbo 1e-18
tran 2n 8u uic
let vend = v(xdac.vcm)[length(v(xdac.vcm)) - 1]
let verr = abs(v(xdac.vcm) - vend)
meas tran t_last when verr=0.005 cross=last
meas tran vcm_drift pp v(xdac.vcm) from=7u to=8u
* settled before VDD reached its value counts as 0
let startup_us = (t_last - 1u) * 1e6 * (t_last gt 1u)
let vcm_final_v = vend
let vcm_drift_mv = vcm_drift * 1e3
print startup_us vcm_final_v vcm_drift_mv
.endc
.end
