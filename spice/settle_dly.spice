* settle_dly: current-starved inverter delay for the DAC's settling time.
*
* IN high: X precharged to VDD, OUT high. IN falls: X discharges through a mirror of the IBIAS
* diode (VBN) and OUT falls when X crosses the detector's threshold, t_settle later
* (t ~ C_X (VDD - V_trip) / I). IN rises: X is pulled up at once and OUT rises within ~0.5 ns.
* No static current: the starved branch is switched by INB and stops when X reaches VSS.
.subckt settle_dly VDD VSS VBN IN OUT

*** INB = NOT IN; minimum inverter
XIBN INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIBP INB IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

*** timing node X
* precharge while IN is high: the fast (reset) edge
XPC X INB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* switch: the starved branch conducts only while IN is low
XSW X INB N1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* starving source: 1.22 x the diode's W/L at IBIAS 0.3 uA, sized for t_settle ~ 9 ns at tt (8.99 ns
* in README's run; 5-15 ns budget); L = 2 for a flat current while X falls
XCS N1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.22 l=2 ad=0.3538 as=0.3538 pd=3.02 ps=3.02

*** detector: long L keeps crowbar current on the slow ramp to ~1 uA; its gates are most of C_X
XDTN Y X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDTP Y X VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

*** output inverter, minimum: drives the sequencer's input
XOUN OUT Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOUP OUT Y VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends settle_dly
