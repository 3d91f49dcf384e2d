* vcdl: two current-starved voltage-controlled delay lines with a signed PMOS trim.
*
* Each line: a precharged node (AP, AN) that CLKC falling lets discharge through its input
* device, then three inverters to a rising output (OUTP, OUTN). The two input devices share one
* switched tail, a mirror of IBIAS, so each line's discharge current is set by its input (the
* pair splits the tail: the higher input takes more and fires first) and scales with IBIAS;
* the pair's common source also rejects the DAC's common mode. At full scale the loser's input
* device is off and that line may never fire (pd_latch never waits for it).
* CLKC high: AP, AN precharged to VDD, tail switched off, OUTP = OUTN = 0 (no node floats:
* the tail source S is held by the pair, M by the tail source).
* Trim: three binary PMOS sources (4:2:1 unit instances) on each line, biased from a copy of
* IBIAS; bit k's sources on AP (TRIM3 = 0) or AN (TRIM3 = 1) are on when TRIMk = 1. An on unit
* slows its line, by its current (~20 nA) and, more, by its inverted channel, whose charge the
* line must take as the unit leaves triode (the step is ~4x what the current alone gives, and
* grows with the unit's gate area); both scale with the number of on units. 0000 and 1000 are
* both zero trim.
* IBIAS (0.3 uA nominal) sinks into the one diode XMD; VBN is its RC-filtered gate voltage.
.subckt vcdl VDD VSS IBIAS CLKC INP INN TRIM3 TRIM2 TRIM1 TRIM0 VBN OUTP OUTN

*** bias
* the IBIAS diode; 0.3 uA puts it in moderate inversion (VBN ~ 0.6 V)
XMD IBIAS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* always-on series device (~100 kOhm): with XCB it filters race kicks off VBN and the pin
XMF IBIAS VDD VBN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* VBN decoupling, 15 x 15 um = 0.46 pF: the race's kick through the tail stays a few mV
XCB VBN VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15

*** clock. CLKCB high = tail on. PG (precharge gate) rises ~0.7 ns after CLKC falls and falls
*** at once when CLKC rises: at a race start the tail turns on first and S settles while the
*** precharge still holds the line nodes at VDD, so the channel charge of the input devices
*** (the kit's 40/60 split) cannot lift a line node above VDD, where the trim pull-ups would
*** conduct backwards and speed the line they should slow
XMCKN CLKCB CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2x the nfet: about equal edges into the tail switch
XMCKP CLKCB CLKC VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* delay: X1 rises slowly (long-L pfet) after CLKC falls; X2 falls once X1 crosses
XK1P X1 CLKC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK1N X1 CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* skewed: sharp fall, weak long pfet for the reset edge (limits crowbar on the X1 ramp)
XK2N X2 X1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK2P X2 X1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* PG = NOR(CLKC, X2); pfet stack 2x
XK3A PG CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK3B PG X2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK3C K3 X2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XK3D PG CLKC K3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* NPG = NOT PG, for the injection dummies
XK4N NPG PG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK4P NPG PG VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

*** tail gate TG = NOR(CLKC, BOTH), BOTH = NOR(CP, CN): the tail stops once both lines have
*** fired, so neither line node nor S is dragged to VSS in the rest of the race (at 1.5 mV that
*** saves ~0.3 V on each line and ~0.1 V on S, whose ~95 fF the lines recharge from VDD in
*** reset). Both have fired, so both first inverters are past their trip: no half-way state.
*** At full scale the loser never fires and the tail runs until CLKC rises, as before.
*** Minimum devices, the pfet stacks too (TG and BOTH each swing once a race).
XBT1N BOTH CP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBT2N BOTH CN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBT1P BQ1 CP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBT2P BOTH CN BQ1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG1N TG CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG2N TG BOTH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG1P TQ1 CLKC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG2P TG BOTH TQ1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

*** input pair and switched tail
* tail source: 20 x the diode (6 uA in a race at IBIAS 0.3 uA); 10 um2, so its channel charge
* kicks VBN little
XMT M VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* tail switch: on only in a race until both lines have fired (TG below); ~20 mV drop at 6 uA
XMS S TG M VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input devices: 8 um2 each (Vth sigma 1.2 mV, pair 1.7 mV); W = 4 keeps the line node small;
* W/L = 2 gives gm/Id ~ 15 at 3 uA
XM1 AP INP S VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 AN INN S VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* precharge: resets a ~12 fF line node in well under 1 ns at ss_cold
XMPP AP PG VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPN AN PG VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* injection dummies (source = drain = line node, gate NPG, half the precharge): cancel the
* precharge's turn-off charge, which would lift the line node ~50 mV
XMDP AP NPG AP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDN AN NPG AN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

*** line P: AP falls slowly -> BP rises -> CP falls -> OUTP rises
* first inverter L = 0.5: few uA of crowbar on the slow ramp, trip sigma ~ 7 mV, 3.5 fF on AP
XI1PN BP AP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1PP BP AP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum inverters (pfet = nfet width: half the load of a 2:1 inverter) sharpen the edge for
* the latch; the rising OUT edge is the one that matters and two stages give it
XI2PN CP BP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2PP CP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3PN OUTP CP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3PP OUTP CP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

*** line N: the same
XI1NN BN AN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1NP BN AN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2NN CN BN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2NP CN BN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3NN OUTN CN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3NP OUTN CN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

*** trim bias: a copy of IBIAS into a PMOS diode, so the pull-ups track the tail
* W/L 0.024 against the diode's 0.5: ~37-48 nA static over the corners at IBIAS 0.3 uA (bench)
XMTB VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=17.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* PMOS diode of two unit instances (matched to the units, no m=): a unit carries 1/2 of the
* bias (~20 nA at tt), which with the channel charge of a 0.42/2 unit gives a step of ~1.5 mV
* at tt (a three-unit diode gave ~1.25 mV and left ss_cold's range 0.14 mV over its raw offset;
* 0.42/3 units gave ~2.1 mV, 0.42/8 ~7 mV: the step grows with the unit's area)
XMPB1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* VBP decoupling to VDD, 10 x 10 um = 0.23 pF: VBP is a ~1 MOhm node; without it the race kicked
* it through the on units' gate-drain capacitance, so a bit's weight depended on the other bits
XCBP VBP VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10

*** trim current sources: each line carries its own 1 + 2 + 4 unit instances (no m=), their drains
*** always on the line node, so both lines see the same capacitance at every code; a bit is
*** switched at the units' gates (VBP = on, VDD = off)
XUP0A AP GP0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUP1A AP GP1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUP1B AP GP1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUP2A AP GP2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUP2B AP GP2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUP2C AP GP2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUP2D AP GP2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUN0A AN GN0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUN1A AN GN1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUN1B AN GN1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUN2A AN GN2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUN2B AN GN2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUN2C AN GN2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUN2D AN GN2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*** gate selectors: a transmission gate passes VBP when selected (NS low, S high), a pull-up holds
*** the gate at VDD otherwise (S low). One device of each pair is always off in series between
*** VDD and VBP: at l = 0.15 each leaked ~5 nA into VBP at ff_hot (30 nA of the 37 nA bias, and
*** a different device at each code: the non-monotonic trim), so the pfets are l = 1 (< 1 pA)
*** and the nfet l = 0.5. The nfet is there because a pfet alone does not pass VBP at ss_cold
*** (VBP ~0.6 V, under its threshold: the gate floated); the pfet passes it at ff_hot (VBP ~1.1 V).
XGP0A GP0 NSP0 VBP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGP0N GP0 SP0 VBP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGP0B GP0 SP0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGP1A GP1 NSP1 VBP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGP1N GP1 SP1 VBP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGP1B GP1 SP1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGP2A GP2 NSP2 VBP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGP2N GP2 SP2 VBP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGP2B GP2 SP2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGN0A GN0 NSN0 VBP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGN0N GN0 SN0 VBP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGN0B GN0 SN0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGN1A GN1 NSN1 VBP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGN1N GN1 SN1 VBP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGN1B GN1 SN1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGN2A GN2 NSN2 VBP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGN2N GN2 SN2 VBP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGN2B GN2 SN2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

*** trim decode (static logic, minimum): NSPk = NAND(TRIMk, NOT TRIM3), NSNk = NAND(TRIMk, TRIM3),
*** S = NOT NS
XSGN SGB TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSGP SGB TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP0A NSP0 TRIM0 DMP0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP0B DMP0 SGB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP0C NSP0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP0D NSP0 SGB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP0E SP0 NSP0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP0F SP0 NSP0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP1A NSP1 TRIM1 DMP1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP1B DMP1 SGB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP1C NSP1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP1D NSP1 SGB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP1E SP1 NSP1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP1F SP1 NSP1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP2A NSP2 TRIM2 DMP2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP2B DMP2 SGB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP2C NSP2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP2D NSP2 SGB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP2E SP2 NSP2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP2F SP2 NSP2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN0A NSN0 TRIM0 DMN0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN0B DMN0 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN0C NSN0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN0D NSN0 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN0E SN0 NSN0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN0F SN0 NSN0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN1A NSN1 TRIM1 DMN1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN1B DMN1 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN1C NSN1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN1D NSN1 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN1E SN1 NSN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN1F SN1 NSN1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN2A NSN2 TRIM2 DMN2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN2B DMN2 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN2C NSN2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN2D NSN2 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN2E SN2 NSN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN2F SN2 NSN2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends vcdl
