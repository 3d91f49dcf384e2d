track_res: sampling-path resistance while tracking, IN = 0..1.5 V
* A slow transient, not .dc: BG is IN plus the charge CBOOST took in hold, which an operating
* point does not have. R = 2 mV / (Ip - In), +1 mV across each switch on the p side and -1 mV
* on the n side, which cancels the ramp's capacitor currents.
.include spice/boot_sw.spice
.include spice/cdac.spice

Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vsmp smp 0 pwl(0 {vdd} 50n {vdd} 50.2n 0 200n 0 200.2n {vdd})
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
Vramp inr 0 pwl(0 0 300n 0 10.3u 1.5)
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
* run 1, no voltage across the switches: the 16-unit plate's source carries only the ramp's
* capacitor current (slope 0.15 V/us), so the side capacitance is 2 x C16
tran 5n 10.3u
let icap = abs(i(bmp) + i(bmn)) / 2
meas tran icap16 avg icap from=1u to=10u
let cside = 2 * icap16 / 0.15e6 * 1e15
set cside_s = "$&cside"
* run 2: 1 mV across each switch
alterparam dlt = 1m
reset
tran 5n 10.3u
let c_side_ff = $cside_s
let rboot = 2e-3 / abs(i(vinp) - i(vinn))
let rplate = 2e-3 / abs(i(bmp) - i(bmn))
let rtop = 1e-3 / abs((i(btp) - i(btn)) / 2)
let rpath = rboot + rplate / 2
meas tran r_boot_max_ohm max rboot from=300n to=10.3u
meas tran r_boot_min_ohm min rboot from=300n to=10.3u
meas tran r_plate_max_ohm max rplate from=300n to=10.3u
meas tran r_plate_min_ohm min rplate from=300n to=10.3u
meas tran rpath_max max rpath from=300n to=10.3u
meas tran rpath_min min rpath from=300n to=10.3u
meas tran r_top_diff_ohm avg rtop from=300n to=10.3u
let r_path_var_ohm = rpath_max - rpath_min
let tau_track_ns = (1000 + rpath_max + r_top_diff_ohm / 2) * c_side_ff * 1e-6
print r_boot_max_ohm r_boot_min_ohm r_plate_max_ohm r_plate_min_ohm r_top_diff_ohm
print c_side_ff r_path_var_ohm tau_track_ns
* raw data for the record: R against IN at seven points (not figures)
linearize rboot rplate
let ix = 0
while ix < 7
  let k = 60 + ix * 333
  let vin = (k * 5e-9 - 300e-9) * 0.15e6
  let rb = rboot[k]
  let rp = rplate[k]
  echo "sweep IN $&vin V: R_boot $&rb ohm, R_plate16 $&rp ohm"
  let ix = ix + 1
end
.endc
.end
