* fixture.sp: the bench supplies of every whole-ADC deck, as specification.md gives them.
* Included after the deck's own .param lines; the deck supplies the ideal input sources
* vinp_src and vinn_src. vdd and vref are set by signoff for the corner.
*
* Nominal bias current into the IBIAS pin (the comparator's diode): chosen in the comparator's
* design (spice/vcdl.spice) and stated in README.md.
.param ibias_nom = 300n

* Supply and ground of the macro.
Vvdd VDD 0 {vdd}
Vvss VSS 0 0

* CLK: 1 MHz, 50 % duty, 1 ns 10-90 % edges (1.25 ns 0-100 %), through 100 Ohm, starting low.
* The first rising edge is at 0.5 us; that first period (0.5 to 1.5 us) is discarded, since
* the boost capacitors charge in the low half before it.
Vclk clk_src 0 PULSE(0 {vdd} 0.5u 1.25n 1.25n 498.75n 1u)
Rclk clk_src CLK 100

* RSTN: the same source and edges, low for the first 0.2 us (CLK low), then high.
Vrstn rstn_src 0 PWL(0 0 0.2u 0 {0.2u + 1.25n} {vdd})
Rrstn rstn_src RSTN 100

* VREF: ideal 1.5 V behind 10 Ohm and 2 nH; Vrefm measures the current at the pin.
Vref_src vref_src 0 {vref}
Rref vref_src vref_r 10
Lref vref_r vref_l 2n
Vrefm vref_l VREF 0

* IBIAS: Norton source from VDD: the nominal current in parallel with 10 MOhm, 2 pF from
* the pin to ground; Vibm measures the current into the pin.
Iib VDD ib_n {ibias_nom}
Rib VDD ib_n 10Meg
Cib ib_n 0 2p
Vibm ib_n IBIAS 0

* Inputs: ideal sources (the deck's vinp_src, vinn_src), each through 1 kOhm.
Rinp vinp_src VINP 1k
Rinn vinn_src VINN 1k

* Trim pins: whole-ADC benches run at trim 0000.
Vtrim3 TRIM3 0 0
Vtrim2 TRIM2 0 0
Vtrim1 TRIM1 0 0
Vtrim0 TRIM0 0 0

* Half the supply, as a node for measurement thresholds in .control.
Vhalf half 0 {vdd/2}
