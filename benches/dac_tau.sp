partdsar dac_tau: the DAC's own time constant for bench ramp, a DAC-only cdac at the first trial
* The first trial at Vd = -1.46 V, sampled at 1.2 us from ideal buses, VREF behind its own 10 Ohm
* and 2 nH. The ADC's own DAC cannot stand in: with the comparator in reset on the top nodes a
* full-scale step leaves a ~1 mV tail that decays over tens of ns. Run beside benches/ramp_adc.sp
* by tcl/ramp_bench.tcl, which divides the ADC's least plate-to-race time by tau_ns.
.include spice/cdac.spice

Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vhalf half 0 {vdd/2}
Vtref tref_src 0 {vref}
Rtref tref_src tref_r 10
Ltref tref_r tref 2n
Vtsmp tsmp 0 pwl(0 {vdd} 1.2u {vdd} 1.2004u 0)
Btsbp tsbp 0 V = 0.75 - 0.73
Btsbn tsbn 0 V = 0.75 + 0.73
Btbgp tbgp 0 V = (v(tsbp) + {vdd}) * v(tsmpd) / {vdd}
Btbgn tbgn 0 V = (v(tsbn) + {vdd}) * v(tsmpd) / {vdd}
Xtau VDD VSS tref tsmp VDD VSS VSS VSS VSS VSS VSS VSS VSS VSS tsbp tsbn tbgp tbgn tsmpd ttopp ttopn ten cdac
.save v(ttopp) v(ttopn) v(ten) v(half)
* 20 ps steps at most: the 0.25 LSB crossing is read from a tail of about 1 ns time constant;
* the run ends past 1.3 us, where the final value is read
.tran 0.5n 1.31u 0 20p

.control
run
* settling time to 0.25 LSB over ln(start error / 0.25 LSB), the start error being the largest
* distance from the final value after EN rises
let vh = v(half)[0]
let band = 0.25 * 3 / 1024
let tdiff = v(ttopp) - v(ttopn)
meas tran t_ten when v(ten)=$&vh rise=1 from=1.2u to=1.3u
meas tran v_fin find tdiff at=1.3u
let terr = abs(tdiff - v_fin)
meas tran terr_pk max terr from=$&t_ten to=1.3u
meas tran t_in when terr=$&band cross=last from=$&t_ten to=1.3u
let dac_settle_ns = (t_in - t_ten) * 1e9
let tau_ns = dac_settle_ns / log(terr_pk / band)
echo "dac_settle_ns = $&dac_settle_ns"
echo "tau_ns = $&tau_ns"
.endc
.end
