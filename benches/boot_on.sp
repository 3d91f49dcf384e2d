boot_on: boot_sw turns on at every track start, both sides, after a hold phase
* boot_sw and cdac as spice/partdsar.spice wires them, with its wire estimates on these nodes;
* SMP and B9..B0 come from the kit's buf_2, as the sequencer's output cells. Run with mismatch
* (samples): the turn-on is a race that a mismatch draw can lose. ngspice draws mismatch in the
* order of the devices, so the twelve output cells, CLKC's included, come first: each seed then
* draws boot_sw's devices as in the deck that found seeds 9 and 21 losing the race.
.include spice/boot_sw.spice
.include spice/cdac.spice

* inputs: mid-scale (x = 511.4), then each side near the top of its range (x = 1020, x = 3),
* each changed 10 ns into the hold phase before its track phase
.param lsb = {3/1024}
.param dm = {(511.4 - 512) * lsb}
.param dp = {(1020 - 512) * lsb}
.param dn = {(3 - 512) * lsb}
Vd vd 0 PWL(0 {dm} 310n {dm} 311n {dp} 710n {dp} 711n {dn})
Bvp vinp_src 0 V = 0.75 + v(vd) / 2
Bvn vinn_src 0 V = 0.75 - v(vd) / 2
.include benches/fixture.sp

* SMP low for 100 ns, then three periods of 200 ns track and 200 ns hold: the race is decided
* in the first nanoseconds of track, and a switch that lost it has BG near 0 throughout
Vsmp smp_src 0 PULSE(0 {vdd} 100n 1.25n 1.25n 198.75n 400n)
* the first trial code 1000000000 through conversion and track; CLKC high
Vhi hi 0 {vdd}
XOSMP smp_src VSS VSS VDD VDD SMP sky130_fd_sc_hd__buf_2
XOB9 hi VSS VSS VDD VDD B9 sky130_fd_sc_hd__buf_2
XOB8 VSS VSS VSS VDD VDD B8 sky130_fd_sc_hd__buf_2
XOB7 VSS VSS VSS VDD VDD B7 sky130_fd_sc_hd__buf_2
XOB6 VSS VSS VSS VDD VDD B6 sky130_fd_sc_hd__buf_2
XOB5 VSS VSS VSS VDD VDD B5 sky130_fd_sc_hd__buf_2
XOB4 VSS VSS VSS VDD VDD B4 sky130_fd_sc_hd__buf_2
XOB3 VSS VSS VSS VDD VDD B3 sky130_fd_sc_hd__buf_2
XOB2 VSS VSS VSS VDD VDD B2 sky130_fd_sc_hd__buf_2
XOB1 VSS VSS VSS VDD VDD B1 sky130_fd_sc_hd__buf_2
XOB0 VSS VSS VSS VDD VDD B0 sky130_fd_sc_hd__buf_2
XOCLKC hi VSS VSS VDD VDD CLKC sky130_fd_sc_hd__buf_2

xbp VDD VSS SMPD VINP SBP BGP boot_sw
xbn VDD VSS SMPD VINN SBN BGN boot_sw
xdac VDD VSS VREF SMP B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 SBP SBN BGP BGN SMPD TOPP TOPN EN cdac
* the comparator in reset, as its input capacitance (row cmp_cin's 35 fF at ss_cold): it holds
* no device that boot_sw's turn-on depends on
CCP TOPP VSS 35f
CCN TOPN VSS 35f

* wire loads of spice/partdsar.spice
CWTP TOPP VSS 9f $ 60 um met2 from cdac to the comparator, 0.15 fF/um
CWTN TOPN VSS 9f $ same as CWTP
CWTT TOPP TOPN 3f $ the same 60 um pair, 0.05 fF/um between them
CWCK CLKC VSS 18f $ 120 um met2, 0.15 fF/um
CWB9 B9 VSS 23f $ 150 um met2 to cdac's drivers, 0.15 fF/um
CWB8 B8 VSS 23f $ same as CWB9
CWB7 B7 VSS 23f $ same as CWB9
CWB6 B6 VSS 23f $ same as CWB9
CWB5 B5 VSS 23f $ same as CWB9
CWB4 B4 VSS 23f $ same as CWB9
CWB3 B3 VSS 23f $ same as CWB9
CWB2 B2 VSS 23f $ same as CWB9
CWB1 B1 VSS 23f $ same as CWB9
CWB0 B0 VSS 23f $ same as CWB9
CWSM SMP VSS 23f $ 150 um met2 to cdac, 0.15 fF/um
CWEN EN VSS 12f $ 80 um met2 from cdac to settle_dly, 0.15 fF/um
CWSD SMPD VSS 24f $ 2 x 80 um met2 from cdac to both boot_sw, 0.15 fF/um
CWSP SBP VSS 6f $ 40 um met2 from boot_sw's output to cdac's bus, 0.15 fF/um
CWSN SBN VSS 6f $ same as CWSP
CWGP BGP VSS 6f $ 40 um met2 from boot_sw's boosted gate to cdac, 0.15 fF/um
CWGN BGN VSS 6f $ same as CWGP

.save v(SMP) v(SMPD) v(VINP) v(VINN) v(BGP) v(BGN) v(half)
+ v(xbp.ct) v(xbp.cb) v(xbp.x) v(xbn.ct) v(xbn.cb) v(xbn.x)
.control
* Steps of 0.05 ns at most: coarser steps decide the race at track start either way.
tran 0.05n 1120n 0 0.05n
let vh = v(half)[0]
let bp = v(BGP) - v(VINP)
let bn = v(BGN) - v(VINN)
* each track phase from 20 ns after SMPD rises to SMPD's fall: a switch that turns on has
* its boost by then, and one that lost the race has BG near 0
meas tran ts1 when v(SMPD)=$&vh rise=1
meas tran ts2 when v(SMPD)=$&vh rise=2
meas tran ts3 when v(SMPD)=$&vh rise=3
meas tran te1 when v(SMPD)=$&vh fall=1
meas tran te2 when v(SMPD)=$&vh fall=2
meas tran te3 when v(SMPD)=$&vh fall=3
let w = vector(6)
let w[0] = ts1 + 20n
let w[1] = te1
let w[2] = ts2 + 20n
let w[3] = te2
let w[4] = ts3 + 20n
let w[5] = te3
let b = vector(6)
let k = 0
while k < 3
  let t1 = w[2*k]
  let t2 = w[2*k+1]
  meas tran bmin min bp from=$&t1 to=$&t2
  let b[2*k] = bmin
  meas tran bmin min bn from=$&t1 to=$&t2
  let b[2*k+1] = bmin
  let k = k + 1
end
* raw data for the record (not figures): the least boost of each phase, p side then n side
let q1 = b[0]
let q2 = b[1]
let q3 = b[2]
let q4 = b[3]
let q5 = b[4]
let q6 = b[5]
echo "raw boost in track, p and n side: mid-scale $&q1 $&q2, p near top $&q3 $&q4, n near top $&q5 $&q6"
let boost_min_v = vecmin(b)
print boost_min_v
.endc
.end
