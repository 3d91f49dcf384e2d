model_decide: the comparator's decision delay against input, for the model's delay law
.include spice/vcdl.spice
.include spice/pd_latch.spice
.include spice/comparator.spice

.param ibias_nom=0.3u
.param vcm=0.88
Vdd vdd 0 {vdd}
Vhalf half 0 {vdd/2}
Ibias vdd ibias {ibias_nom}
Rib vdd ibias 10Meg
Cib ibias 0 2p
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
* 13 races at 50 ns intervals, one input each (differential, V; the list below echoes them):
* 0.0001 -0.0001 0.0003 0.001 -0.001 0.003 0.01 -0.01 0.03 0.1 0.3 0.7 -0.7
Vdp vdh 0 PWL(0 5e-05
+ 85n 5e-05 86n -5e-05
+ 135n -5e-05 136n 0.00015
+ 185n 0.00015 186n 0.0005
+ 235n 0.0005 236n -0.0005
+ 285n -0.0005 286n 0.0015
+ 335n 0.0015 336n 0.005
+ 385n 0.005 386n -0.005
+ 435n -0.005 436n 0.015
+ 485n 0.015 486n 0.05
+ 535n 0.05 536n 0.15
+ 585n 0.15 586n 0.35
+ 635n 0.35 636n -0.35)
Binp vinp_s 0 V = {vcm} + v(vdh)
Binn vinn_s 0 V = {vcm} - v(vdh)
* top nodes float from 3 ns before each race until after the next input change; CLKC high
* (reset) 30 ns after each race start
Vsmp smp_c 0 PWL(0 {vdd}
+ 47n {vdd} 47.1n 0 87n 0 87.1n {vdd}
+ 97n {vdd} 97.1n 0 137n 0 137.1n {vdd}
+ 147n {vdd} 147.1n 0 187n 0 187.1n {vdd}
+ 197n {vdd} 197.1n 0 237n 0 237.1n {vdd}
+ 247n {vdd} 247.1n 0 287n 0 287.1n {vdd}
+ 297n {vdd} 297.1n 0 337n 0 337.1n {vdd}
+ 347n {vdd} 347.1n 0 387n 0 387.1n {vdd}
+ 397n {vdd} 397.1n 0 437n 0 437.1n {vdd}
+ 447n {vdd} 447.1n 0 487n 0 487.1n {vdd}
+ 497n {vdd} 497.1n 0 537n 0 537.1n {vdd}
+ 547n {vdd} 547.1n 0 587n 0 587.1n {vdd}
+ 597n {vdd} 597.1n 0 637n 0 637.1n {vdd}
+ 647n {vdd} 647.1n 0 687n 0 687.1n {vdd})
Vclk clk_s 0 PWL(0 {vdd}
+ 50n {vdd} 50.1n 0 80n 0 80.1n {vdd}
+ 100n {vdd} 100.1n 0 130n 0 130.1n {vdd}
+ 150n {vdd} 150.1n 0 180n 0 180.1n {vdd}
+ 200n {vdd} 200.1n 0 230n 0 230.1n {vdd}
+ 250n {vdd} 250.1n 0 280n 0 280.1n {vdd}
+ 300n {vdd} 300.1n 0 330n 0 330.1n {vdd}
+ 350n {vdd} 350.1n 0 380n 0 380.1n {vdd}
+ 400n {vdd} 400.1n 0 430n 0 430.1n {vdd}
+ 450n {vdd} 450.1n 0 480n 0 480.1n {vdd}
+ 500n {vdd} 500.1n 0 530n 0 530.1n {vdd}
+ 550n {vdd} 550.1n 0 580n 0 580.1n {vdd}
+ 600n {vdd} 600.1n 0 630n 0 630.1n {vdd}
+ 650n {vdd} 650.1n 0 680n 0 680.1n {vdd})
.include benches/cmp_io.inc
XDUT vdd 0 ibias clkc inp inn t3 t2 t1 t0 vbn dec valid comparator

.save v(half) v(clkc) v(valid) v(dec)
.control
set num_threads=1
tran 5p 700n 0 20p
let vh = v(half)[0]
let vin = vector(13)
let vin[0] = 0.0001
let vin[1] = -0.0001
let vin[2] = 0.0003
let vin[3] = 0.001
let vin[4] = -0.001
let vin[5] = 0.003
let vin[6] = 0.01
let vin[7] = -0.01
let vin[8] = 0.03
let vin[9] = 0.1
let vin[10] = 0.3
let vin[11] = 0.7
let vin[12] = -0.7
* each race: CLKC falling to VALID rising, and CLKC rising to VALID falling; a race that never
* ends leaves -1, which the model's bench refuses
let t_reset = 0
let k = 1
while k <= 13
  let tf = -1
  let tv = -1
  let tr = -1
  let tvf = -1
  meas tran tf when v(clkc)=$&vh fall=$&k
  meas tran tr when v(clkc)=$&vh rise=$&k
  meas tran tv when v(valid)=$&vh rise=1 from=$&tf to=$&tr
  meas tran tvf when v(valid)=$&vh fall=1 from=$&tr
  let t_ns = -1
  if tv > tf
    let t_ns = (tv - tf) * 1e9
  end
  if tvf - tr > t_reset
    let t_reset = tvf - tr
  end
  let vk = vin[k - 1]
  let s = tv + 0.5n
  let dk = -1
  meas tran dk find v(dec) at=$&s
  let dk = dk gt vh
  echo "race $&k vd_v $&vk t_ns $&t_ns dec $&dk"
  let k = k + 1
end
let t_reset_ns = t_reset * 1e9
echo "t_reset_ns = $&t_reset_ns"
.endc
.end
