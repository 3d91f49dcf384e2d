partdsar power: the transistor ADC at 1 MS/s, average power into VDD (its pins' kit cells apart), VREF and IBIAS
* The bench power (tcl/power.tcl) runs this deck and adds the routed sequencer's OpenSTA power.
Vinp vinp_src 0 PWL(0 0.6 2.2u 0.6 2.201u 0.975)
Vinn vinn_src 0 PWL(0 0.9 2.2u 0.9 2.201u 0.525)

.include benches/fixture.sp
.include spice/boot_sw.spice
.include spice/cdac.spice
.include spice/vcdl.spice
.include spice/pd_latch.spice
.include spice/settle_dly.spice
.include spice/comparator.spice
.include spice/partdsar.spice
.include spice/sar_seq.spice

xadc VDD VSS VREF IBIAS CLK RSTN VINP VINN TRIM3 TRIM2 TRIM1 TRIM0
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE OVR partdsar

.save v(VDD) v(VREF) v(IBIAS) i(Vvdd) i(Vrefm) i(Vibm) i(v.xadc.vlogic) v(DONE) v(half)
.tran 0.5n 3.5u

.control
run
let vh = v(half)[0]
* VDD's power less that of the pins' kit cells (partdsar's VLOGIC): the analog blocks' alone
let p_cells = v(VDD) * i(v.xadc.vlogic)
let p_vdd = -v(VDD) * i(Vvdd) - p_cells
let p_vref = v(VREF) * i(Vrefm)
let p_ib = v(IBIAS) * i(Vibm)
meas tran e_vdd integ p_vdd from=1.5u to=3.5u
meas tran e_cells integ p_cells from=1.5u to=3.5u
meas tran e_vref integ p_vref from=1.5u to=3.5u
meas tran e_ib integ p_ib from=1.5u to=3.5u
* Both measured periods must have converted: DONE rises once in each.
let t_d1 = -1
let t_d2 = -1
meas tran t_d1 when v(DONE)=$&vh rise=1 from=1.5u to=2.5u
meas tran t_d2 when v(DONE)=$&vh rise=1 from=2.5u to=3.5u
let pvdd = e_vdd / 2u * 1e6
let pvref = e_vref / 2u * 1e6
let pib = e_ib / 2u * 1e6
let pcells = e_cells / 2u * 1e6
let analog = pvdd + pvref + pib
* all that enters the macro's pins, the cells included (the specification's power)
let pins = analog + pcells
echo "vdd_uw = $&pvdd"
echo "vref_uw = $&pvref"
echo "ibias_uw = $&pib"
echo "pin_cells_uw = $&pcells"
echo "analog_uw = $&analog"
echo "pins_uw = $&pins"
.endc
.end
