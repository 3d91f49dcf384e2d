* the comparator's surroundings in the ADC: top nodes, CLKC driver, logic loads
* Driver and loads sit on vdd, outside the energy bench's supply meter.

* top nodes: each a floating 33 Cu MIM, as the DAC's
XCTP inp 0 sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ 2 fF/um2 x 18.15^2 = 0.66 pF, 33 Cu
XCTN inn 0 sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ 2 fF/um2 x 18.15^2 = 0.66 pF, 33 Cu
* An ideal switch charges them (100 Ohm on, 1 TOhm off, turning on above VDD/2): a transistor
* switch would add its own mismatch and injection to the comparator's offset, which the trim
* bench must read alone. A behavioural conductance, because ngspice's sw element stays off in
* .op and .ac.
Btop vinp_s inp I = v(vinp_s, inp) * (1e-12 + 0.01 / (1 + exp(-50 * (v(smp_c) - {vdd/2}))))
Btn vinn_s inn I = v(vinn_s, inn) * (1e-12 + 0.01 / (1 + exp(-50 * (v(smp_c) - {vdd/2}))))

* CLKC through the kit's hd buffer, the sequencer's output stage
XCKD clk_s 0 0 vdd vdd clkc sky130_fd_sc_hd__buf_2

* the sequencer's input pins: VALID into a clock buffer and a flop's clock, DEC into an input
* buffer and a flop's data
XLV1 valid 0 0 vdd vdd lv1 sky130_fd_sc_hd__clkbuf_1
XLV2 valid dec 0 0 vdd vdd lq1 sky130_fd_sc_hd__dfxtp_1
XLD1 dec 0 0 vdd vdd ld1 sky130_fd_sc_hd__buf_1
* wires to the sequencer, as estimated at the top level (spice/partdsar.spice)
CWDC dec 0 18f $ 120 um met2, 0.15 fF/um
CWVA valid 0 18f $ 120 um met2, 0.15 fF/um
CWCK clkc 0 18f $ 120 um met2, 0.15 fF/um
