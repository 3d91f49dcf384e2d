.subckt pd_latch VDD VSS INP INN DEC VALID

*** cross-coupled NAND2 pair, matched halves
* all minimum: the least load on the lines and on Q and QB
XQNA Q INP QN1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQNB QN1 QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQPA Q INP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQPB Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBNA QB INN BN1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBNB BN1 Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBPA QB INN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBPB QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

*** output buffers: DEC from Q, and DECB from QB so that both latch nodes see one load
* minimum: the least load on Q; DEC's slower edge is covered by READY's threshold and HOLD's tail
XODN DEC Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XODP DEC Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, as DEC's
XOBN DECB QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOBP DECB QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42/0.5 gate on VSS's channel, about 2 fF while DECB is high: QB's fast rise in the reset after
* a race that line N won kicks DECB through the buffer's gate, and READY with it, to 1.985 and
* 1.980 V at ff_hot with no load (1.962 and 1.967 V with an ideal 2 fF in the extracted netlist,
* 1.965 V at most drawn); 5 fF would move the offset at trim 0000 from 0.58 to 0.77 mV at ff_hot
XCDB VSS DECB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

*** READY: high once the latch has resolved
* Each pull-up is an inverter of a latch node powered from its buffer's output, so it conducts
* only when DEC stands a threshold above Q (or DECB above QB). A latch still resolving holds
* both near mid-rail and READY low; in reset both latch nodes are high and the stack pulls it down.
* minimum: the least load on Q and on DEC
XRPA READY Q DEC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, as XRPA
XRPB READY QB DECB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, two in series: the reset takes 1.3 ns at ss_cold, inside its 3 ns
XRNB READY QB RN1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, as XRNB
XRNA RN1 Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

*** HOLD = NOT READY, driven both ways, so no node floats above VDD
* minimum: the least load on READY
XHP HOLD READY VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, as XHP
XHN HOLD READY HN1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42/2, its gate tied to VDD: HOLD falls slower, so DEC is final 0.47 ns ahead of VALID at
* ff_hot in a race at the threshold (0.24 ns with a minimum tail), and no gate switches for it
XHNT HN1 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

*** VALID = NOT HOLD, into the sequencer's clock buffer, flop and ~18 fF of wire
* 0.42/0.3: VALID's edge, slower than DEC's, is the rest of the margin; one long pfet in place of
* two in series leaves no node between them for HOLD's rise to lift above VDD
XVP VALID HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum: VALID falls within 1.3 ns of CLKC rising at ss_cold, inside the 3 ns reset
XVN VALID HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pd_latch
