# Design notes

Every design failure met on the way, a few lines each: what failed, its cause, the fix.
Figures here come from the design runs of the time (`signoff sim` on working configurations
that were not kept); the design's current figures are those of the run named in README.md.

## Sequencer and co-simulation

- **Differential measure in the ramp read-out.** `meas tran vd find v(vinp_src,vinn_src)` failed
  with "no such vector": ngspice's `meas` takes no two-node form. Fix: two `find`s on the single
  nodes and a subtraction (benches/adc.inc).
- **A missing DONE read as a perfect run.** The first ideal-analog deck printed
  `seq_err_codes = 0` and `seq_conv_ns = 0` when DONE never came. Cause: measured values were
  not preset, and a failed measure left nothing to count. Fix: every measured value is preset,
  a missing DONE counts as a wrong code, and conversion time is printed only when every
  conversion finished (tests/cases/seq_ideal.sp). The whole-ADC decks let the failed measure
  void the run instead, so the rows have no value.
- **vlnggen's library name.** vlnggen names the library after the first `.v` file and falls
  back to `verilated.so` for a `.sv`: the d_cosim wrapper is `rtl/sar_ctrl_cosim.v`, listed
  first. vlnggen exits 0 when Verilator fails, so the Makefile checks that the `.so` exists.
- **`>` in `.control`.** `let code = 512*(b9 > vh)` is read as output redirection. Fix: `gt`.

- **Whole-ADC runs that depended on where their files lay.** A signoff sim run of bench ramp at
  ss_cold (build/ramp2-ss) read codes up to 800 LSB low, and row ramp_corners failed the same way
  at ss_cold (800.45 LSB) in the CI run of commit 3c16ca9, while clean clones of the same sources
  in other folders converted correctly; identical decks in different folders also differed
  slightly (conv_time 806.51 against 806.20 ns at tt, CI 2278bd4 and build/ramp4-tt). Cause:
  ngspice's d_cosim compares each output with its event state memory before it has ever written
  it, and cm_event_alloc grows that memory with realloc and leaves the new part unset (valgrind on
  tests/cases/seq_ideal.sp: a conditional jump in d_cosim's output routine on a value that
  realloc created). Where the heap happened to hold {ONE, STRONG}, the first rise of that output
  never reached the circuit: B9 stayed low while the sequencer held it high, so the MSB plate sat
  on the wrong reference through the ramp's negative half, and D9, D8, D5 and D2 lost their first
  rises. The heap's content follows the deck's text, so a path or a comment changed the result:
  four copies of the failing deck failed alike (nconv 1, /tmp/det), the same deck with the
  passing run's cells file, whose only difference is a comment line, converted correctly, and so
  did the failing deck under MALLOC_PERTURB_=255. Fix: the d_cosim wrapper (rtl/sar_ctrl_cosim.v)
  drives every output high and then low from two priming inputs in the first 3 ns, which writes
  that memory, and each path from the model to the blocks is an AND with PRIMED, which opens at
  4 ns, so the priming never reaches the circuit and the run no longer depends on the heap.
  tests/seq.test runs the sequencer deck on a heap that leaves {ONE, STRONG} wherever realloc
  leaves memory unset (tests/cases/realloc_fill.c, preloaded): every code exact with the
  priming, six codes wrong with the deliberate test bug tests/cases/unprimed.patch (make tcltest,
  build/tests/seq_heap_unprimed). The failing deck with the fixed partdsar.spice (nconv 1,
  ss_cold) printed the same log line for line in its own folder, in a folder with a longer path
  and on that heap, and converted correctly.
- **A second copy of the sequencer in the energy bench.** benches/energy.sp carried its own
  d_cosim instance, bridges, priming and the busy and clkc delays, copied from partdsar.spice, so
  a new flow run or a change to the priming would have left the comparator's energy measured
  with a stale sequencer. Fix: the sequencer's netlist is one subcircuit, spice/sar_seq.spice,
  that partdsar and the energy bench both instantiate, and the model bench and tests/seq.test
  read its delays there. The ramp codes, conversion time and SNDR of bench model and the power
  figures at tt are unchanged (signoff sim runs build/rv-model and build/rv-power against CI
  4071cd6); the energy bench, now with every sequencer output bridged and DONE at its routed
  delay, read 693.06 fJ at tt against 692.24 (build/rv-energy), its races 30.09 ns a bit
  against 30.11.
- **An ideal source on the analog blocks' control lines.** The d_cosim bridges drove cdac,
  settle_dly and the comparator straight, with a flat 1.5 ns for every path. Fix: the routed
  netlist's slow-corner delays per path up to each output's driving cell (flow/sta.tcl,
  seq_timing.txt) in one delay element a path (spice/sar_seq.spice), and the driving cells
  themselves (buf_2 on b[9:0], BUSY, CLKC, SMP) and the input pins' cells (clkbuf_4 on VALID,
  buf_2 on DEC, SETTLED, RSTN) from the kit's transistor netlists in spice/partdsar.spice. VALID to B is then 3.31 ns at the slow corner
  (flow run build/flow/sim-flow), which benches/dac_settle.sp takes for the L2 margin.
- **Logic power five times its budget.** The routed sequencer takes 29.41 uW at tt (bench power,
  build/pw) against architecture.md's 6 uW: the flops 14.5 uW, nearly all in the 32 that VALID
  clocks at each of the ten decisions a period (about 45 fJ each a decision), and VALID's clock
  tree 11.0 uW. Row power (80 uW) is met at 51.86 uW; the stretch row power_stretch (40 uW,
  which gates nothing) is missed. Next: clock gating (dlclkp) so that each decision clocks only
  the pointer, one bit of R and, at the last decision, the output register.
- **Analog power over its 20 uW once the pins' cells were simulated.** With the sequencer's
  output and input cells on VDD, analog_uw read 22.44 uW at tt: 4.49 uW of it is those cells,
  which logic_uw counts again with their loads. Fix: the cells take VDDL, joined to VDD in
  spice/partdsar.spice by a 0 V source (VLOGIC) that the bench power reads apart; analog_uw, the
  analog blocks alone, is then 17.96 uW (build/pw). The total keeps the specification's
  definition (all that enters the pins plus OpenSTA's power), so it still counts those cells
  twice and is high by 4.49 uW.
- **CI over its 45 minutes.** The bench trim stepped its transients at 25 ps; the ramp deck
  carried a second, DAC-only cdac for the DAC's time constant, which more than doubles a whole-ADC
  run (296 s against 128 s for three conversions at tt), and under CI's load it ran past
  signoff's 30-minute limit (the CI run of commit e33dcee); the model bench ran the same ramp
  again; the two-slope deck ran its 32 conversions in one process; and signoff starts benches in
  the order of the rows, so the two longest project benches started last. Fixes: trim at 100 ps
  steps at most (the search's result moved by one of its 31 uV steps, tt nominal); bench ramp is
  a command (tcl/ramp_bench.tcl) that runs the ADC's ramp (benches/ramp_adc.sp) and the DAC-only
  deck (benches/dac_tau.sp: 5.038 ns to 0.25 LSB at ss_cold against 5.014 ns inside the ramp's
  run, signoff sim runs build/ramp2-ss and build/ramp-ss) side by side; bench ramp_slopes runs its
  two ramps side by side (tcl/slopes_bench.tcl, benches/ramp_fast.sp, whose first line starts
  from a full-scale code as after the slow ramp; build/rs2-ss: 0.562 LSB at ss_cold, the slow
  ramp's codes equal to the model bench's ramp in that CI run); rows ramp_two_slopes and held_typ
  come first among the project's rows; the model bench runs its ramp as four runs of 4
  conversions side by side, so that the planted fault bridge_short, which signoff runs on a clean
  and a patched copy after every row, takes minutes. A first try ran that fault's model bench
  without its ramp; the clean copy then printed no agreement, so the command failed without the
  fault (the same CI run). Still at the limit (open): CI 2278bd4 took 38 min 4 s, CI 9cd3b50 with
  the same benches 45 min 6 s (rows 2206 s against 1907 s, faults 429 s against 306 s). The tail
  is ramp_slopes and held, which start after the locked rows' benches and ran 1402 s and 1347 s
  under the model benches' load in CI 9cd3b50; next: each in more parts side by side. CI 00711b3
  took 50 min 50 s (rows 2436 s, faults 534 s) with its whole-ADC decks about twice as slow as
  in those runs (bench ramp 1312-1482 s against 633-662 s) while the trim samples took their
  usual 35-50 s each. The tt ramp deck of that run, alone on the machine afterwards, took
  1006 s, and the same deck with the netlist and wrapper from before the priming fix 1059 s beside
  it, against 517 s for the same deck in build/ramp4-tt earlier that day: the machine ran the
  large decks slower, and the fix costs no time. CI 4071cd6, the same circuits with every figure
  equal, took 43 min 24 s (rows 2102 s, faults 401 s) on the machine just started. Not mended:
  the CI time depends on the machine's speed for the whole-ADC decks, about 220 us of simulated
  time in all, and is within the 45 minutes by 1 min 36 s only.

## Comparator (vcdl, pd_latch, settle_dly)

- **Trim capacitance on the selected line.** Steering one current source between the lines put
  its node's capacitance on the selected line: code 1 gave +6.7 mV and the codes did not add
  up. Fix: each line has its own 1 + 2 + 4 units with their drains always on the line node, and
  a bit switches the units' gates.
- **Line node lifted above VDD at the race start.** The tail node S falls at the start of a race
  and the input devices' channel charge (the kit's 40/60 split) lifts the line node to 1.9-2.1 V;
  the trim pull-ups then conduct backwards (code 1 gave -2.3 mV, not monotonic) and an inverter
  sees 2.1 V. Fix: the tail turns on first and the precharge releases about 2 ns later, with
  dummies cancelling the release's injection; the node now peaks at 1.85 V for a moment.
- **A drain-side line switch with the tail always on** let the formed channel soak up the line's
  charge at the race start: the race was over in 0.3 ns. Dropped.
- **VBN kicked by the race.** A 12/2 tail kicked VBN up 37 mV a race and doubled the tail
  current. Fix: a 6/1 (then 10/1) tail and a 0.46 pF MIM on VBN.
- **Energy over the 270 fJ budget.** Four recorded attempts (cmp2): 403 fJ (first cut), 328
  (no precharge hold; lines lifted to 1.89 V), 306 (IBIAS 0.5 to 0.3 uA, the tail stopped once
  both lines fired), 290 / 278 (a one-unit trim bias, fewer dummies; lines at 2.03 V, over the
  1.98 V rule), 327 (the hold restored: the tree as left). Cause: without the ~2 ns precharge
  hold the input pair's channel charge lifts the line nodes past 1.98 V; the hold's crowbar
  costs about 50 fJ. Open: row cmp_energy_budget in signoff/pending.
- **t_settle fell from 8.3 to 6.1 ns at 0.3 uA** with a 5/3 mirror: the mirror does not scale
  with W/L at that bias. Fix: sized by simulation (1.22/2).
- **Trim not monotonic over mismatch at ff_hot (12 of 30 samples), steps to 3.75 mV at tt.**
  Cause: each bit's gate selector (a minimum pass pfet and pull-up) leaked about 5 nA at ff_hot
  into VBP, about 30 of the 37 nA bias, and which device leaked changed with the code; VBP had no
  capacitor, so a race kicked it through the on units. Fix: transmission-gate selectors at
  l = 1 / 0.5 (leakage about 0.1 pA), a 0.23 pF MIM on VBP, a two-unit bias diode. A second
  finding on the way: an on unit slows its line about 4x more through its channel charge than
  through its current, so a larger unit (for matching) gives a larger step.
- **A pfet-only trim selector left the unit gates floating at ss_cold** (VBP about 0.62 V, below
  the pfet's threshold). Fix: the transmission gate.

- **The energy bench never alternated its input.** benches/energy.sp meant to toggle the input
  between +1.5 mV and -1.5 mV at each VALID, so that DEC rises at half the decisions as in a
  conversion, but its toggle was a d_tff instance with VALID on the toggle input and nothing on
  the clock: the input stayed at -1.5 mV, line N won every race and DEC never rose. DEC returns to
  zero at each reset, so a race won by line P costs DEC's wire and loads once more (70 fJ at tt).
  Fix: a D flop with its inverted output on D, clocked by VALID; the bench now needs DEC's tenth
  rise in the two measured periods, or it gives no energy (the old toggle then gives none,
  build/g in a copy). The figure at tt rises from 693.06 to 729.28 fJ extracted (build/en1) and
  from 370.02 to 404.48 fJ on the schematic (build/en1s).

## DAC and sampling switches (boot_sw, cdac)

- **Decision levels one LSB high in the DR1 deck's first run.** The trial code for the level of
  code D was taken as B = 1023 - D, which is the step into D + 1; the level into D is that of
  B = 1024 - D (benches/dac_levels.sp says why).
- **0.2 LSB level errors at one input end** with ngspice's default reltol 1e-3: the DAC decks
  use reltol 1e-5.
- **Boost 0.95 VDD at ff_hot.** With the boost held under VDD the boost capacitor's top sits
  below VDD at low IN, and a single charging pfet gated by BG leaked it up to VDD. Fix: two
  series pfets (gates BG and SMPD) in a well switched to max(VDD, top).
- **2.0-2.1 V gate-to-top at turn-off:** BG fell faster than the capacitor's bottom node. Fix: BG
  discharges through the cascode into the bottom node, not to VSS.
- **Bottom node, X, IN and the bus 0.3-0.5 V below VSS at track start:** the bottom node floated
  while the top charged BG. Fix: a holding device on SMPD.
- **X kicked to -0.4 V when BG fell** (the top-to-gate pfet stayed on; BG stalled at 0.14 V). Fix:
  a stronger X pull-up against a 2 um pull-down.
- **Floating plates pushed to about 2.1 V** when the top nodes jumped back to VCM while the plates
  floated. Fix: EN falls only after the top switches have closed; drivers of equal speed.
- **Bus and plates 0.25 V below VSS after boot_sw opened** (channel charge on a node with almost
  no capacitance to ground). Fix: the bus clamps come on two stages after SMPD.
- **VCM at 0.66 V at ss_cold** (VDD/2 = 0.855 V). Cause: two stacked PMOS diodes are below
  threshold at ss_cold (3.6 nA against 0.20 uA at tt) and could not charge the top and LSB
  nodes from start-up. Fix: two NMOS diodes (0.42/12), 0.26 uA at ss_cold, 0.46 uA at tt.
- **TOPN at -0.48 V at the first trial, Vd = -1.46 V, ss_cold.** The drivers to VSS were about 3x
  faster than the pfet drivers to VREF and enabled one inverter earlier, so the falling plates
  dragged the whole top node below VSS before the rising ones lifted it. Fix: pfet drivers
  widened to 0.3 um a unit, nfet drivers lengthened to match.
- **A top-plate NMOS at VCM with its body at VSS has almost no overdrive at ss_cold.** Fix: the
  top switches sit in an isolated p-well on VCM in track and on VSS in conversion.
- **LSB node at -0.18 V (tt) and -0.25 V (ss_cold) in the first measured period.** Cause: the
  top and LSB nodes (about 2.6 pF) start near 0 V and the 0.46 uA VCM divider took several
  microseconds to charge them, so the discarded first conversion ran with VCM near 0.5 V and its
  end state reached the first measured period. Fix: a start-up boost on VCM (a pair comparing VCM
  with an unloaded VDD/2 reference drives a pfet pull-up only below VDD/2 - 25 mV, so it cannot
  oscillate), which refills 2.6 pF from 0 V within 0.3 us at every corner; 0.78 uW at tt.
- **LSB-node headroom 0.098 V at ss_cold with VCM right.** In conversion the LSB node moves
  -16/33 to +15/33 of VREF about VCM. Fix: a 2 Cu limiter from each LSB node to VSS, counted in
  the bridge (Cb = (34 Cu + cp) / 31): 41 mV more on each side (0.144 V at ss_cold).
- **31-to-32 step off by +0.07 / -0.09 LSB at cap-high / cap-low.** A 3 um wide bridge and 3 x 3
  units differ in area-to-perimeter ratio, and the kit's corner-dependent edge term moved the
  ratio. Fix: the bridge drawn at the unit's area-to-perimeter ratio. The DR4 deck's fixed 0.5
  and 1 Cu parasitics still leave 0.14-0.17 LSB at those corners (pending: dac_bridge_steps).
- **The planted DR1 fault stopped dac_levels at ff_hot** ("timestep too small" at the ideal
  boosted-gate source) instead of failing its row. Fix: gear integration in that deck; the
  levels of the real DAC are unchanged to 1e-4 LSB.
- **vbn_diode_mv read as a missing unit prefix.** VBN and the diode share one DC level through an
  idle series device, so the gap is 2 uV: the bench lists it as printed (as_printed).
- **Top nodes above VDD (open, recorded).** With VCM right from the first periods the top nodes
  overshoot VDD at the first trial at the ends of the input range: top_max_v 1.84 V at tt,
  1.77 V at ss_cold, 1.91 V at ff_hot (ramp, CI of commit 11385dd), under the 1.98 V device limit but
  past the rail. Next: faster nfet plate drivers or an enable aligned with the pfet drivers'.

## DR4: a fixed bridge against a parasitic that does not track

The bridge is sized Cb = (32 Cu + Cp) / 31 (with the limiter, 34 Cu), which is exact only at the
MIM density it was drawn for. At a cap corner the MIM's density moves by delta, so Cb and every
unit scale by (1 + delta), while a junction or wire parasitic Cp on the LSB node does not. The
bridge is then off by Cp x delta / 31, and the LSB array's full weight, which sets the 511-to-512
step, errs by about

    32 x delta x Cp / (32 Cu + Cp)  LSB.

At Cp = 1 Cu and delta = 0.15 this is 0.145 LSB. The DR4 deck measures 0.137 LSB at ss_cold
and 0.166 LSB at ff_hot, against the row's 0.05. Meeting 0.05 at delta = 0.15 would need Cp
under about 0.34 Cu, while the deck adds 0.5 and 1 Cu by design. No fixed bridge meets the row
at both cap corners. The design's own LSB-node parasitic is about 0.5 fF (0.025 Cu), and with it
the steps are 0.995-0.998 LSB at every corner. A parasitic that tracks the MIM, such as a
drawn MIM trim on the node, or a foreground calibration of the bridge weight, would remove the
term. Both are left to the 12-bit version. The three recorded attempts are in doc/attempts/,
and row dac_bridge_steps stays unmet in signoff/pending with out_of_reach records.

## The drawn comparator (layout/vcdl.tcl, layout/pd_latch.tcl)

- **The precharge gate released late once drawn.** The delay chain's X1 and X2 carry 2.5-2.6 fF of
  drawn wire on nodes driven by the weak long pfet XK1P, which stretched the precharge-gate delay
  by about 1.1 ns; at tt VALID then came at 8.95 ns, inside the trim bench's 10 ns read but
  close enough that one sample read a stale DEC. Fix: XK1P at l = 2 in place of 3.
- **Energy over the locked 500 fJ once extracted.** About 75 fF of drawn wire switches in every
  race: 530 fJ on the first drawing, 550 fJ on the second (the self-timed energy bench). The
  swinging nodes span the cell because the line inverters, the tail-stop NOR and the delay
  chain sit along the lines while the gates they drive sit on the axis. Open: three recorded
  attempts in doc/attempts/cmp_energy-extracted-*.md; the next step is a floorplan with every
  swinging node local to the quad (pending: cmp_energy).
- **Trim not monotonic, covers negative and raw offsets of 7-22 mV on the extracted comparator.**
  Cause: the trim bench read DEC at 10 ns, and the extracted comparator decides in 10.5 ns at
  tt and up to 12.4 ns at ss_cold, so the search read the previous race's DEC. Fix: DEC read at
  25 ns. In CI d387dab every trim row is met over 30 samples a corner (greatest step 1.64 mV,
  least cover 0.72 mV, offset after trim at most 0.55 mV).
- **Shorts met while redrawing** (caught by LVS): a metal1 jog over the lower dummies on their
  tied source strip (NPG to VSS), a metal2 riser across K3's jog (PG split and shorted to K3), a
  track through the spare inverter's drain via (NPG to CLKCB), and a CLKC label left on a track
  that had become BOTH. Fixes: PG and NPG on metal2 over the dummies with the precharge and dummy
  swapped so that they never cross, NPG on its own riser, the label moved. N-well bridges at
  least 0.84 um wide where rows moved apart.
- **pd_latch's resolution delay cost as much as its latch.** F fell when the first line fired,
  and a 0.42/1.8 pfet charged D1 slowly into a skewed inverter (a 0.42/1 pfet) to delay VALID
  past the latch's resolution: both long gates switch in every race, and F and the delay drew
  45 fJ a decision on the schematic at tt against 12 fJ for the latch (group meters in a scratch
  copy of the energy bench). Fix: HOLD, released by the first line and pulled down by DEC or DECB, so the latch's
  own output edge is the delay, and VALID from it through two pfets in series; DEC is final
  0.477 ns before VALID at ff_hot on the extracted cells (build/dc3). F and the delay's 45 fJ
  became 11.4 fJ for HOLD.
- **HOLD fought its pull-down at reset.** With only INP and INN in HOLD's pull-up, the stack
  closed as soon as the lines fell, while DEC, slow into its load, still held XHNA on: HOLD's
  group drew 16.1 fJ a decision. Fix: DEC's pfet in the stack, 11.4 fJ (the same scratch meters).
- **Shared diffusion between generated devices.** The two devices' mcons at a shared source or
  drain overlap and break mcon's maximum size (ct.1_b); the generator's viasrc and viadrn leave
  one out, and both out on internal nodes such as QN1. The generated pfets' own n-wells reach
  over their gate pads and left notches under nwell spacing in the drawn n-well, which now
  covers them.
- **INP and INN on metal2 down to the HOLD stack cost 0.87 fF each.** Fix: each line's poly runs
  on from the latch's pfet under the VDD rail, with the n-tap left out there, to the HOLD stack's
  pfet; pd_latch's swinging nodes went from 12.0 to 10.5 fF of wiring (build/cmp1).
- **make core's decide runs over the mismatch samples failed unseen.** core-sim ran trim, decide
  and energy over 30 samples in one signoff sim; 13 of the 30 decide runs at tt failed (a sample
  whose offset is over 1.5 mV reads DEC the other way in the -1.5 mV race, so DECB never rises
  and the margin's measure finds nothing), and core-sim passed only because the energy row was
  missed in the same run (build/core/sim.log of make core on a clone of commit 9cc264a). Fix:
  decide runs with no mismatch beside the energy bench at every corner; only trim takes the
  samples.

## VCM, settling and the first race

- **No linear point in the VCM loop.** The start-up boost was off at VDD/2, so the loop had no
  conducting point and no phase margin. Fix: a linear loop, a pair comparing VCM with the
  reference whose reference-side current is mirrored 12x into a PMOS pull-up against a 12-unit
  sink, with VCM its only high-impedance node; the start-up boost is an NMOS follower that turns
  off about 20 mV below the reference.
- **The reference was slow.** The mirrors' l = 12 gates put about 0.8 pF on it, so VCM lagged a
  VDD ramp by hundreds of mV. Fix: the current sources take their bias from a separate long
  composite into short diodes, and the reference drives two small gates.
- **A PMOS start-up boost overshot by 30-50 mV at ss_cold**, its gate swinging back about 1 V
  slowly. Fix: the NMOS follower, which needs only a few hundred mV to stop.
- **A 4x PMOS mirror of unequal widths (0.42 and 1.68 um) gave 1.1x.** Fix: unit instances.
- **t_settle depended on which input started it.** With EN as a series switch, t_settle from IN
  and from EN differed by 2-3 ns through charge sharing with the inner node. Fix: one switch
  driven by NOR(IN, not EN).
- **L2 margin negative** (-0.35 ns at tt, -2.0 ns at ss_cold) with t_settle about 9 ns against
  the bit-9 carry's effective time constant. Fix: settle_dly's current source from 1.22 to
  0.9 um wide, t_settle 13.7-14.5 ns.
- **A slow tail on the top nodes.** With the comparator in reset on the top nodes, a full-scale
  first trial leaves a tail of about 1.2 mV that decays over about 40 ns, against 3.7 ns for the
  DAC alone, so the ramp deck measures the DAC's time constant on a second, DAC-only instance.
- **A code one LSB off at ff_hot after the wire loads.** With 18 fF of estimated wire on DEC,
  VALID and CLKC, conversion 4 at ff_hot gives 214 for x = 212.99 (1.008 LSB, within row 2's
  2 LSB); without those loads it gave 213. Open, recorded.
