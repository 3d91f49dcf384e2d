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

## CI time

`bash .ci/run` is `make test`: the tcltests and the drawn comparator's sign-off
(signoff/comparator.toml) beside the whole sign-off (signoff/partdsar.toml), then core-report.
The whole sign-off starts its bench runs in the order of its rows, the locked rows first, eight
runs at a time on eight cores, and plants the four faults once every row has its value. A command
bench may run several ngspice processes; those that benchdeck starts share five run slots over
the whole sign-off (below), so that the whole-ADC runs, which slow down on a crowded machine, do
not crowd it.

### Time of each bench

The runs below were made with `signoff sim ... -j 1` (-j 2 for the trim samples) on this
machine's eight cores while two other workers simulated the comparator (load average 3.1 to
9.0, median 7.7, sampled each minute from 02:45 to 05:00; 3 to 7 earlier), with at most three
ngspice processes of these runs at once (NGSPICE_PROCESSES=1 to 3 for the command benches).
Under that load a run takes 2.2 to 2.6 times as long as in CI (the scale of the estimate below).
Each time is one ngspice process, from its log's first to its last write (tcl/run_times.tcl on
the run folder).

| Bench, runs | Corner | ngspice processes | Seconds each | Run folder |
|---|---|---|---|---|
| ramp: whole ramp (ramp_adc), DAC time constant (dac_tau) | tt | 2 | 1677, 175 | build/base-ramp-tt |
| ramp in four runs of 4 (tried, not kept) | tt | 5 | 473-556, 297 | build/new-ramp-tt |
| held, whole (before) | tt | 1 | 1690 | build/base-held-tt |
| held, four runs with KLU, each after the first one conversion early | tt | 4 | 424-530 | build/hist-held-tt |
| held, four runs of 4 with KLU (tried) | tt | 4 | 353-381 | build/new-held-tt |
| ramp_slopes, both ramps whole (before) | ss_cold | 2 | 1622, 1606 | build/old/build/base-slopes-ss |
| ramp_slopes, eight runs with KLU, each after the first one conversion early | ss_cold | 8 | 421-524 slow, 407-484 fast | build/hist/build/hist-slopes-ss |
| ramp_slopes, eight runs of 4 with KLU (tried) | ss_cold | 8 | 330-387 slow, 370-426 fast | build/new-slopes-ss |
| ramp_slopes, eight runs of 4 without KLU (tried) | ss_cold | 8 | 586-605 slow, 677-698 fast | build/noklu/build/noklu-slopes-ss |
| model: ramp in four runs with KLU, parameter decks | tt | 10 | 365-494 ramp; trim 124, model_decide 85, noise 1, model_dac 47, track_res 134, settle 14 | build/new-model-tt |
| model: ramp in four runs without KLU (before) | tt | 10 | 531-698 ramp; trim 123, model_decide 85 | build/noklu/build/noklu-model-tt |
| model's Icarus runs (4 sine records, the code sweep, the agreement) | tt | none | about 40 in all | build/new-model-tt |
| trim, one sample (the model bench's trim deck is the same search) | tt | 1 | 123-124 | build/new-model-tt |
| trim, the same deck with KLU and without it, side by side | tt | 2 | 86.7, 100.2 | build/klu-trim |
| trim, two samples and the nominal comparator, without KLU and with it | ss_cold, ff_hot | 1-2 | 51-100; 38-179 under other load | build/old/build/base-trim, build/klu-trim-run |
| ramp: four runs of 4 with KLU beside dac_tau (kept) | tt | 5 | 622-746, 359 | build/rsplit |
| ramp: whole, the same tree without KLU (before) | tt | 2 | 1273, 268 | build/rw (a clone) |
| trim, 15 samples and the nominal comparator, stopped at VALID, default solver | ff_hot | 1 | 31-42 | build/t |
| decide | ss_cold | 1 | 28, 65 | build/base-short2, build/base-short |
| energy | tt | 1 | 103 | build/base-short |
| vcm | tt, ss_cold, ff_hot | 1 | 24, 38, 28 | build/base-short |
| dac_levels | tt, ss_cold, ff_hot | 1 | 177, 260, 181 | build/base-short |
| dac_bridge | tt | 1 | 485 | build/base-short |
| track_res | tt, ss_cold | 1 | 100, 82 | build/base-short2 |
| boot_stress | tt, ff_hot | 1 | 225, 253 | build/base-short2 |
| edge_order | ss_cold | 1 | 30 | build/base-short2 |
| logic | tt | none (Icarus) | 2 | build/base-short |
| the tcltests (tests/all.tcl; seq.test runs three ngspice processes) | tt | 3 | 112 in all | tests/all.tcl by hand |
| the comparator's sign-off (make core-signoff, -j 2) | all | 1-2 | 33 in all | build/core/signoff |

Not measured: dac_bridge at ss_cold and ff_hot, edge_order at tt and ff_hot, decide at tt and
ff_hot, settle, cin, noise and dac_settle at their corners, trim samples at ss_cold and ff_hot,
the ramp at ss_cold and ff_hot (its deck at ss_cold is the slow ramp of ramp_slopes, 1622 s),
and the planted faults. The model bench at ss_cold and ff_hot was not run.

### What was changed

- **held and ramp_slopes ended the rows.** Both are project rows, so they start only after the
  locked rows' hundred or so runs, about half-way through the rows, and each ran one whole-ADC
  process of 1,600-1,700 s here. Fix: each runs its 16 conversions in four runs side by side,
  as the model bench's ramp already did, each from its own warm-up period (benches/held.sp and
  benches/ramp_fast.sp take tshift as benches/ramp_adc.sp does; tcl/gen_ramp_slopes.tcl writes
  the fast ramp's sources with the deck's vshift and vwarm), through benchdeck::side_by_side
  (tcl/held_bench.tcl, tcl/slopes_bench.tcl). Every run after the first starts one conversion
  early and leaves that conversion out (adcmeas::parts): without it, the first conversion of
  the second run at ss_cold, whose input lies 0.06 LSB from the transition it decides, read 280
  in place of the whole run's 279, with KLU and without it (build/new-slopes-ss,
  build/noklu/build/noklu-slopes-ss, whose last two fast runs were stopped at the bench's 40
  minutes, since NGSPICE_PROCESSES=2 ran the eight runs two at a time). held now prints its
  codes, code_err_lsb and conv_time_ns only: the deck's figures over a window (lsb_min_v to
  t_settle_ns), which no row reads from held, would take in each run's start from power-up.
- **KLU for the runs judged by their codes.** ngspice uses Sparse 1.3 unless told otherwise. With
  `.options klu` one conversion of the whole ADC at tt took 211 s against 294 s, its code equal,
  its DONE 0.33 ns earlier and its window figures moved in the fourth or fifth digit
  (t_plate_race_ns from 15.7157 to 15.7081, lsb_min_v from 0.190183 to 0.190192; build/klu, the
  two runs one after the other). held, both ramps of ramp_slopes and the model bench's ramp runs
  take it (their runs took 0.6 to 0.9 times as long as without it, under changing load), and so
  do bench ramp's four runs (below). Bench power, dac_tau and every analog deck keep the
  default, since their figures are analog and KLU breaks .noise.
- **held at tt** (build/base-held-tt, its post script, tcl/ramp_post.tcl of commit 3a4fcbe, run
  by hand on its run.log, since the script had left the tree while the run went on; against
  build/hist-held-tt): every code, sampled input and
  error equal, code_err_lsb 0.5620 in both; the longest conversion 806.40 ns against 806.25 ns,
  single conversions moved by up to 0.6 ns. 1,690 s against four runs of 424-530 s. Four runs
  of 4 without the early start (build/new-held-tt) also kept every code.
- **ramp_slopes at ss_cold** (build/old/build/base-slopes-ss, a clean export of commit 3a4fcbe,
  against build/hist/build/hist-slopes-ss, an export of this change with the bench's minutes
  raised to 90 for NGSPICE_PROCESSES=2): the slow ramp's 16 codes and errors equal,
  slow_code_err_lsb 0.4554 in both. Two codes of the fast ramp moved by one LSB, each of a
  conversion whose input lies within 0.07 LSB of the transition it decides: the fifth (x =
  279.437) from 280 to 279 and the twelfth (x = 744.56) from 745 to 744. So code_err_lsb (row
  ramp_two_slopes, at most 2 LSB) went from 0.5627 to 0.5613, lag_mean_lsb from 0.0633 to
  -0.0628 and lag_worst_lsb from 1.0007 to -1.0000. Without KLU and without the early start
  the fifth also read 279 (build/noklu/build/noklu-slopes-ss), so the split moves it; whether
  KLU or the split moves the twelfth was not run. The longest conversions went from 842.58 and
  842.59 ns to 842.74 and 842.84 ns. 1,622 s and 1,606 s against eight runs of 407-524 s.
- **The model bench's ramp takes KLU.** At tt (build/noklu/build/noklu-model-tt, the same decks
  without KLU, which are the bench's decks before, against build/new-model-tt) the 16 codes and
  sampled inputs of the ramp runs are equal, and so are the figures of the trim and
  model_decide decks, which are the same decks in both. The run without KLU stopped at the
  bench's 45 minutes, since NGSPICE_PROCESSES=1 ran its runs one after another, before its
  last parameter decks and the model; the run with KLU gave sndr_db 60.269, dnl_lsb 0.3125,
  inl_lsb 0.375, agree_lsb 1. Its ramp runs took 365-494 s against 531-698 s. (That run ran the
  parameter decks side by side with the ramp, a structure not kept: in the replay below, ten
  processes on eight idle cores slow the ramp that sets the planted fault's time.)
- **The trim bench took KLU, and no longer does.** Its 93 runs are a third of the rows'
  processor time, and KLU ran the nominal comparator's search at tt in 86.7 s against 100.2 s
  with all 16 offsets equal (build/klu-trim). On the redrawn vcdl at ss_cold the nominal
  comparator's code 13 then read -31.98 mV, the search's edge (build/tnom in the integration
  tree): every operating point of that code had VBP at -0.4 uV while the two bias diodes carried
  2.08 uA each into it and nothing took it out, a point that does not satisfy the node's current
  sum. ngspice's default solver gives VBP 0.637 V and 34.7 nA a diode on the same deck (/tmp
  copies of the run's deck, op alone, with and without `.options klu`). The same kind of point
  explains CI's trim rows at commit b222e9f, trim_step 5.75 mV and trim_monotonic 0 at ff_hot
  sample 14 (code 4 read 11.11 mV between 5.36 and 8.77): on that commit with the solver line
  alone removed, samples 1 to 15 at ff_hot give steps of 1.86-2.32 mV, every one monotonic
  (build/t in a clone of it). The trim bench keeps the default solver. The whole-ADC runs keep KLU: they run at trim 0000, where no gate selector
  joins a unit to VBP, and their codes and window figures were compared with the default
  solver's (below and above).
- **The trim bench's transients stop at VALID.** Each of a sample's 116 races ran to 25 ns,
  although the comparator decides in about 10 ns. Each now stops where VALID crosses VDD/2
  (ngspice's `stop when`), which is where the sequencer stores DEC, and runs on to 25 ns only if
  VALID never rises. The nominal comparator's search at tt gave all 16 offsets and every figure
  equal in 30.1 s against 56.8 s (two copies of one deck side by side, /tmp/ts); at ss_cold
  and ff_hot, the nominal comparator and three mismatch samples each gave every figure equal
  (build/t1 against build/t2 in a copy of the tree), their nominal runs 32 and 26 s against 62
  and 60 s.
- **make test** ran the tcltests and the comparator's sign-off before the whole sign-off. Both
  now run beside it, with their logs printed after (build/tcltest.log, build/core-signoff.log),
  and each drawn cell's GDS is a file target drawn again only when its script is newer, so that
  the two sign-offs read one drawing. A failing tcltest is then reported only at the end.
- **Bench ramp ended CI.** CI at commit b222e9f stopped all three of bench ramp's whole runs at
  the bench's 40 minutes, so that every row of the ramp gave no value and CI failed after 68
  minutes: with the held, ramp_slopes, model and trim runs beside them, more ngspice processes
  than cores shared the machine, and a single whole-ADC process of about 1,700 s alone ran past
  40 minutes. Fix: bench ramp runs as the others do, four runs of 4 conversions with KLU beside
  dac_tau (tcl/ramp_bench.tcl), each run after the first one conversion early. Each run's window
  of extremes and averages (benches/adc.inc, from the deck's twin) opens after that warm-up
  conversion, so that every window starts after a warm-up from power-up, as the whole ramp's
  does, and holds four measured conversions; the bench joins the extremes over the runs, the
  averages over the equal windows, and the bias gap from the joined averages. At tt on the
  redrawn vcdl (build/rsplit in the integration tree, 750 s for all five runs under a load
  average of about 10): code_err_lsb 0.669, conv_time_ns 764.22, lsb_min_v 0.179059, vcm_v
  0.893077, plate_race_taus 29.56. The same tree's whole run without KLU (build/rw in a
  clone of it, 1,275 s under a load average of about 8) gave all 16 codes equal, code_err_lsb
  0.6697, conv_time_ns 764.47, lsb_min_v 0.180140 (1.1 mV above the four runs'), t_plate_race_ns
  15.595 against 15.599, vcm_v 0.893310 and t_settle_ns 14.549 against 14.553. `.save` keeps every vector, since benches/adc.inc's .control reads each one
  (by reading). Step limits and tolerances were not tried.

### CI at commit 4dd92a6: 93 min 41 s

`bash .ci/run` with no HOME on a clean clone of commit 4dd92a6 on this machine's eight cores took
5,621 s (CI 4dd92a6, 09:28 to 11:02, no other work on the machine but two short side-by-side
ngspice runs): 4,758 s of rows, 845 s of faults and about 20 s before them. The earlier estimate
of about 35 minutes did not hold. Each row's run, from signoff's own folder (tcl/run_times.tcl
on build/signoff/partdsar), seconds from the start of the rows:

| runs | start | seconds each |
|---|---|---|
| ramp, three corners, five ngspice processes each | 0 | 1,202-1,251 |
| trim, 93 runs beside them, five run slots | 0-4,294 | 105-157 under the ramp's load, 38-74 at the end |
| model, three corners | 1,505-1,538 | 1,801-1,863 |
| power | 1,502 | its transistor run and its own flow stopped at the bench's 20 minutes |
| ramp_slopes (ss_cold), held (tt) | 1,651, 1,716 | 2,074, 2,126 |
| dac_levels, dac_bridge, three corners each | 1,963-3,325 | 957-1,070, 1,189-1,459 |
| metastable, three corners | 4,051-4,073 | 454-456 |
| dac_settle, three corners | 4,330-4,378 | 378-399 |
| faults: the clean copy, then bridge_short (the model at tt) | 4,758, 5,196 | 437, 407 |

signoff gives eight runs at a time, and a command bench is one run however many ngspice processes
it starts: the three ramps (fifteen processes) beside five trim runs, then the three model runs,
ramp_slopes and held (31 processes), kept the load average between 20 and 33 for most of the
first hour, so that every run took two to four times its time on a free core. The rows' processor
time, not one long run, now sets CI's time: the whole-ADC transients of ramp, model, ramp_slopes,
held and power (36 runs of four conversions and one of three) and the DAC decks of dac_levels and
dac_bridge. Splitting bench ramp into four runs cost processor time (25 us of simulated time
against 17.5 us whole) for a shorter critical path, which the load then hid.

Tried for less processor time, not kept: a maximum step of 2 or 5 ns in place of the 0.5 ns
that the ramp deck's `.tran 0.5n` sets (ngspice limits the step to TSTEP when no TMAX is
given): one run of five conversions at tt took 470 and 476 s against about 560 s, and its fifth
code moved from 480 to 479 (scratch copies of CI's deck outside the repository, side by side
under CI's load, so the times are rough). Open: CI at most 35 minutes (pending row ci-time).

### Each whole-ADC run once, started first

Benches ramp, model and ramp_slopes each simulated the same ramp at a corner (model at every
corner, ramp_slopes at ss_cold): a third of the whole-ADC simulation in CI 4dd92a6 repeated a
run made beside it. benchdeck::side_by_side now keys each run by the SHA-256 of its deck with
signoff's header and netlist, less their comment lines (the netlist's first line names the
bench), and the first bench of a sign-off to claim a key in the sign-off's store (beside spec/,
emptied by signoff at every run) simulates it. The others wait for it and copy its log, with a
NAME.from file naming its folder. The whole-ADC benches list the same cells, so that their
netlists are equal, and take their runs from one procedure (adcmeas::runs). The first CI run of
this change (commit 87e34d9) shared nothing, since the netlists' first lines differ: the key
now leaves comment lines out.

signoff starts the runs in the order of the rows, the locked rows first, eight at a time: in CI
87e34d9 the three ramps and the trim samples took the first 14 to 17 minutes, and held and
ramp_slopes, benches of project rows, started after 18 minutes. Bench ramp, the first that
signoff starts, therefore also starts held's runs at tt and the fast ramp's at ss_cold
(--start DECK@CORNER on its command line in signoff/partdsar.toml) and waits for them, and the
two benches take them from the store. The model bench runs its six parameter decks side by side.

Both changes together (CI 561bfde, stopped after 25 minutes) still crowded the machine: the three
ramp benches' thirteen runs beside five trim samples kept the load average at 15 to 18, and each
whole-ADC run of 9 us took 11 to 12 minutes of processor time, about 75 s a microsecond against
31 s with five processes on the machine. So every run that benchdeck starts now waits for one of
five run slots of the sign-off (tcl/ngspice_slot.sh, folders in the store, each holding its
holder's process id so that a dead holder's slot is taken back; NGSPICE_PROCESSES sets another
count). Beside signoff's own runs (at most eight, one process each) the machine then carries
about ten processes.

The whole-ADC runs slow down sharply on a crowded machine. With no other work on it, four runs of
four conversions and dac_tau at tt took 887 s of processor time, about 31 s a simulated
microsecond (signoff sim at 14:00 on commit 3b8fb51). With more ngspice processes than cores (the
timing runs of the other benches beside them) the whole ramp took 990 s, two runs of 8 517 and
556 s, and eight runs of 2 about 240 s each, 55 to 60 s a microsecond whatever their length
(signoff sim at tt on the working tree of commit 87e34d9). Small decks slow by only 10 % with
eight copies at once (decide at ff_hot, 13.6 s alone, 14.5-15.0 s each of eight on an otherwise
idle machine). Two runs of 8 conversions repeat one conversion (18 us against 25 us for four runs
of 4), so the ramp, held and ramp_slopes take two (adcmeas::ramp_parts). The planted fault
bridge_short runs the model bench on an idle machine, once on a clean copy and once patched, so
its command sets RAMP_PARTS=4 and NGSPICE_PROCESSES=10: the ramp's four runs and the six
parameter decks start at once. With eight runs and eight slots (CI 690f4d0) the ramp's runs took
every slot first and the parameters waited for them, and the two runs took 519 and 438 s.

### CI at commit 690f4d0: 38 min 13 s

`bash .ci/run` with no HOME on a clean clone of commit 690f4d0 on this machine's eight cores, with
nothing else running, took 2,293 s (CI 690f4d0, 16:45 to 17:23): 1,324 s of rows, 957 s of
faults and about 12 s before them (CI 99b0380, the same benches with the line pull-ups at
0.42/0.4, took 1,816 s: 1,293 s of rows and 513 s of faults). Seconds from the start of the rows,
from signoff's run folders (tcl/run_times.tcl):

| runs | start | seconds each |
|---|---|---|
| ramp at tt, ss_cold, ff_hot, with held's runs at tt and the fast ramp's at ss_cold, 13 ngspice runs through five slots | 0 | 1,116, 1,006, 598 (each run 348-537) |
| trim, 93 runs, five at a time | 0-1,123 | 15-60 |
| decide, energy, power, model (its ramp taken from bench ramp, waiting for it) | 501-523 | 12-47, 142, 174-583 |
| ramp_slopes, held (their runs taken from bench ramp) | 621, 626 | 385, 490 |
| dac_levels, dac_bridge | 651-1,004 | 72-75, 220-238 |
| boot_stress, edge_order, track_res, metastable | 1,006-1,110 | 107-108, 32-34, 40, 149-160 |
| dac_settle | 1,131-1,138 | 164-185 |
| faults: dac_drive_swapped, the clean copy of bridge_short, then bridge_short patched | 1,323, 1,323, 1,842 | 292, 519, 438 |

Most of the rows' time is the whole-ADC runs through their five slots (about 13 runs of 350 to
540 s each), and the benches of the project rows that wait for them hold signoff's run slots
until about 1,100 s, so the last deck benches start then. The faults then add the model bench
twice, one copy after the other.

### CI at commit 21826ed: on a slower machine

CI 21826ed (the same benches as CI 690f4d0 but for the fault bridge_short's command, 17:25 on a
clean clone, nothing else running) gave SIGNOFF OPEN, exit 0, in 3,665 s (61 min 5 s): 2,713 s of rows and 937 s of faults.
Every deck ran 2.5 to 4 times as long as the same deck in CI 690f4d0 an hour before: dac_bridge
545-707 s against 220-238 s, metastable 374-404 s against 149-160 s, boot_stress 302-365 s
against 107-108 s, edge_order 138-144 s against 32-34 s, the whole-ADC runs 842-946 s against
348-537 s. These are single ngspice processes on the same netlists, so the machine itself ran
slower (CI 00711b3's whole-ADC decks also ran about twice as slow as in the runs before it,
"CI over its 45 minutes" above). CI's time therefore follows
the machine's speed by a factor of two or more, and CI 99b0380's 30 minutes and this run's are
both readings of the same work. Open (pending: ci-time); next: less work in the rows that the
faults repeat (the model bench's ramp), and the deck benches of project rows started before
the benches that wait for whole-ADC runs take signoff's run slots.

### CI at commit 577ce46: bench boot_on added

CI 577ce46 (bench boot_on's 24 runs at ss_cold added, 06:12 on a clean clone, nothing else
running) took 75 min 0 s: 3,346 s of rows and 1,132 s of faults. It ended SIGNOFF FAIL on one
item, the pending row of ramp_typ, which nothing failed under once the ramp at tt read 0.8993
LSB. Its decks ran between the speeds of CI 690f4d0 and CI 21826ed (dac_bridge 414-499 s,
boot_stress 235-255 s, edge_order 73-84 s, the whole-ADC runs 794-1,230 s). boot_on's runs took
128-183 s each, 3,597 s of one core in all, from 2,173 s into the rows, beside the whole-ADC
runs. With that row removed, CI 28b9b7a gave SIGNOFF OPEN, exit 0, in 67 min 30 s (3,012 s of
rows, 1,019 s of faults) and the same figures in every row. Open (pending: ci-time).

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
  costs about 50 fJ. Row cmp_energy_budget stays open (next entry).
- **The 270 fJ budget out of reach.** The redrawn comparator gave 323.77 fJ a decision on the
  schematic at tt (run build/en-b1s), and 336.94 fJ with the review's fixes (build/fins,
  doc/attempts/cmp_energy_budget-4.md). Three shares of it are
  fixed by the bias, the sequencer's pins and the line nodes, and add up to about 230 fJ before any
  gate of the lines switches.
  - Static, 47.35 fJ (the energy bench with the race held off): the IBIAS diode's 0.3 uA and the
    trim bias over 100 ns a decision. A lower bias lengthens every race and raises the noise,
    which is already 484-491 uV against 500 at ff_hot.
  - VALID and DEC, about 110 fJ: each drives its ~18 fF wire to the sequencer (the top level's
    120 um estimate) and the sequencer's clock buffer or input buffer and flop, about 23 fF in
    all. VALID switches every decision (about 75 fJ) and DEC at half of them (about 36 fJ).
  - The line nodes, about 75 fJ: both lines fire in a race, and each line node carries the input
    device's drain, seven trim units, the precharge, the dummy and the first inverter's gate,
    about 11 fF on the schematic.
  The second and third inverters, the tail gate and the precharge inverters take about 50 fJ
  more (doc/attempts/cmp_energy-extracted-5.md, the groups). So the budget would need a shorter
  wire to the sequencer or a lower bias than the noise row allows, and the row stays open with
  its out_of_reach records (doc/attempts/cmp_energy_budget-1.md to -4.md). The locked row
  cmp_energy (500 fJ, extracted) is the binding one.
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
- **A slow precharge-gate inverter cost more than the delay chain it was to replace.** PG as one
  inverter of CLKC with a long pull-up (0.42/1 to 0.42/3, gate on CLKC) drew 55-67 fJ a decision
  at tt on the schematic, against 47 fJ for the X1, X2, NOR and NPG chain (energy deck with a
  meter on each group's pfet sources, in a scratch copy outside the repository). Cause: the long
  device's channel is formed from VDD each time CLKC falls and lost when it rises, and PG held
  near 0 V for the first nanosecond while that channel formed, then rose fast. Fix: no hold at
  all (next entry); PG is a minimum inverter of CLKC, 8 fJ for both lines' inverters.
- **Line nodes lifted 70-100 mV above VDD without the hold; trim not monotonic at ss_cold.** With
  the precharge released as the tail turns on and the dummies on CLKC, a race that starts from a
  long reset, as every race of the trim bench does, found S at 0.55-0.70 V (the pair's leakage
  level) and lifted the line nodes by 88 mV at tt, 98 mV at ss_cold and 68 mV at ff_hot; the
  trim bench on the schematic found 3 of 5 samples not monotonic at ss_cold (scratch copy, trim
  --samples 5). Fix: the keeper XMK (0.42/15 on VBN, 42-53 nA over the corners) holds S near 0.4 V in
  reset: 25, 37 and 18 mV, every sample monotonic at the three corners in the same check, for
  about 8 fJ of static energy a decision. In a conversion the races after the first start from
  S at about 0.38 V whether or not the keeper is there. A 0.42/30 keeper would leave no model
  bin.
- **Wiring on the redrawn vcdl: 55.5 fF against the 25 fF target.** The first redraw of the new
  circuit (commit 0a37d60) carries 57.0 fF over its fifteen swinging nodes, the symmetric band of
  commit 18d13ff 55.5 fF (doc/attempts/cmp_energy-extracted-4.md and -5.md). Pieces measured by
  deleting them from a scratch copy of layout/vcdl.tcl and extracting it as signoff does: the quad
  alone puts 2.7 fF on each line node and its four source strips 2.2 fF on S; the metal2 that joins
  the quad's source straps through the quad's middle adds 2.5 fF for 3.9 um; the line's run through
  its four trim columns adds 1.5 fF; M, which is little more than XMT's 10 um drain strip and its
  joint to XMS, carries 2.6 fF. In the band of inverters under the tail a node's four pins cost
  about 2.6 fF through their vias and metal2 drops to one short track (CP: 0.19 fF for the bare
  drain strip, 2.79 fF joined), and the tracks' own spacing moved nothing (0.4 against 0.6 um
  pitch). So AP, AN, S and M alone exceed 20 fF in this quad, and the logic's nodes cost 2-6 fF
  each. Open: a quad whose sources meet without crossing its middle, and logic drawn without a track
  channel.
- **VALID rose while pd_latch was still resolving (review fault C2).** HOLD was pulled down by
  nfets on DEC and DECB, and in a race near the threshold both buffers stand at mid-rail while
  the latch resolves, so together they pulled HOLD down and VALID rose with DEC mid-rail. (The
  trim bench's odd codes that first pointed here, 3.07 mV at code 2 of mismatch sample 4 at
  ff_hot and CI's 5.75 mV step at sample 14, came from KLU's operating points instead: without
  KLU the same tree reads 2.13 mV there and every step within 2.32 mV; "The trim bench took
  KLU" above.) In races at the threshold DEC was final only 0.13 ns
  before VALID at ff_hot on the extracted cells (a scratch copy of the metastable bench that stops
  its bisection at 1.2 nV). Fix: READY, an inverter of Q powered from DEC and one of QB powered
  from DECB, rises only once DEC stands a threshold above Q (or DECB above QB), which a latch at
  mid-rail never gives. HOLD is NOT READY, with a 0.42/2 tail on VDD under its nfet that delays
  VALID without a switching gate, and VALID comes from one 0.42/0.3 pfet. The bench metastable
  bisects to the nominal comparator's threshold and races 1 uV, 10 nV and the least step from
  it: DEC is final 0.63 ns (tt), 0.94 ns (ss_cold) and 0.47 ns (ff_hot) before VALID on the
  extracted comparator (row cmp_dec_margin_meta, build/pd2-nominal), against 0.24 ns at ff_hot
  with a minimum tail. The trim rows are met over 15 samples at ff_hot (greatest step 2.57 mV, at
  sample 4, build/pd2-trim-ff) and 10 at ss_cold (2.20 mV, build/pd2-trim-ss). The energy at tt
  is 398.9 fJ against 395.1 fJ before, and the swinging nodes carry 11.1 fF of wiring.
- **HOLD above the devices' 1.98 V (review fault C3).** HOLD floated high from the first line's
  firing until the latch resolved, and DEC's rise, through the gate of the nfet that then pulls
  HOLD down, lifted it to 2.207 V at ff_hot on the schematic (2.149 V on the drawn cell) on the
  gates of VALID's stack. Fix: HOLD driven both ways by READY's inverter. The two minimum pfets in series that first drove VALID left a node
  between them that HOLD's rise lifted to 2.07 V, hence the single 0.42/0.3 pfet. HOLD now peaks
  at 1.951 V at ff_hot (build/pd2-nominal).
- **DECB and READY above 1.98 V in reset.** QB rose from 0 to 1.1 V in about 60 ps in the
  reset after a race that line N won, and the gate-to-drain charge of the DECB buffer and READY's
  devices kicked DECB to 1.985 V and READY, powered from it, to 1.980 V at ff_hot on the
  extracted cells (decide bench; DEC, with the sequencer's wire on it, peaked at 1.911 V). First
  fix, not kept: the line pull-ups XQPA and XBPA at 0.42/0.4, so that Q and QB rise slower. A
  sweep of their length on the extracted netlist at ff_hot gave the highest gate-driving node at
  1.984 V (L = 0.15), 1.973 (0.25), 1.968 (0.3), 1.966 (0.35), 1.960 (0.4) and 1.980 V (0.5),
  where Q's own kick from INP rising in a race takes over, and the drawn cell 1.965 V; but CI
  99b0380 found the nominal offset at trim 0000 at 0.703 mV at ff_hot against 0.6 (0.578 with
  minimum pull-ups), and the trim deck gave 0.734 and 0.672 mV at L = 0.25 and 0.3. Fix: minimum
  pull-ups again and a load on DECB, an nfet of 0.42/0.5 (XCDB) whose channel gives about 2 fF
  while DECB is high. With an ideal capacitor on DECB in the extracted netlist at ff_hot, 2 fF gave
  1.967 V at most and the same 0.578 mV at trim 0000, 5 fF 1.958 V and 0.766 mV, 10 fF 1.951 V and
  0.766 mV. On the drawn cell (signoff sim at tt, ss_cold and ff_hot on the tree of commit
  690f4d0, the same figures in CI 21826ed): 1.965 V at ff_hot, trim 0000 at 0.547 mV at ff_hot and
  0.516 mV at tt, DEC final 0.472 ns before VALID in the metastable races at ff_hot, and
  414.03 fJ a decision at tt (410.14 fJ in CI 4dd92a6).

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
  while the top charged BG. Fix: a holding device on SMPD (XBIN2, from the bottom node to IN),
  removed later for the turn-on race below.
- **boot_sw left off through a track phase by a mismatch draw at ss_cold.** Bench boot_on (cdac
  with both switches, the sequencer's output cells, 24 fixed-seed mismatch samples at ss_cold)
  found 7 samples with one switch off for a whole track phase, BG down to 1.475 V below IN
  (samples 1, 4, 9, 10, 14, 20, 21, at mid-scale and near the top of either side's range,
  build/bo_old at commit 41bfcbe). Cause: XBIN2 lifted CB, and CT with it, along SMPD's slow
  edge, while XXP, gated by BG still at 0, was fully on and XXN1's drive (SMPD - CB) fell; a
  draw that favoured XXP held X at CT, and XXP and XXN1 then emptied CBOOST into CB. The
  outcome of seed 21 at mid-scale differed between two decks alike up to the first track start
  (design runs in build/hand, 2.62 us and 1.12 us long): a race.
  Fix: XBIN2 removed, and XBOT2 holds CB at VSS until BG is up, off SMPB with its fall delayed,
  so that XXN1 pulls X down against XXP while CT stays near VDD. Tries on the way, each in
  the design runs of turn-on timing (a deck of both switches and cdac, one track start at each
  input end, nominal devices at tt, ss_cold and ff_hot, build/to_CORNER; the design before it
  in build/hand/to_old_CORNER) and of bench boot_stress:
  - two w = 1 nfets in series (gates SMPD and the delayed SMPB): CB still 0.33-0.37 V below VSS
    and a boost 15-30 mV lower than before;
  - one w = 3 nfet with two long inverters for the delay: the inverters' outputs were kicked by
    their inputs' edges to 2.09 V at tt and 2.25 V at ff_hot, and with four stages (the last
    two short) still to 2.22 V; CB's 0.12 V dip put 2.0 V across XBOT2's gate and drain;
  - kept: XBOT2 at w = 6 and the delay from a long pfet (0.42/0.5) into a 20 fF MIM, emptied
    by a short nfet, then a short inverter. CB is released 0.84 ns (ff_hot) to 2.1 ns (ss_cold)
    after SMPD rises, at least 0.68 ns after BG passes 1 V, and dips at most 0.08 V; a 1.5 V
    input behind 1 kOhm dips to 1.01-1.07 V for a few ns (0.81-0.97 V with XBIN2); the boost 30
    ns into track is within 8 mV of before. Row boot_on: every sample turns on, least BG - IN
    1.056 V (build/bo_new). DR9: 1.972 / 1.977 / 1.972 V at ff_hot (build/blk3); the worst,
    SMPB's rise at hold start, reads 1.891 V with 5 ps steps in place of the bench's 0.1 ns, so
    it is the trapezoidal rule's overshoot. DR10 margins 1.76 and 3.66 ns, track_tau 1.788 ns,
    track_r_var 324 Ohm at tt and 437 at ss_cold (319 and 449 before; build/blk4). Analog
    power at tt rose by 0.23 uW, to 15.17 uW in CI 577ce46 from 14.94 uW in CI 21826ed, with
    boot_sw the only block changed (the delay's capacitor and XBOT2's gate switch each period).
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
- **Offset at trim 0000 from the band under the tail.** The redrawn vcdl of commit 0a37d60 put the
  tail gate's CLKC pair on line P's side of that band; TG and CLKC then loaded BP with 0.33 fF more
  than BN, and the nominal extracted comparator read 0.61 mV at tt and 0.73 mV at ss_cold at trim
  0000 against 0.6 (build/trim30; 0.27 and 0.08 mV on the schematic, a scratch check). Fix: the CLKC
  pair on the axis with the tail gate's BP and BN devices on either side, so the band is symmetric
  (BP 5.76 fF, BN 5.71 fF; 0.36 mV at ss_cold with the trim bias at l = 12, build/trim-ss8).
- **Line nodes over 1.98 V when the inputs step in reset.** The redraw for less wire (attempt 7)
  left the line nodes with 3.6 fF of wiring, and the decide bench's line peak at ff_hot rose from
  1.978 V to 1.988 V against the devices' 1.98 V (row cmp_line_max, build/de1 in the integration
  tree). The peak is not at CLKC's rise, where the plan's review put it: it comes 1.1 ns after
  the bench's full-scale input step (137.1 ns and 207.1 ns), as the top nodes move 0.35 V each
  way through the 100 Ohm switch while the comparator is in reset, and the input device's
  gate-drain capacitance lifts the line node faster than the minimum precharge pfet holds it
  (2.003 V on the schematic). Tried on the schematic at ff_hot (scratch copies): dummies gated
  by NOT PG, 2.0028 V; a wider PG inverter pull-down, 2.0028 V; a shorter dummy, 2.0075 V; the
  precharge alone at 0.84 or 1.26 um, 2.026 V and 2.063 V, the peak moving to the race start,
  where the wider precharge's release is not cancelled; a cascode on each input device, 1.891 V,
  but the trim steps grew to 3.0-3.95 mV on the schematic, since the line node lost the input
  device's drain capacitance. Fix: the precharge and the dummy both at 0.84 um (commit e730505),
  1.968 V on the schematic and 1.957 V extracted (build/vcdl4-nominal), for 10 fJ more a decision
  (405 fJ at tt).
- **The ramp at tt over 1 LSB once the sequencer is timed with VALID's real edge.** The flow had
  timed the sequencer with 0.2 ns input edges; with pd_latch's measured edges (VALID 1.595 ns at
  ss_cold, review finding C4) the clock tree from valid is slower, and the route gives busy 0.6
  ns later and b 0.6 ns later (valid to b 4.021 ns at the slow corner, commit 0902f9b), which
  spice/sar_seq.spice applies at every corner. In CI 4dd92a6 the ramp then reads 1.2235 LSB at
  tt (conversion 8, x = 478.777, code 480) and held 1.2231 LSB, against 0.669 LSB before; ss_cold
  gives 0.669 and ff_hot 0.899. One run of the ramp's conversions 4 to 8 at tt on CI's netlists,
  with only the sequencer's delays changed back (scratch copies of CI's deck), gives 479 with the
  old delays and 480 with the new, so the delays alone move that code. With the new busy delay
  and the old b delay it reads 479, and with the old busy delay and the new b delay 480: the
  plates' switching 0.6 ns later does it. settle_dly counts t_settle from BUSY falling or EN
  rising, not from b, so the plates then have 0.6 ns less before the next race, and the
  conversion whose input lies near the 479/480 transition (a major carry into the LSB array)
  decides on a DAC that has not settled, although row l2_margin, which budgets 10 of the DAC's
  effective time constants, stays positive at every corner. Two more runs of the same
  conversions show a settling margin: with b at 2.96 ns, half the shift, the code is still 480,
  so the old delays passed by less than 0.3 ns; with the new delays and settle_dly's current
  source at w = 0.8 in place of 0.9 (t_settle 16.2 ns against 14.5 ns at tt) it is 479 again
  (scratch copies of CI's deck). A longer t_settle would pass row settle_time's 15 ns at ss_cold
  (14.72 ns there now). Later runs weaken the settling reading. Every race starts at least 23
  of the DAC's time constants after its plates switch (plate_race_taus 29.5 at tt, 23.4 at
  ss_cold, 37.7 at ff_hot in CI 690f4d0), and the code moves with other sub-ns changes of the
  loop: with pd_latch's line pull-ups at 0.42/0.4, which slowed the latch's reset by 0.15 ns at
  tt and moved t_plate_race by only 0.03 ns, the ramp read 0.6697 LSB and held 0.6693 LSB at tt
  (CI 99b0380); with minimum pull-ups and DECB's load, conversion 8 of the ramp reads 479 but
  conversion 15 (x = 943.899) reads 945, 1.1007 LSB, while held's conversion 8 still reads 480,
  1.2231 LSB (CI 690f4d0). The codes read high by 0.22 LSB on average over the 16 conversions, so
  these decisions lack 1 to 2 mV that a static offset of 0.5 mV at trim 0000 does not explain.
  With boot_sw holding CB at VSS at track start (CI 577ce46) the ramp at tt reads 0.8993 LSB
  (conversion 15 reads 944, conversion 2 reads 81 at x = 80.101) and meets row ramp_typ, while
  held's conversion 8 still reads 480, 1.2231 LSB; the ramp's codes still read 0.25 LSB high on
  average, so row ramp_typ is met by the same thin margin that it missed by. Open (pending:
  held_typ); next: the loop's waveforms at conversions 8 and 15 (the comparator's offset at the
  DAC's common mode in the loop, its kickback on the floating top plates, VCM's recovery)
  before a fix.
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
