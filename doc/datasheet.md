# partdsar datasheet

partdsar is a 10-bit, 1 MS/s asynchronous SAR ADC hard macro on SKY130 for the multiplexed
sensor channels of an industrial or automotive sensor interface. It works from a 1.71 to 1.89 V
supply between -40 and 125 C. The input is differential, 3 Vpp full scale around a 0.75 V
common mode, with VREF = 1.5 V, so 1 LSB is 2.93 mV. The comparator is a time-domain comparator:
two current-starved delay lines raced into a NAND SR latch, with a signed 4-bit offset trim. A
split-capacitor differential DAC samples on its bottom plates through bootstrapped switches, a
current-starved delay sets the DAC's settling time, and an asynchronous sequencer on
sky130_fd_sc_hd runs the ten decisions of each conversion.

All figures below are simulations: the whole ADC on transistors with the drawn comparator's
extracted netlist, the comparator alone extracted, the real-number model with its parameters
simulated at each corner, and the sequencer's RTL and routed netlist. Nothing here is measured
on silicon.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.71 to 1.89 V |
| VSS | ground | |
| VREF | input | DAC reference, 1.5 V; sets the full scale to 3 Vpp differential |
| IBIAS | input | bias current into the comparator's diode, sourced from VDD; every figure here was simulated with 0.3 uA in parallel with 10 MOhm from VDD, which puts 0.3 uA plus (VDD - V(IBIAS)) / 10 MOhm into the pin |
| CLK | input | sample clock, 1 MHz, 50 % duty; high is track |
| RSTN | input | active-low reset, asynchronous |
| VINP, VINN | input | analog inputs, 0.75 V common mode, -1.5 to +1.5 V differential |
| TRIM3 | input | trim sign: which delay line the pull-ups speed up |
| TRIM2..TRIM0 | input | trim magnitude, binary weighted 4:2:1 (0000 and 1000 are both no trim) |
| D9..D0 | output | code, offset binary (0 at -1.5 V, 1023 at +1.5 V), held until the next conversion ends |
| DONE | output | rises with the code; falls at the next conversion's first decision |
| OVR | output | high for the period after a clock period whose conversion did not finish |

The output code of a differential input Vd (VINP - VINN) is the integer nearest to
(Vd + 1.5 V) / LSB, so codes are centred on whole LSBs from -1.5 V and the first transition lies
half an LSB up.

## Operation

While CLK is high, the DAC's bottom plates track the inputs through the bootstrapped switches,
its top plates are held at VDD/2, and the comparator is in reset. The falling edge of CLK opens
the top-plate switches; this is the sampling instant. The input switches open after it, and the
DAC's drivers then take the first trial code.

The sequencer then runs ten decisions. Each race of the comparator starts when its clock CLKC
falls, and the first delay line to fire sets the decision DEC; VALID rises once the phase
detector's latch has resolved, so DEC is final before it. The rising edge of VALID stores DEC, sets the next trial bit and resets the comparator. The next race starts
after the settling delay, which counts from the later of VALID falling and the DAC's drivers
taking their code. Row conv_time in the table below gives the conversion time, counted from the
rising edge of CLK.

The tenth decision loads the output register with the code and raises DONE. D9..D0 hold that
code until the next conversion's tenth decision, so they can be read at any time in the
following period, on the rising edge of DONE or on the next rising edge of CLK. DONE falls at
the next conversion's first decision. If CLK rises before a conversion has finished, that
period loads no code, DONE does not rise, D9..D0 keep the previous code, and OVR is high from
that CLK edge until the next CLK edge that ends a finished conversion. A race that cannot
resolve therefore never hangs the macro: the next rising edge of CLK starts a new period.

RSTN low clears the code, DONE and OVR, and presets the sequencer, whatever CLK does. Hold RSTN
low at power-up while CLK runs; the first conversion after RSTN rises may run on an
unsettled bias and should be discarded.

### Offset trim

The comparator's trim adds one, two or four PMOS pull-up units to the node of the line that
TRIM3 selects. Rows trim_step, trim_monotonic and trim_cover in the table below give the step,
its monotonicity over the 16 codes and the range against the raw offset of each mismatch sample,
and cmp_offset the offset left after the search. The trim code is a static pin: search it at the
operating temperature. A code found at 27 C can drift by 2 to 3 mV at the temperature ends (an
estimate of the plan's review, not simulated here). No bench here simulates the trim bias
settling after a change of the trim code: change the code between conversions and discard the
next one.

## Electrical characteristics

Each row is one figure of the specification or of the design's own budgets, at the corners
that the row names (tt: 1.80 V, 27 C; ss_cold: ss, 1.71 V, -40 C, high R and C; ff_hot: ff,
1.89 V, 125 C, low R and C; VREF 1.5 V at every corner), with IBIAS fed from VDD by 0.3 uA in
parallel with 10 MOhm (benches/fixture.sp), more than 0.3 uA into the pin. With less current
into IBIAS, exactly 0.3 uA among them, the comparator decides and a conversion ends later than
the rows state. Worst is the worst value over those corners and, where the row has them, over
its fixed-seed mismatch samples (30 a corner for the comparator's trim, 24 at ss_cold for
boot_sw's turn-on). Simulated
says what each row's bench simulates. The status comes from the sign-off tool: it reads "on the
schematic" on every row because every bench holds at least one block simulated from its
SPICE netlist.

<!-- results: generated by tcl/results_table.tcl from CI 28b9b7a; do not edit by hand -->
| Row | Limit | Worst | Where | Status | Simulated | Run |
|---|---|---|---|---|---|---|
| Whole ADC, transistors, typical: worst of the 16 ramp codes against ideal | at most 1 LSB | 0.8993 LSB | tt | met on the schematic | transistors, comparator extracted | CI 28b9b7a |
| Whole ADC, transistors, every corner: worst of the 16 ramp codes against ideal | at most 2 LSB | 0.8993 LSB | tt | met on the schematic | transistors, comparator extracted | CI 28b9b7a |
| Whole ADC, transistors, every corner: longest time from the clock's rising edge to the end of its conversion | at most 1000 ns | 798.36 ns | ss_cold | met on the schematic | transistors, comparator extracted | CI 28b9b7a |
| Comparator offset after the trim search at that corner, every mismatch sample | at most 2 mV | 1.0788 mV | ss_cold sample 23 | met on the schematic | extracted comparator | CI 28b9b7a |
| Comparator offset before trim, every mismatch sample (printed) | no limit mV | 4.6406 mV | ff_hot sample 21 (greatest) | measured on the schematic (stretch) | extracted comparator | CI 28b9b7a |
| Comparator decision at 1.5 mV differential input: comparator start to valid rising | at most 20 ns | 7.352 ns | ss_cold | met on the schematic | extracted comparator | CI 28b9b7a |
| Comparator energy per decision | at most 500 fJ | 414.03 fJ | tt | met on the schematic | extracted comparator in the ADC's loop | CI 28b9b7a |
| Total supply power at 1 MS/s: analog transient plus logic power of the routed netlist | at most 80 uW | 48.545 uW | tt | met on the schematic | transistors and the routed logic | CI 28b9b7a |
| Total supply power at 1 MS/s (stretch) | at most 40 uW | 48.545 uW | tt | missed on the schematic (stretch) | transistors and the routed logic | CI 28b9b7a |
| SNDR, 101 kHz sine at -0.5 dBFS, model with a fixed-seed capacitor mismatch set, worst corner | at least 55 dB | 59.664 dB | ff_hot | met on the schematic | model, parameters simulated at the corner | CI 28b9b7a |
| Worst DNL, model (stretch) | at most 0.5 LSB | 0.4376 LSB | ff_hot | met on the schematic (stretch) | model, parameters simulated at the corner | CI 28b9b7a |
| Missing codes, model (stretch) | at most 0  | 0  | tt | met on the schematic (stretch) | model, parameters simulated at the corner | CI 28b9b7a |
| Model against transistors: worst difference of the 16 ramp codes at the corner | at most 1 LSB | 1 LSB | tt | met on the schematic | model, parameters simulated at the corner | CI 28b9b7a |
| Sequencer bench: failed checks | at most 0  | 0  | tt | met | RTL in Icarus | CI 28b9b7a |
| Routed sequencer, valid as a 50 MHz clock: worst setup slack over the slow and fast corners | at least 0 ns | 0.0399 ns | tt | met | routed netlist | CI 28b9b7a |
| Routed sequencer, valid as a 50 MHz clock: worst hold slack over the slow and fast corners | at least 0 ns | 0.2505 ns | tt | met | routed netlist | CI 28b9b7a |
| Sequencer reset test in Icarus: output bits unknown (x or z) after reset | at most 0  | 0  | tt | met | RTL in Icarus | CI 28b9b7a |
| Routed sequencer: violations left by the stock flow's routing | at most 0  | 0  | tt | met | routed netlist | CI 28b9b7a |
| VCM loop: phase margin at its conducting point, loop broken at a high-impedance node, top plates and switches as load | at least 45 deg | 88.564 deg | ff_hot | met on the schematic | schematic | CI 28b9b7a |
| VCM start-up: every node at 0 V, VDD ramped from 0 in 1 us; time from VDD final to VCM within 5 mV of its final value | at most 2 us | 1.7993 us | ss_cold | met on the schematic | schematic | CI 28b9b7a |
| DR6: worst of the 16 ramp codes at the specification's slope and at twice it, against ideal | at most 2 LSB | 0.6697 LSB | ss_cold | met on the schematic | transistors, comparator extracted | CI 28b9b7a |
| DR7: worst of the 16 held-input codes against ideal at tt (static errors only) | at most 1 LSB | 1.2231 LSB | tt | missed on the schematic | transistors, comparator extracted | CI 28b9b7a |
| DR1: worst decision level of D = 1, 512, 1023 against D - 0.5 (DAC-only deck) | at most 0.25 LSB | 0.016704 LSB | ff_hot | met on the schematic | schematic | CI 28b9b7a |
| DR4: worst 31-to-32 and 511-to-512 step against 1 LSB, LSB-node parasitic 0, 0.5, 1 Cu | at most 0.05 LSB | 0.19793 LSB | ff_hot | missed on the schematic | schematic | CI 28b9b7a |
| DR6: differential tracking time constant (1 kOhm, boot_sw, plate switch, top short) | at most 2.5 ns | 1.7883 ns | ss_cold | met on the schematic | schematic | CI 28b9b7a |
| DR6: input-dependent part of the sampling path's resistance over 0 .. 1.5 V | at most 300 Ohm | 437.26 Ohm | ss_cold | missed on the schematic | schematic | CI 28b9b7a |
| DR9: worst \|Vgs\| of boot_sw and the plate input switches | at most 1.98 V | 1.9723 V | ff_hot | met on the schematic | schematic | CI 28b9b7a |
| DR9: worst \|Vgd\| of boot_sw and the plate input switches | at most 1.98 V | 1.9774 V | ff_hot | met on the schematic | schematic | CI 28b9b7a |
| DR9: worst \|Vds\| of boot_sw and the plate input switches | at most 1.98 V | 1.9723 V | ff_hot | met on the schematic | schematic | CI 28b9b7a |
| boot_sw on in every track phase, both sides: least BG - IN from 20 ns after SMPD rises to its fall (mid-scale, each side near the top), 24 mismatch samples | at least 0.9 V | 1.0558 V | ss_cold sample 1 | met on the schematic | schematic, 24 mismatch samples | CI 28b9b7a |
| DR10: top-plate switches open before boot_sw and the plate input switches, least margin | at least 0.3 ns | 1.76 ns | ff_hot | met on the schematic | schematic | CI 28b9b7a |
| DR10: plate drivers start after boot_sw and the plate input switches open, least margin | at least 0.3 ns | 3.66 ns | ff_hot | met on the schematic | schematic | CI 28b9b7a |
| DR2: both LSB nodes within 0.1 V .. VDD - 0.1 V over the ramp (least headroom) | at least 0.1 V | 0.13159 V | ss_cold | met on the schematic | transistors, comparator extracted | CI 28b9b7a |
| DR3: VBN at settle_dly, averaged over the ramp (a gate-only node would sit near 0) | at least 0.3 V | 0.57212 V | ff_hot | met on the schematic | transistors, comparator extracted | CI 28b9b7a |
| DR3: VBN at settle_dly against the IBIAS diode's voltage, averaged over the ramp | at most 20 mV | 0.003 mV | ss_cold | met on the schematic | transistors, comparator extracted | CI 28b9b7a |
| DR11: VALID from the first line at +/-0.7 V differential (the losing line may never fire) | at most 20 ns | 5.2677 ns | ss_cold | met on the schematic | extracted comparator | CI 28b9b7a |
| DEC right at +1.5 mV and -1.5 mV (1 = right at both) | at least 1  | 1  | tt | met on the schematic | extracted comparator | CI 28b9b7a |
| DEC final before VALID crosses VDD/2 (architecture: >= 0.3 ns at every corner) | at least 0.3 ns | 0.8027 ns | ff_hot | met on the schematic | extracted comparator | CI 28b9b7a |
| DEC final before VALID crosses VDD/2 in races 1 uV, 10 nV and the simulator's least step from the comparator's threshold (>= 0.3 ns at every corner) | at least 0.3 ns | 0.47181 ns | ff_hot | met on the schematic | extracted comparator | CI 28b9b7a |
| Greatest voltage on the line nodes AP and AN over the decide bench's races and resets (each on an nfet's gate; device limit 1.98 V) | at most 1.98 V | 1.9566 V | ff_hot | met on the schematic | extracted comparator | CI 28b9b7a |
| Greatest voltage on pd_latch's nodes that drive gates (Q, QB, DEC, DECB, READY, HOLD, VALID) over the decide bench's races and resets (device limit 1.98 V) | at most 1.98 V | 1.9652 V | ff_hot | met on the schematic | extracted comparator | CI 28b9b7a |
| Decision at 1.5 mV within the architecture's 12 ns budget (row 4's limit is 20 ns) | at most 12 ns | 7.352 ns | ss_cold | met on the schematic | extracted comparator | CI 28b9b7a |
| Comparator reset: CLKC rising to VALID falling (budget 3 ns) | at most 3 ns | 1.0791 ns | ss_cold | met on the schematic | extracted comparator | CI 28b9b7a |
| t_settle of settle_dly (budget <= 15 ns) | at most 15 ns | 14.722 ns | ss_cold | met on the schematic | schematic | CI 28b9b7a |
| settle_dly's OUT rises within 1 ns of IN | at most 1 ns | 0.3907 ns | ss_cold | met on the schematic | schematic | CI 28b9b7a |
| DR12: offset of the nominal extracted comparator at trim 0000 (architecture budget 0.6 mV) | at most 0.6 mV | 0.54688 mV | ff_hot | met on the schematic | extracted comparator | CI 28b9b7a |
| DR8: greatest trim step | at most 3 mV | 2.3338 mV | ff_hot sample 20 | met on the schematic | extracted comparator | CI 28b9b7a |
| DR8: trim monotonic over the 16 codes (1 = monotonic) | at least 1  | 1  | tt sample 1 | met on the schematic | extracted comparator | CI 28b9b7a |
| DR8: trim range (7 steps) less the sample's raw offset | at least 0 mV | 4.0065 mV | ss_cold sample 16 | met on the schematic | extracted comparator | CI 28b9b7a |
| Energy per decision within the architecture's 270 fJ budget (row 5's limit is 500 fJ) | at most 270 fJ | 414.03 fJ | tt | missed on the schematic | extracted comparator in the ADC's loop | CI 28b9b7a |
| Analog power into VDD (less the pins' kit cells, which logic power counts), VREF and IBIAS at 1 MS/s (architecture target <= 20 uW of 80) | at most 20 uW | 15.174 uW | tt | met on the schematic | transistors and the routed logic | CI 28b9b7a |
| L3: comparator input capacitance, worst input and phase (<= 10 % of the 0.66 pF top node) | at most 66 fF | 34.839 fF | ss_cold | met on the schematic | extracted comparator | CI 28b9b7a |
| Input-referred noise, an estimate from .noise at the race's bias (architecture budget 0.5 mV rms) | at most 500 uV | 484.76 uV | ff_hot | met on the schematic | extracted comparator | CI 28b9b7a |
| Phase margin of the VCM loop in conversion (top plates off vcm, the loop's fastest case) | at least 45 deg | 70.825 deg | ff_hot | met on the schematic | schematic | CI 28b9b7a |
| L2: t_settle + t_reset - t_valid-to-b (the routed sequencer's, 4.021 ns) - 10 x the DAC's worst effective time constant (first trials at -1.46, 0, +1.46 V and the bit-9 carry, VREF behind 10 Ohm and 2 nH) | at least 0 ns | 1.1226 ns | ss_cold | met on the schematic | schematic | CI 28b9b7a |
| DR17: least time from a plate driver switching to the next race start, over every bit of the 16 ramp conversions, in the DAC's time constants (first trial at full scale, measured in the same deck) | at least 10  | 23.353  | ss_cold | met on the schematic | transistors, comparator extracted | CI 28b9b7a |
| DR17: SMPD falls before cdac's EN rises (the drivers take the first trial code after the input switches open), least margin | at least 0 ns | 4.1881 ns | ff_hot | met on the schematic | schematic | CI 28b9b7a |
| DR17: the first trial code is stable before EN rises, least margin over the 16 ramp conversions | at least 0 ns | 502.25 ns | ff_hot | met on the schematic | transistors, comparator extracted | CI 28b9b7a |
| settle_dly's OUT falls t_settle after EN rises (IN already low) | at most 15 ns | 14.597 ns | ss_cold | met on the schematic | schematic | CI 28b9b7a |
<!-- end of results -->

## Curves

Each plot is drawn by tcl/datasheet_plots.tcl (`make datasheet`) from the run named in its
title.

![The 16 ramp codes against ideal](ds-ramp.png)

![DNL and INL of the model](ds-linearity.png)

![Output spectrum of the model](ds-spectrum.png)

![Comparator offset before and after trim](ds-offset.png)

![Decision time against input](ds-decision.png)

## Layout

The comparator (vcdl and pd_latch) is drawn in Magic from the kit's device generators
(layout/), passes DRC and LVS, and is simulated from its extracted netlist in every bench that
uses it. The DAC, the sampling switches, settle_dly and the sequencer are not drawn yet. The
sequencer is placed and routed by the kit's OpenROAD flow (flow/), which sets its delays in
the transistor simulations.

![vcdl](layout-vcdl.png)

![pd_latch](layout-pd_latch.png)
