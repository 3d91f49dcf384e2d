track_res: sampling-path resistance at the sampling instant, IN = 0..1.5 V
* A clocked transient, not .dc: BG is IN plus the charge CBOOST took in hold, which an operating
* point does not have. R = 2 mV / (Ip - In), +1 mV across each switch on the p side and -1 mV
* on the n side, which cancels the ramp's capacitor currents.
.include spice/boot_sw.spice
.include spice/cdac.spice

Vdd vdd 0 {vdd}
Vref vref 0 {vref}
* SMP as the ADC runs it: 1 MHz, 500 ns hold then 500 ns track. Read R 2 ns before each
* falling edge, where CBOOST has leaked longest; a track held for microseconds leaks BG away at
* hot and fast corners and measures a state the ADC never reaches.
.param wtrack = 499n tperiod = 1u
Vsmp smp 0 pulse(0 {vdd} 500n 1n 1n {wtrack} {tperiod})
* track code, ignored in track
Vb9 b9 0 {vdd}
Vb8 b8 0 0
Vb7 b7 0 0
Vb6 b6 0 0
Vb5 b5 0 0
Vb4 b4 0 0
Vb3 b3 0 0
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0
* 0.15 V/us: IN is 0, 0.15 .. 1.5 V at the eleven sampling instants
Vramp inr 0 pwl(0 0 998n 0 10.998u 1.5)
Vinp inp inr 0
Vinn inn inr 0
Xbp vdd 0 smpd inp sbp bgp boot_sw
Xbn vdd 0 smpd inn sbn bgn boot_sw
Xdac vdd 0 vref smp b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 sbp sbn bgp bgn smpd topp topn en cdac
* dlt = 1 mV for the resistances; 0 in the first run, which reads the plate capacitance
.param dlt = 0
Bsbp sbp 0 V = v(inr) + {dlt}
Bsbn sbn 0 V = v(inr) - {dlt}
Bmp xdac.mp9 0 V = v(inr) + {2*dlt}
Bmn xdac.mn9 0 V = v(inr) - {2*dlt}
Btp topp 0 V = v(xdac.vcm) + {dlt/2}
Btn topn 0 V = v(xdac.vcm) - {dlt/2}

.options reltol=1e-5 vntol=1e-8 abstol=1e-15
.save v(inr) i(vinp) i(vinn) i(bmp) i(bmn) i(btp) i(btn) v(bgp)
.control
* run 1, no voltage across the switches, one long track: the 16-unit plate's source carries only
* the ramp's capacitor current (slope 0.15 V/us), so the side capacitance is 2 x C16. Keep SMP
* high here: at slow cold corners the plate current of a clocked track read up to three times
* this capacitance.
alterparam wtrack = 20u
alterparam tperiod = 40u
reset
tran 5n 11u
let icap = abs(i(bmp) + i(bmn)) / 2
meas tran icap16 avg icap from=2u to=10.9u
let cside = 2 * icap16 / 0.15e6 * 1e15
set cside_s = "$&cside"

* run 2: 1 mV across each switch
alterparam dlt = 1m
alterparam wtrack = 499n
alterparam tperiod = 1u
reset
tran 1n 11u
let rboot = 2e-3 / abs(i(vinp) - i(vinn))
let rplate = 2e-3 / abs(i(bmp) - i(bmn))
let rtop = 1e-3 / abs((i(btp) - i(btn)) / 2)
let rpath = rboot + rplate / 2
linearize rboot rplate rtop rpath
let c_side_ff = $cside_s
let tstep = time[1] - time[0]
let rb = vector(11)
let rp = vector(11)
let rt = vector(11)
let rs = vector(11)
let ix = 0
while ix < 11
  let k = floor((0.998e-6 + ix * 1e-6) / tstep + 0.5)
  let rb[ix] = rboot[k]
  let rp[ix] = rplate[k]
  let rt[ix] = rtop[k]
  let rs[ix] = rpath[k]
  let ix = ix + 1
end
let r_boot_max_ohm = vecmax(rb)
let r_boot_min_ohm = vecmin(rb)
let r_plate_max_ohm = vecmax(rp)
let r_plate_min_ohm = vecmin(rp)
let r_top_diff_ohm = mean(rt)
let rpath_max = vecmax(rs)
let rpath_min = vecmin(rs)
let r_path_var_ohm = rpath_max - rpath_min
let tau_track_ns = (1000 + rpath_max + r_top_diff_ohm / 2) * c_side_ff * 1e-6
print r_boot_max_ohm r_boot_min_ohm r_plate_max_ohm r_plate_min_ohm r_top_diff_ohm
print rpath_max rpath_min c_side_ff r_path_var_ohm tau_track_ns

* raw data for the record: R against IN at the sampling instants (not figures)
let ix = 0
while ix < 11
  let vin = ix * 0.15
  let q1 = rb[ix]
  let q2 = rp[ix]
  echo "sweep IN $&vin V: R_boot $&q1 ohm, R_plate16 $&q2 ohm"
  let ix = ix + 1
end
.endc
.end
