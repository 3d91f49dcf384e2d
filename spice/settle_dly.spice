* settle_dly
.subckt settle_dly VDD VSS VBN IN OUT EN

* run = NOR(IN, not EN): high only while IN is low and EN is high
XENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XRPA RS IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XRPB RUN ENB RS VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XRNA RUN IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XRNB RUN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* timing node X: precharged while RUN is low, starved discharge while it is high; one gate
* for both, so t_settle is the same from IN falling and from EN rising
XPC X RUN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the fast edge
XSW X RUN N1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: far stronger than XCS
XCS N1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=2 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ 0.9 x the diode's W/L: t_settle ~ 12 ns at tt, ten of the DAC's worst time constants; l = 2 for a flat current

* detector: long, so the slow ramp on X draws little crowbar current; its gates are most of C_X
XDTN Y X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long
XDTP Y X VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long

* output inverter
XOUN OUT Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: drives one logic input
XOUP OUT Y VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum

* wire loads
CWX X VSS 0.5f $ 5 um met1 from the switch to the detector, 0.1 fF/um
.ends settle_dly
