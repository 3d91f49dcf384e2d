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
| IBIAS | input | bias current into the comparator's diode, 0.3 uA nominal, sourced from VDD |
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
falls, and the first delay line to fire sets the decision DEC and raises VALID. The rising edge
of VALID stores DEC, sets the next trial bit and resets the comparator. The next race starts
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
estimate of the plan's review, not simulated here). After a change of the trim code the trim
bias settles within about 1 us.

## Electrical characteristics

Each row is one figure of the specification or of the design's own budgets, at the corners
that the row names (tt: 1.80 V, 27 C; ss_cold: ss, 1.71 V, -40 C, high R and C; ff_hot: ff,
1.89 V, 125 C, low R and C; VREF 1.5 V at every corner). Worst is the worst value over those
corners and, where the row has them, over 30 fixed-seed mismatch samples a corner. Simulated
says what each row's bench simulates. The status comes from the sign-off tool: it reads "on the
schematic" on every row because every bench holds at least one block simulated from its
SPICE netlist.

<!-- results: generated by tcl/results_table.tcl from no run yet; do not edit by hand -->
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
