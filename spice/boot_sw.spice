* boot_sw
.subckt boot_sw VDD VSS SMPD IN OUT BG

* SMPD inverter: SMPB drives the hold devices XBOT and XDIS, and SMPBD's delay
XINVP SMPB SMPD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x the NMOS for a balanced edge
XINVN SMPB SMPD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stiff: holds SMPB within 0.05 V of a rail while CB kicks it

* main switch
XMAIN OUT BG IN VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 170 ohm at IN = 1.5 V, 114 ohm at IN = 0 (ss_cold)

* boost capacitor
XCBOOST CT CB sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ 167 fF, ~4x the BG load: boost ~0.8 VDD, < 0.85 VDD at ff_hot

* CT charged to VDD in hold by two PMOS in series. In track CT is IN + boost: above VDD at
* high IN, where XCHG1 (gate BG = CT) is off, and below it at low IN, where XCHG2 (gate SMPD)
* is off. One PMOS on BG leaked CT up to VDD at low IN. Their well NW is max(VDD, CT).
XCHG2 chm SMPD VDD NW sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair ~ w=1: recharges 200 fF in a few ns
XCHG1 CT BG chm NW sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XCHG2
* well switch
XW1 NW CT VDD NW sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: charges only the well
XW2 NW VDD CT NW sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: charges only the well

* CB: VSS in hold and for the first nanoseconds of track, then IN. XBOT2 holds CB at VSS until BG
* is up, so that CT stays near VDD while XXN1 pulls X down against XXP. A CB that rises with
* SMPD lifts CT, turns XXP (gate BG, still 0) fully on and starves XXN1, and a mismatch draw
* then leaves the switch off for the whole track phase. While CB is held, XBIN draws current
* from a high IN: 1.5 V behind 1 kOhm dips to about 1.0 V for a few ns.
XBOT CB SMPB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ CB must follow BG down: CT - BG stays near the boost
XBOT2 CB SMPBD VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2x XBOT: CT's charge flowing to BG pushes CB 0.08 V below VSS at ff_hot (0.12 V at w = 3, 2.0 V gate to drain)
XBIN CB BG IN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ CB follows IN, only charges CBOOST's bottom

* SMPBD: SMPB with its fall delayed, so that XBOT2 lets CB go 0.84 ns (ff_hot) to 2.1 ns (ss_cold)
* after SMPD rises, at least 0.68 ns after BG has passed 1 V. A long pfet charges dl1 and its
* capacitor slowly, a short nfet empties them at once, and a short inverter turns dl1's ramp
* into an edge. Long inverters alone were kicked by their inputs' edges to 2.2 V at ff_hot.
XDL1P dl1 SMPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: sets the delay with XCDL
XDL1N dl1 SMPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: the fast edge
XCDL dl1 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF, ten times XDL1P's gate: SMPB's edges barely move dl1
XDL2P SMPBD dl1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x the NMOS for a balanced edge
XDL2N SMPBD dl1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds SMPBD at VSS against CB's rise through XBOT2's 6 um gate

* CT to BG in track
XTOP BG X CT CT sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ BG follows CT closely (CT - BG < 1.98 V while CB rises)
XXP X BG CT CT sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds X at CT against the kick of BG falling (else XTOP stays on)
XXN1 X SMPD CB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers XXP about 5:1 at track start, with CB held at VSS
XXN2 X BG CB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds a small node

* Staged turn-off: BG discharges through the cascode XCAS and XDIS into CB, which XBOT takes
* to VSS, so BG never falls below CB. A direct path to VSS lets BG fall faster than CB and puts
* IN + boost, about 3 V, across XTOP.
XCAS BG VDD Y VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ BG below Vth within ~1 ns at IN = 0
XDIS Y SMPB CB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same width as XCAS

* wire loads
CWBG BG VSS 3f $ 20 um met1 from XTOP to the main switch and XCAS, 0.15 fF/um
CWCT CT VSS 1.5f $ 10 um met1 from the boost capacitor to XTOP and XCHG1, 0.15 fF/um
CWCB CB VSS 1.5f $ 10 um met1 from the boost capacitor to XBOT and XBIN, 0.15 fF/um
.ends boot_sw
