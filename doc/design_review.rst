Design review
=============

Each finding of the plan's reviews, with its failing case, its severity, the fix (or the reason
there is none) and the test or run that covers it. Row names are those of
signoff/partdsar.toml and signoff/comparator.toml. A status gives its figures from run CI d387dab (README.md) unless
it names another run.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 22 20 14

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR1
     - Vd = +1.0 mV gave code 511 (1.34 LSB): the decision levels sat one LSB high.
     - serious
     - n-side plates follow R, p side its complement, INP = TOPP, D = ~R.
     - tcltests dr1-transfer, dr1-levels; bench dac_levels (row dac_decision_levels); planted fault dac_drive_swapped
     - met: 0.0167 LSB (ff_hot); the planted fault is caught
   * - DR2
     - Vd = +1.46 V at tt put an LSB node at -0.56 V while the LSB array sampled the input.
     - serious
     - sample on the MSB array and a dummy; park the LSB array.
     - row lsb_node_range (ramp)
     - met: least headroom 0.131 V (ss_cold)
   * - DR3
     - settle_dly's bias node had only gates on it: SETTLED never fell.
     - serious
     - VBN a port of vcdl and comparator, wired to settle_dly.
     - rows settle_bias, settle_bias_gap (ramp)
     - met: VBN at least 0.572 V, 3.6 uV from the diode
   * - DR4
     - Cp = 0.5 Cu with the bridge made smaller: -0.5 LSB DNL at every 32-code step.
     - serious
     - Cb = (32 Cu + Cp) / 31. A fixed bridge still leaves 32 x delta x Cp / (32 Cu + Cp) LSB
       against a parasitic that does not track the MIM corner (doc/design-notes.md).
     - bench dac_bridge (row dac_bridge_steps, out_of_reach with three records in doc/attempts/); the model's DNL with the bridge and Cp its DAC deck measures (bench model); planted fault bridge_short (row sndr)
     - open: 0.198 LSB at ff_hot against 0.05; out of reach for a fixed bridge (pending); the planted bridge_short takes the model's SNDR to 51.62 dB at tt (CI 00711b3)
   * - DR5
     - The energy row's decision rate was not pinned (0.6-1.8 pJ at one decision a period).
     - serious
     - 10 decisions a period at the tt bit rate, IBIAS pin counted.
     - bench energy (the comparator in the ADC's loop with the sequencer), rows cmp_energy, cmp_energy_budget
     - cmp_energy met on the redrawn, extracted comparator: 410.14 fJ at tt (CI 4dd92a6); cmp_energy_budget out of reach (pending)
   * - DR6
     - Plate and top switches near threshold at ss_cold: about 1 LSB of lag.
     - serious
     - plate switches on the boosted gate, a top short, a whole-path budget.
     - bench track_res (rows track_tau, track_r_var); bench ramp_slopes at ss_cold, the
       specification's slope and twice it (row ramp_two_slopes, lag printed)
     - open: tau 1.788 ns at ss_cold (met), input-dependent resistance 437 Ohm at ss_cold against 300 (pending: track_r_var); both slopes within 0.6697 LSB, mean tracking lag -0.062 LSB (ss_cold); all CI 577ce46
   * - DR7
     - Named errors summed to 0.74 LSB on top of quantisation.
     - serious
     - static budget, Vd at the sources at CLK falling, trim 0000.
     - ramp's signed errors; bench held (row held_typ)
     - open: held 1.2231 LSB at tt, the ramp 0.8993 LSB (CI 577ce46; pending: held_typ)
   * - DR8
     - The trim step moves 1.4-1.7x over temperature against a 1.46:1 window.
     - serious
     - per corner, step <= 3 mV and 7 x step >= the largest raw offset.
     - bench trim over 30 samples a corner (rows trim_step, trim_monotonic, trim_cover, cmp_offset)
     - met on the extracted comparator: greatest step 1.64 mV, all monotonic, least cover 0.72 mV (ss_cold sample 9), offset after trim at most 0.547 mV
   * - DR9
     - Boosted gate near 3.3 V at ff_hot.
     - serious
     - the Vgs/Vgd/Vds rule, boost <= 0.85 VDD, staged turn-off.
     - bench boot_stress (rows boot_vgs, boot_vgd, boot_vds)
     - met: 1.972 / 1.977 / 1.972 V at ff_hot (CI 577ce46)
   * - DR10
     - boot_sw could open before the top plates: 0.5 LSB at the ramp ends.
     - serious
     - cdac makes SMPD after its top switches open, the drivers after that.
     - bench edge_order (rows edge_top_to_boot, edge_boot_to_drv)
     - met: 1.76 and 3.66 ns least margins (ff_hot, CI 577ce46)
   * - DR11
     - At full scale the losing line never fires; VALID waiting for both stalls bit 9.
     - serious
     - VALID once the latch has resolved, which the first line alone does at full scale.
     - bench decide at +/-0.7 V (row cmp_valid_fullscale); planted fault valid_both_lines
     - met: 5.27 ns at ss_cold, extracted (build/fin1 at commit 18fba77); the planted fault, rewritten for pd_latch's READY, is judged in CI
   * - L1
     - A cleared pointer gave trial code 0.
     - lesser
     - pointer preset to bit 9 while clk is high.
     - tests/seq.test
     - done: seq.test passes
   * - L2
     - t_settle from a fixed current barely stretches at ss_cold while switch Ron does.
     - lesser
     - t_settle + t_reset - t_valid-to-b >= 10 DAC time constants at every corner.
     - bench dac_settle (row l2_margin)
     - met: margin at least 4.62 ns (ss_cold)
   * - L3
     - 5 % of the top node conflicted with 8 um2 input devices.
     - lesser
     - input capacitance <= 10 % of the top node.
     - bench cin (row cmp_cin)
     - met: at most 37.6 fF, extracted
   * - L4
     - kT/C is 0.11 mV rms differential, not 0.08.
     - lesser
     - the budget uses 0.11 mV.
     - bench model: kT/C on each sampled node (the top and LSB nodes of both sides) and the comparator's .noise estimate, seeded, in the SNDR record (row sndr)
     - done: SNDR at least 59.76 dB (ff_hot; 60.27 at tt, 60.57 at ss_cold; CI 00711b3)
   * - L5
     - CLK starting high tracks with an uncharged boost capacitor.
     - lesser
     - benches start CLK low and discard the first period; the overrun flag comes with the logic.
     - benches/fixture.sp; OVR in rtl/sar_ctrl.sv, checked by the Icarus bench's periods with no DONE (row logic_bench)
     - done: the benches discard the first period; the Icarus bench (row logic_bench) has 0 failures, its periods with no DONE and its overruns included (CI 00711b3)
   * - L6
     - A trim code found at 27 C drifts 2-3 mV at the temperature ends (the review's estimate).
     - lesser
     - none here: the trim bench searches at each corner; the 12-bit version's start-up search.
     - README.md states it
     - stated
   * - L7
     - The power table counted the comparator and the IBIAS pin apart.
     - lesser
     - one item.
     - bench power (rows analog_power, power)
     - done: analog blocks 17.95 uW at tt; total 51.85 uW against 80 (row power, CI 00711b3)

Second round: the comparator as built, its layout, the model and the logic
--------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 22 20 14

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR12
     - An ABBA input pair puts about 0.8 fF more on AP: 2.5-3.7 mV of offset at trim 0000.
     - serious
     - the pair as a 2 x 2 cross-coupled quad; the lines mirror images.
     - make core (extracted AP and AN); row cmp_offset_trim0 (nominal extracted comparator at trim 0000, every corner)
     - met: AP 7.42 fF, AN 7.40 fF (0.020 fF apart); nominal offset at trim 0000 at most 0.203 mV
   * - DR13
     - Extraction and a second stage shrink the trim range below the raw offset.
     - serious
     - each line's trim units grouped beside that line; no second stage.
     - rows trim_step, trim_monotonic, trim_cover on the extracted comparator, 30 samples a corner
     - met over 30 samples a corner (see DR8)
   * - DR14
     - The output register and overrun flag had no state after reset.
     - serious
     - an active-low reset pin RSTN.
     - the Icarus reset test (row logic_reset)
     - met: 0 unknown output bits after the reset test (row logic_reset, CI 00711b3)
   * - DR15
     - A register clocked by DONE is invisible to STA.
     - serious
     - the output register clocked by valid.
     - the flow's setup and hold rows (logic_setup, logic_hold)
     - met: setup slack 0.930 ns, hold slack 0.253 ns over the slow and fast corners (CI 00711b3)
   * - DR16
     - 1.5-2 fF of wire on each of about 19 swinging nodes adds 90-120 fJ each: 440-490 fJ against 500.
     - serious
     - short wiring on every node that swings; energy measured extracted.
     - row cmp_energy on the extracted comparator at tt
     - met: 20.61 fF of wiring over vcdl's swinging nodes and 11.11 fF over pd_latch's, 409.97 fJ at tt (build/fin1 at commit 18fba77; doc/attempts/cmp_energy-extracted-8.md)
   * - DR17
     - At ss_cold, Vd = +2.1 mV, CLKC fell 3.1 ns after the first trial code: the top
       difference was +4.6 mV against a settled -3.3 mV.
     - serious
     - settle_dly counts t_settle from the later of BUSY falling and the drivers' enable
       rising (cdac exports EN, settle_dly takes it).
     - ramp prints the least time from a plate switching to the next race (row plate_race_taus)
     - met: at least 23.4 time constants (ss_cold)
   * - Case 1
     - STA does not check DEC against the VALID edge that stores it.
     - serious
     - the flow's SDC rule in flow/README.md; the circuit side measured.
     - row cmp_dec_margin; flow/sar_ctrl.sdc (dec's input delays against valid, rule in flow/README.md) in rows logic_setup and logic_hold
     - met: DEC final at least 1.28 ns before VALID; the flow meets setup (0.930 ns, worst path dec to r[4]) with dec's maximum input delay of 18.724 ns (CI 00711b3)

Review of the first-race change (DR17)
--------------------------------------

One reader checked the changed plan against the specification, by reading and hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 22 20 14

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - A time constant fitted to one plate switch understates the first trial code and the
       major carries; an error at mid-scale never reaches the 16 ramp points.
     - serious
     - the DAC deck measures the worst of the first trial code (Vd = -1.46, 0, +1.46 V) and
       the bit-9 carry, settling to 0.25 LSB, and takes its effective time constant.
     - bench dac_settle
     - met: worst case the bit-9 carry; tau 0.66-1.04 ns over the corners
   * - R2
     - The L2 inequality used t_reset's upper bound where its least value matters.
     - lesser
     - the whole-ADC benches measure the least time from a plate switching to the next race
       directly.
     - row plate_race_taus
     - met: at least 23.4 time constants
   * - R3
     - The timing budget left out the logic's 1.5 ns hops and row 4's 20 ns race: about 443 ns
       of the 500 ns low phase at ss_cold, not 315.
     - lesser
     - the budget is measured whole: conversion time at every corner.
     - row conv_time
     - met: at most 851 ns (ss_cold) against 1000
   * - R4
     - Power-up with CLK low: settle_dly's timing node starts at 0 V and races run on an
       unsampled DAC in the first period.
     - lesser
     - the benches discard the first period; the defined state at power-up comes with RSTN.
     - the ramp's first measured conversion at every corner; RSTN low for the first 0.2 us of every whole-ADC bench (benches/fixture.sp); the Icarus reset test (row logic_reset)
     - met: the first measured conversion is right at every corner; 0 unknown output bits after the reset test (row logic_reset, CI 00711b3)
   * - R5
     - A first trial code that arrives after EN rises would switch the plates inside t_settle.
     - lesser
     - none needed: the sequencer presets b to the first trial code while SMP is high.
     - rtl/sar_ctrl.sv (b = R | pointer, the pointer preset in track); edge_order
     - sound
   * - R6
     - A limit of "10 x a number from another deck" is not a fixed limit.
     - lesser
     - each bench measures the time constant it divides by in the same run.
     - benches dac_settle and ramp
     - done
   * - R7
     - Ports inserted mid-list connect TOPP to EN in any deck not updated.
     - lesser
     - EN appended at the end of cdac's and settle_dly's port lists.
     - every deck that instantiates cdac or settle_dly runs in CI
     - done

This issue's checks
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 22 20 14

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - VCM
     - The VCM generator's start-up boost had no linear conducting point, so the loop had no
       phase margin to show.
     - serious
     - a linear loop with VCM its only high-impedance node; an NMOS follower for start-up.
     - bench vcm (rows vcm_stability, vcm_startup, vcm_stability_conv)
     - met: at least 88.6 degrees in track and 70.8 in conversion; start-up at most 1.80 us (ss_cold)
   * - Crossings
     - At the crossing corners t_settle reaches 19.7 ns (sf_lv_cold) against its 15 ns budget,
       the sampling path's input-dependent resistance misses 300 Ohm at 8 of 10 corners, and
       the DR1 deck stops at sf_hv_hot.
     - lesser
     - none yet: each is a pending row with its next step.
     - make crossings (doc/crossings.md, commit 612ffd5)
     - open (pending: crossings-settle, crossings-track, crossings-dac_levels)
   * - Model and logic
     - A model that cannot see a circuit fault, and a sequencer bench that cannot see a logic
       fault, would pass a broken design.
     - serious
     - planted faults: bridge_short (cdac's bridge 3 Cu / 31 too small), caught through the
       bridge that the model's DAC deck measures; pointer_before_store (R stored at the bit
       below the one under trial).
     - signoff's faults check (bridge_short: row sndr at tt; pointer_before_store: row logic_bench)
     - both caught: bridge_short at SNDR 51.62 dB at tt, pointer_before_store at 54265 failed checks (CI 00711b3)
   * - Turn-on
     - At ss_cold 7 of 24 mismatch seeds left a boot_sw off: CB rose with SMPD while XXP was fully on.
     - serious
     - CB held at VSS until BG is up (XBOT2).
     - bench boot_on (row boot_on)
     - met: least BG - IN 1.056 V (CI 577ce46)

Third round: the parts beyond the specification
-----------------------------------------------

One reader checked the plan's new parts (the comparator redrawn for energy, the start-up trim
search, the other blocks drawn, the logic's power) against the blocks as built, by reading and
hand calculation. Each finding is planned for the part of the design named in its row.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 22 20 14

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR18
     - CLKC = SMP or DONE or SETTLED, and settle_dly runs only while cdac's EN is high: with SMP
       held high to keep the top nodes on VCM, no race of a search can start. Forcing EN high
       instead drives VREF into the input bus through the plate drivers.
     - serious
     - a CAL signal from the sequencer: BUSY and CLKC ignore SMP while CAL is high, settle_dly
       is enabled by EN or CAL, the input switches stay open and the drivers hold their code.
     - the start-up trim search: its transistor bench runs the races through the sequencer's
       RTL in d_cosim with a moving input on the pins
     - planned
   * - DR19
     - tt, raw offset +3.0 mV: trial +4 kicks VBP about 85 mV, which takes about 1 us to recover
       through the trim bias's 40 nA; races 45-90 ns later keep bit 2, and the search ends at +6
       or +7, 6-7.5 mV off.
     - serious
     - one trial code a CLK period, every trim bit changed at its start, the races at its end.
     - the start-up trim search: a bench of VBP's settling after codes 0 to 4, 3 to 4, 4 to 6
       and +0 to -4 at every corner; the search's residual on the extracted comparator
     - planned
   * - DR20
     - At power-up the IBIAS pin's 2.6 pF reaches VBN in about 3.5 us and VBP settles in 5-8 us;
       a search started at RSTN's release ends at +/-7 and leaves up to 9.5 mV.
     - lesser
     - the first race waits N CLK periods after RSTN rises, N from a power-up bench.
     - the start-up trim search: a power-up bench (every node at 0 V, VDD ramped, the IBIAS
       fixture, every corner) printing VBN's and VBP's settling, the code found and the
       residual; the datasheet states the wait
     - planned
   * - DR21
     - With each side's MSB and LSB units in one array, about 25 um of TOP metal4 facing the LSB
       node gives Cx near 1 fF: the LSB array's weight shifts by about 1.4 LSB, and an LSB
       plate's coupling Cy to TOP adds about 1.6 LSB per fF.
     - serious
     - grounded dummy units and a grounded metal4 shield between the MSB and LSB parts, no LSB
       plate wire near TOP metal, Cb = (32 Cu + Cp) / 31 - Cx from extraction, each Cy held to
       about 0.03 fF.
     - the drawn DAC: the DR1 and DR4 decks and the model on the extracted cdac
     - planned
   * - DR22
     - Raw offset +4.5 mV, a search at -40 C finds +3 with a 1.5 mV step; at 125 C the step is
       1.4-1.7 times larger and the code leaves -1.8 to -3.2 mV.
     - lesser
     - a search started between conversions by a rising edge of CALEN, without a reset.
     - the start-up trim search: a bench of the offset at a fixed code at -40, 27 and 125 C;
       the datasheet gives the temperature change after which to search again
     - planned
   * - L8
     - With noise far below the estimate both counts of the search saturate and tie.
     - lesser
     - on a tie the search keeps the successive approximation's code; the residual is
       budgeted as one step.
     - the start-up trim search: its Icarus bench with noise far smaller than the estimate
     - planned
   * - L9
     - A noise source that draws more often than once a race averages down.
     - lesser
     - one draw a race, held through it.
     - the start-up trim search's transistor bench
     - planned
   * - L10
     - The counting step could step past the trim range.
     - lesser
     - the code clamps at +/-7.
     - the start-up trim search: its Icarus bench at both ends of the range
     - planned
   * - L11
     - The logic's power target of 10 uW cannot be met with the pointer and result on valid.
     - lesser
     - the target is about 18 uW; the output register, DONE and the overrun flag through the
       kit's clock gate.
     - the sequencer's power (bench power)
     - planned
   * - L12
     - The first drawing measured 3.7 fJ a femtofarad of swinging wire, so a 420 fJ energy
       target left no room.
     - lesser
     - the target is 440 fJ extracted: <= 300 fJ on the schematic and <= 37 fF of wire.
     - row cmp_energy on the redrawn comparator; make core prints the swinging nodes' wiring
     - met: 409.97 fJ extracted, 336.94 fJ on the schematic, 31.7 fF of wiring over both cells' swinging nodes (build/fin1, build/fins at commit 18fba77)
   * - L13
     - Drawing settle_dly costs part of its 1.9 % margin on t_settle at ss_cold.
     - lesser
     - its current source resized with the drawing.
     - settle_dly drawn: rows settle_time and l2_margin on its extraction
     - planned
   * - L14
     - OVR armed during a search would flag a search as an overrun.
     - lesser
     - OVR is not armed during a search, and SMP stays high until the first CLK rise after it.
     - the start-up trim search: its Icarus bench
     - planned

Review of the comparator changed for energy
-------------------------------------------

One reader checked the changed comparator (vcdl without the precharge hold, pd_latch's HOLD
node) against the specification, by reading and by simulating the schematics and the drawn
cells at the three corners. The failing cases are the reader's; the fixes were each checked on
the extracted cells.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 22 20 14

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - C1
     - A line node that has not fired is lifted past VDD: 2.003 V on the schematic and 1.978 V
       extracted at ff_hot, against the devices' 1.98 V. The reader put the cause in the
       dummies on CLKC as CLKC rises; the peak lies instead after the decide bench's 0.35 V
       input steps in reset, through the input device's gate-drain capacitance (1.988 V on the
       redrawn vcdl; doc/design-notes.md).
     - serious
     - the precharge and the injection dummy at twice the width (0.84 um), so that the
       precharge holds the node through the step and the dummy still cancels its release.
     - row cmp_line_max (decide, the greatest voltage on AP and AN over every race and reset)
     - met: 1.957 V at ff_hot on the extracted cells (build/fin1 at commit 18fba77), for 10 fJ a decision
   * - C2
     - Near the threshold the latch leaves reset slowly, and DEC and DECB, rising together,
       pull HOLD down: VALID rises while DEC is still mid-rail.
     - serious
     - READY, pulled up through an inverter of each latch node powered from that node's buffer, rises only when DEC (or DECB) stands a threshold above its latch node; HOLD = NOT READY through a 0.42/2 tail, then VALID.
     - bench metastable (races 1 uV, 10 nV and the simulator's least step from the nominal comparator's threshold, bisected), row cmp_dec_margin_meta (at least 0.3 ns); the trim rows, whose bench reads DEC where VALID crosses VDD/2
     - met: DEC final 0.472 ns before VALID at ff_hot, 0.627 at tt, 0.935 at ss_cold (build/fin1); 0.13 ns at ff_hot with the HOLD circuit reviewed
   * - C3
     - HOLD floats high through a race and the lines' edges kick it to 2.207 V at ff_hot on the
       schematic (2.069 V at tt), over the 1.98 V of VALID's gates.
     - serious
     - HOLD = NOT READY, a static inverter, and VALID from one 0.42/0.3 pfet with no node between series devices; no node of pd_latch floats. A 0.42/0.5 nfet's gate (about 2 fF) on DECB, so that QB's rise in reset does not kick DECB and READY past 1.98 V.
     - row cmp_latch_max (decide, the greatest voltage on pd_latch's nodes that drive gates)
     - met: 1.96524 V at ff_hot on the drawn, extracted cell with DECB's load (decide, CI 21826ed); HOLD 1.948 V (build/fin1) against 2.149 V on the drawn HOLD circuit; DECB had reached 1.985 V and READY 1.980 V with no load on DECB (build/lmax)
   * - C4
     - VALID's 10-90 % edge is 0.97 ns at ff_hot, while the flow times the sequencer with 0.2 ns
       input edges.
     - lesser
     - the SDC's input transition on valid and dec from the decide bench's slowest edges, and
       the flow run again.
     - bench flow (make flow; setup and hold slack of the routed sequencer)
     - fixed in the flow: setup slack 0.040 ns, hold slack 0.251 ns with VALID's 1.595 ns and DEC's 1.184 ns edges at ss_cold (make flow at commit 0902f9b); busy and b now come 0.6 ns later, and with those delays the ramp at tt reads 1.22 LSB in CI 4dd92a6 (open: pending ramp_typ, held_typ)
   * - C5
     - The trim's seven steps may not cover a raw offset at a corner.
     - lesser
     - none needed beyond the steps as sized.
     - row trim_cover over 30 samples at each corner
     - met: at least 5.05 mV of cover (ss_cold sample 21), steps at most 2.32 mV and every sample monotonic over the 90 samples of CI 4dd92a6
   * - C6
     - Thin margins: the lift on the line nodes, the energy against 500 fJ and the noise against
       500 uV at ff_hot.
     - lesser
     - each is a row, judged on the extracted cells.
     - rows cmp_line_max, cmp_energy, cmp_noise
     - met, each a row: 1.957 V against 1.98, 409.97 fJ against 500 (target 440), 484.8 uV against 500 at ff_hot (build/fin1)
