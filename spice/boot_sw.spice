* boot_sw: bootstrapped NMOS sampling switch (one per side of the ADC).
* IN -> OUT (the sampling bus, 32 Cu of bottom plates) while SMPD is high.
* Its boosted gate BG is exported: the cdac plate input switches run on it.
*
* Topology (Abo and Gray style):
*   hold  (SMPD low):  CT charged to VDD by XCHG1/XCHG2, CB held at VSS by XBOT,
*                      BG pulled down into CB through the cascode XCAS (gate at
*                      VDD) and XDIS: staged turn-off, BG up to IN + boost never
*                      lands on one device, and BG never falls below CB.
*   track (SMPD high): XXN1 pulls X to CB, XTOP connects CT to BG, BG rises,
*                      XBIN lifts CB to IN, so BG = IN + boost.
* Boost is set by charge sharing between CBOOST and the BG load (main switch,
* the 13.4 um of cdac plate switches, local gates): 0.78 VDD at tt, 0.68 at ff_hot, which keeps
* it under 0.85 VDD at ff_hot and every Vgs, Vgd, Vds under 1.98 V.
* XTOP and XXP sit in a well at CT (the highest of their nodes in both phases); XCHG1/2
* in the switched well NW = max(VDD, CT); every NMOS body is VSS.
* Starting with SMPD low charges CBOOST first (benches discard the first period).

.subckt boot_sw VDD VSS SMPD IN OUT BG

* SMPD inverter: SMPB drives the hold devices XBOT and XDIS
XINVP SMPB SMPD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x the NMOS for a balanced edge
XINVN SMPB SMPD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stiff: holds SMPB within 0.05 V of a rail while CB kicks it

* Main switch: 170 ohm at IN = 1.5 V, 114 ohm at IN = 0 (ss_cold, track_res.sp)
XMAIN OUT BG IN VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sampling path budget (DR6)

* Boost capacitor: 2 fF/um2 x 9.15 x 9.15 = 167 fF, ~4x the BG load: boost ~0.8 VDD, < 0.85 VDD at ff_hot
XCBOOST CT CB sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* Charges CT to VDD in hold: two PMOS in series, both on when BG = SMPD = 0. In track CT is
* IN + boost, above VDD at high IN (XCHG1, gate BG = CT, is off) and below VDD at low IN,
* since the boost is < 0.85 VDD (XCHG2, gate SMPD = VDD, is off). A single PMOS on BG leaks
* CT up to VDD at low IN (it did: boost 0.95 VDD at ff_hot). Their well NW is max(VDD, CT).
XCHG2 chm SMPD VDD NW sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair ~ w=1: recharges 200 fF in a few ns
XCHG1 CT BG chm NW sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XCHG2
* Well switch: NW to VDD while CT < VDD - |Vtp|, to CT while CT > VDD + |Vtp|
XW1 NW CT VDD NW sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: charges only the well
XW2 NW VDD CT NW sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: charges only the well
* Holds CB at VSS in hold
XBOT CB SMPB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ CB must follow BG down: CT - BG stays near the boost
* Lifts CB to IN in track (gate BG, Vgs = boost)
XBIN CB BG IN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ CB follows IN, only charges CBOOST bottom
* Holds CB at IN from the first instant of track (gate SMPD): without it CB floats while
* CT charges BG and is pushed ~0.5 V below VSS, and X, IN and the bus with it (DR9)
XBIN2 CB SMPD IN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stops the dip; no stronger, or at IN = 1.5 it lifts CT faster than XTOP lifts BG

* Connects CT to BG in track (gate X = CB = IN, Vsg = boost)
XTOP BG X CT CT sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ BG follows CT closely (CT - BG < 1.98 V while CB rises)
* X to CT in hold (gate BG = 0): keeps XTOP off
XXP X BG CT CT sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds X at CT against the kick of BG falling (else XTOP stays on)
* X to CB at the start of track (gate SMPD)
XXN1 X SMPD CB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers XXP about 5:1 at track start
* X held at CB through track (gate BG, Vgs = boost)
XXN2 X BG CB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds a small node

* Staged turn-off: the cascode XCAS (gate at VDD), then XDIS on SMPB, discharge BG into CB,
* which XBOT takes to VSS: BG never falls below CB, so CT - BG stays at most the boost
* (a path to VSS lets BG fall faster than CB and puts IN + boost, ~3 V, across XTOP).
* Node Y never exceeds VDD - Vth, so XCAS sees at most BG - Y across it.
XCAS BG VDD Y VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ BG below Vth within ~1 ns at IN = 0 (DR10)
XDIS Y SMPB CB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same width as XCAS

.ends boot_sw
