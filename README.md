# partdsar

partdsar is a 10-bit, 1 MS/s asynchronous SAR ADC hard macro at transistor level on SKY130
(VDD 1.71-1.89 V, -40 to 125 C, under 80 uW) for the multiplexed sensor channels of an
industrial or automotive sensor interface. In place of a voltage-mode latch it decides with a
time-domain comparator: two current-starved voltage-controlled delay lines with a signed PMOS
trim, raced into a NAND SR-latch phase detector. Around it: a split-capacitor differential DAC
(5-bit MSB and LSB arrays and a bridge, sampled on the bottom plates), bootstrapped sampling
switches, a current-starved settling delay, and an asynchronous sequencer in SystemVerilog,
co-simulated in ngspice through d_cosim (Verilator). Full scale is 3 Vpp differential
(VREF = 1.5 V), 1 LSB = 2.93 mV.

```
 VINP -[1k]- boot_sw -SBP,BGP-+               +-TOPP-+ INP            +------------+
                              |    cdac       |      |  comparator    |            |
 VINN -[1k]- boot_sw -SBN,BGN-+ (split cap,   +-TOPN-+ INN  vcdl->pd  |--DEC,VALID-+
              ^ SMPD          |  VCM inside)     ^ CLKC     ^ TRIM[3:0]| sar_ctrl  |
              +---- SMPD -----+ <- SMP, B[9:0]   |  VBN --> settle_dly | (d_cosim, |--D[9:0], DONE
 CLK ------------------------------------------------------------------| Verilator)|
 IBIAS -> comparator (diode) ; VREF -> cdac          BUSY -> settle_dly -> SETTLED -+
```

## Results

<!-- results: generated -->
<!-- end of results -->

## Commands

    make typ     # the whole ADC on transistors at tt: the 16 ramp codes against their ideal values, then code_err_lsb
    make test    # the tcltests, then `signoff run signoff/partdsar.toml`

Also: `make corners` (the ramp at every corner), `make ramp CORNER=ss_cold` (one corner; an
unknown name is an error), `make mc` (the trim bench, 30 fixed-seed mismatch samples at each
corner, offsets before and after the trim search). `make core`, `make model`, `make logic` and
`make linearity` are not built yet and say so; signoff/pending lists them.

## What it needs

- **signoff** (/opt/signoff on this machine): the project's sign-off. It supplies the kit's
  models, the corners, the mismatch seeds and the cells to every bench, and judges each row of
  the specification. Its last line is the verdict, and only **SIGNOFF PASS** is signed off;
  SIGNOFF OPEN means that everything that failed is listed in signoff/pending.
- ngspice 45 with XSPICE d_cosim and its vlnggen script, Verilator 5 and a C++ compiler, the
  SKY130 kit under `$PDK_ROOT` (sky130A), Tcl 8.6 with tcltest, and make. `.ci/run` installs the
  Debian packages among these where they are missing.

## The design

- Blocks, one subcircuit a file in spice/: boot_sw, cdac, vcdl, pd_latch, settle_dly (the leaves,
  listed in signoff), comparator and partdsar (wiring only). nfet_01v8, pfet_01v8 and
  cap_mim_m3_1 only; the reason for each size stands beside the device.
- The nominal bias current into IBIAS is **0.3 uA** (benches/fixture.sp; chosen in
  spice/vcdl.spice for the comparator's energy).
- The sequencer, rtl/sar_ctrl.sv, runs in ngspice through d_cosim behind bridges whose
  valid-to-b delay is 1.5 ns until the routed netlist gives its own (flow/README.md).
- Benches are plain ngspice decks in benches/ (benches/fixture.sp holds the bench supplies of
  specification.md); the measurement code is Tcl in tcl/, tested with tcltest in tests/.
- docs/review.md is the review table (DR1-DR11, L1-L7 and the second review's cases) with the
  bench or test that covers each; docs/design-notes.md keeps each design failure met on the way.
- Trim: whole-ADC benches run at trim 0000. A trim code found at 27 C drifts by 2-3 mV at the
  temperature ends (L6); the on-chip start-up search of the 12-bit version answers it.
