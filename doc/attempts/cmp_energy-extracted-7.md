# cmp_energy on the extracted comparator, attempt 7: vcdl redrawn for less wire

## What was changed

Commit cbf4c92 (the integration branch's copy of 22ba563), against attempt 6, in layout/vcdl.tcl
alone. The quad's fingers share S in two rows, with AP and AN crossing once in the gap between
them; the swinging nodes run in li1 strips without metal where they can; the keeper sits over
the quad; each line's precharge, PG inverter, dummy and first inverter stand in one column beside
the quad; the trim columns sit on the line node's own level; the tail gate's stack lies within
its own rows. Area 3485.8 um2 (3925.8 before).

## Wiring

Extracted wiring on the swinging nodes (coremeas::net_caps on build/de1/netlists/vcdl.spice, the
netlist of the decide and energy run below), fF:

| AP | AN | BP | BN | CP | CN | OUTP | OUTN | S | M | TG | TX | TY | PGP | PGN | sum |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 3.56 | 3.53 | 2.35 | 2.36 | 0.61 | 0.60 | 0.70 | 0.66 | 1.62 | 1.33 | 1.37 | 0.14 | 0.46 | 0.56 | 0.56 | 20.40 |

AP - AN = 0.03 fF; target 25 fF, met. pd_latch 10.51 fF. `make core-signoff`: DRC 0, LVS match,
the planted fault caught, SIGNOFF PASS (build/core).

## Energy and rows

`signoff sim signoff/partdsar.toml decide energy --corner tt,ss_cold,ff_hot -j 2 --out build/de1`:

| figure | value | where |
|---|---|---|
| cmp_energy | 395.06 fJ | tt (521.43 at ff_hot) |
| cmp_line_max | 1.988 V, missed (limit 1.98) | ff_hot |
| cmp_decision | 6.547 ns | ss_cold |
| cmp_valid_fullscale | 4.640 ns | ss_cold |
| cmp_dec_margin | 0.477 ns | ff_hot |
| cmp_reset | 1.771 ns | ss_cold |

The energy at ss_cold gave no value: the bench's input, toggled at each VALID between +1.5 and
-1.5 mV, was decided the wrong way in one first race of a conversion, so DEC rose nine times and
not ten in the two measured periods. The 440 fJ target is met; the line node's peak over VDD
rose with the lower wiring, since less capacitance takes the input pair's kick as the top nodes
step in reset (attempt 8).
