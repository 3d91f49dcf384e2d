# cmp_energy on the extracted comparator, attempt 8: the line node held through input steps, and VALID after the latch resolves

## What was changed

Against attempt 7, two fixes from the review of the changed comparator (doc/design_review.rst,
C1 to C3), each at a cost in energy:

- vcdl (commit e730505): the precharge devices and the injection dummies at w = 0.84, so that the
  line nodes stay under 1.98 V when the top nodes step in reset (attempt 7 gave 1.988 V at
  ff_hot). The layout keeps its floorplan; the two devices grow away from the quad.
- pd_latch (commit 3be463d): VALID from READY, which rises only once DEC or DECB stands a
  threshold above its latch node, through HOLD = NOT READY with a 0.42/2 tail, and one 0.42/0.3
  pfet to VALID. HOLD and every other node are driven both ways. Redrawn in two tiers,
  54.9 um2.

## Wiring

Extracted wiring on the swinging nodes of the run below (build/fin1/netlists), fF:

| AP | AN | BP | BN | CP | CN | OUTP | OUTN | S | M | TG | TX | TY | PGP | PGN | sum |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 3.67 | 3.64 | 2.34 | 2.35 | 0.61 | 0.60 | 0.70 | 0.66 | 1.62 | 1.33 | 1.37 | 0.14 | 0.46 | 0.57 | 0.57 | 20.61 |

| INP | INN | Q | QB | QN1 | BN1 | DEC | DECB | READY | RN1 | HOLD | HN1 | VALID | sum |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.70 | 0.69 | 2.01 | 2.01 | 0.14 | 0.13 | 1.11 | 1.17 | 1.29 | 0.12 | 1.05 | 0.09 | 0.61 | 11.11 |

Both within their targets (25 and 12 fF); AP - AN = 0.030 fF. `make core-signoff`: DRC 0, LVS
match for both cells, the planted pd_latch fault caught, SIGNOFF PASS (build/cs.log).

## Energy and rows

`signoff sim signoff/partdsar.toml decide metastable energy noise cin --corner tt,ss_cold,ff_hot
-j 4 --out build/fin1` at commit 18fba77, and `... trim --corner tt,ss_cold,ff_hot --samples 0`
(build/tnom2) for the nominal comparator:

| figure | value | where | limit |
|---|---|---|---|
| cmp_energy | 409.97 fJ (381.09 at ss_cold, 546.27 at ff_hot) | tt | 500; target 440, met |
| static part | 47.35 fJ | tt | |
| the same on the schematic | 336.94 fJ | tt (build/fins) | |
| cmp_line_max | 1.957 V | ff_hot | 1.98 |
| HOLD's peak (the row then measured HOLD alone) | 1.948 V | ff_hot | 1.98 |
| cmp_dec_margin_meta | 0.472 ns | ff_hot | 0.3 |
| cmp_dec_margin | 0.793 ns | ff_hot | 0.3 |
| cmp_decision | 7.35 ns | ss_cold | 20 |
| cmp_valid_fullscale | 5.27 ns | ss_cold | 20 |
| cmp_reset | 1.08 ns | ss_cold | 3 |
| cmp_cin | 34.8 fF | ss_cold | 66 |
| cmp_noise | 484.8 uV | ff_hot | 500 |
| cmp_offset_trim0 | 0.578 mV | ff_hot (0.516 at tt, 0.453 at ss_cold) | 0.6 |

The decide bench's kickback: 0.80, 0.48 and 0.76 mV through the race at tt, ss_cold and ff_hot,
and at most 0.020 mV left after the reset. The rows over the mismatch samples (offset after
trim, trim steps, monotonicity, cover) and the whole ADC are judged in CI on this comparator.
Row cmp_energy is met with 30 fJ to spare against the target. cmp_energy_budget (270 fJ) stays
out of reach (doc/design-notes.md).
