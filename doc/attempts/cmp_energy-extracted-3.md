# cmp_energy on the extracted comparator, attempt 3: circuit changes on the extracted netlist

On the redrawn vcdl's extracted netlist (attempt 2), each tried alone, energy at tt against
549.8 fJ: the BOTH NOR's pfets at w=0.84 (+2.5 fJ), the second inverters' nfets at w=0.84
(+9.5 fJ), the first inverters at l=1 (+10 to +26 fJ), the first inverters at l=0.15 (-12 fJ,
rejected: it nearly doubles the trip spread), the tail-stop NOR or all line inverters moved to
the axis (556 and 549 fJ). Zeroing wiring by group: all of vcdl's wiring costs 229 fJ over a
321 fJ floor: PG and NPG 54 fJ, X1, X2 and K3 36 fJ, CP and CN 65 fJ, the BOTH NOR group 39 fJ,
AP and AN 35 fJ. Next: a floorplan with each first inverter at the quad's end of its line and
the other inverters, the NOR and the delay chain under the quad, so that no swinging node spans
the cell.
