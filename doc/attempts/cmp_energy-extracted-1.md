# cmp_energy on the extracted comparator, attempt 1: the first drawn vcdl

layout/vcdl.tcl as first drawn: the 2 x 2 quad of w=2 l=2 fingers, each line's precharge,
dummy and trim units hung off one metal1 line node, the line inverters and the tail-stop NOR
beside each line, the delay chain under line P. DRC 0, LVS match, AP 6.79 fF and AN 6.81 fF of
wiring. Energy per decision at tt, vcdl extracted and pd_latch schematic: 544 fJ with the
fixed 16 ns bit clock of the energy bench then in the tree, 530 fJ in the self-timed loop
(benches/energy.sp of commit fb7290e and later), against 500. Zeroing the wiring of each group in
the extracted netlist: the delay chain (X1, X2, PG, NPG, K3) 49 fJ, the line outputs 35 fJ, the
tail-stop NOR (BOTH 9.5 fF, BQ1 7.9 fF) 53 fJ. Moving the NOR to the axis lengthened CP and CN and
gave 530 fJ on the fixed bit clock.
