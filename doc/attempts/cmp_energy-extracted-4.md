# cmp_energy on the extracted comparator, attempt 4: no precharge hold, and vcdl redrawn

## What was changed

The circuit (commit 1171b2d). The precharge hold and its delay chain (X1, X2, the PG NOR, NPG, and
the spare clock inverter) are gone: each precharge device has its own minimum inverter, PGP or PGN =
NOT CLKC, beside it. The input pair's channel charge, which the hold used to absorb as S falls at
the race start, is now met by the injection dummies on CLKC (0.42/0.45, their channel forming as
CLKC falls) and by a keeper XMK (0.42/15 on VBN, 42-53 nA over the corners) that holds S near 0.4 V
through a long reset instead of letting it drift to 0.55-0.70 V. The tail gate is one complex gate,
TG = NOT (CLKC OR (BP AND BN)), so the tail stops a gate sooner and BOTH, BQ1 and TQ1 are gone. The
first inverters are at l = 0.3 (was 0.5) and the precharge devices at 0.42 (was 0.84).

The layout (commit 0a37d60). Each line's precharge, its PG inverter, the injection dummy and the
first inverter sit in two columns beside the quad; the line node leaves the quad on metal1 and
crosses the line's four trim columns on metal2, each column a two-finger unit pair whose drain strip
lies on the line node (bit 2 at both ends, bit 1, then the single bit-0 unit). The tail switch is on
the axis under the quad and the keeper above it; the tail source, then a band with the tail gate and
the second and third inverters, under the tail switch. The decode, selectors, trim bias, IBIAS diode
and both MIMs keep their earlier rows, above the core. OUTP and OUTN reach the bottom edge on metal2
at x = -1.0 and +1.0 um.

## Energy at tt

| netlists | energy per decision | run |
|---|---|---|
| vcdl and pd_latch extracted (pd_latch as committed) | 593.69 fJ | build/en-x2 |
| both schematics | 356.19 fJ | build/en-s2 |
| before this attempt, extracted | 729.28 fJ | build/en-x0 (commit 3a4fcbe) |
| before this attempt, schematics | 404.48 fJ | build/en-s0 (commit 3a4fcbe) |

Both runs are `signoff sim signoff/partdsar.toml energy --corner tt` (with `--schematic` for the
second). The same deck in a scratch copy, with vcdl's extracted netlist and pd_latch's schematic,
gives 505.1 fJ: pd_latch's drawn wiring adds about 89 fJ and vcdl's about 149 fJ.

vcdl's schematic energy by group, fJ a decision at tt, from a scratch copy of the energy deck in
which each group's pfet sources and bulks hang on their own 0 V meter inside the subcircuit (v(vddc)
x i(meter) integrated over 1.5-3.5 us, divided by 20):

| group | before (3a4fcbe) | after (1171b2d) |
|---|---|---|
| precharge, dummies and line nodes (with the keeper's current) | 84 | 82 |
| delay chain / PG inverters | 51 | 8 |
| first inverters | 14 | 22 |
| second inverters | 20 | 14 |
| third inverters | 18 | 19 |
| tail gate and tail stop | 17 | 10 |
| trim (units, selectors, decode, bias) | 7 | 7 |
| vcdl | 211 | 161 |

The first inverters now carry the tail gate's inputs on BP and BN, which the second inverters
carried on CP and CN before. The static energy (race held off) rose from 34.43 to 42.75 fJ: the
keeper.

## Wiring

Extracted wiring on the swinging nodes, each node's capacitors summed (coremeas::net_caps on
build/extracted/vcdl.spice from `signoff extract signoff/comparator.toml vcdl` at 0a37d60), fF:

| AP | AN | BP | BN | CP | CN | OUTP | OUTN | S | M | TG | TX | TY | PGP | PGN | sum |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 7.03 | 7.01 | 6.20 | 5.87 | 2.79 | 2.77 | 2.82 | 2.70 | 6.06 | 2.64 | 3.79 | 1.49 | 2.19 | 1.81 | 1.82 | 57.0 |

AP - AN = 0.024 fF. The first drawing carried 76 fF over its own set of nodes. The target of 25 fF
is missed: see doc/design-notes.md ("Wiring on the redrawn vcdl").

## Rows

Every comparator row of signoff/partdsar.toml on the extracted vcdl with the committed pd_latch, at
every corner (`signoff sim signoff/partdsar.toml trim --samples 30 -j 3 --out build/trim30` and `...
decide cin noise energy -j 3 --out build/cmp`):

| row | worst | where | limit |
|---|---|---|---|
| cmp_energy | 593.69 fJ | tt | 500, missed |
| cmp_offset (after the search) | 0.68 mV | ff_hot sample 22 | 2 |
| cmp_offset_trim0 | 0.73 mV | ss_cold (0.61 at tt, 0.48 at ff_hot) | 0.6, missed |
| trim_step | 1.64 mV | ff_hot sample 23 | 3 |
| trim_monotonic | 1 | all 90 samples | 1 |
| trim_cover | -0.49 mV | ss_cold sample 8 | 0, missed |
| cmp_decision, cmp_decision_budget | 9.34 ns | ss_cold | 20, 12 |
| cmp_valid_fullscale | 7.23 ns | ss_cold | 20 |
| cmp_dec_ok | 1 | every corner | 1 |
| cmp_dec_margin | 1.27 ns | ff_hot | 0.3 |
| cmp_reset | 2.25 ns | ss_cold | 3 |
| cmp_cin | 38.2 fF | ss_cold | 66 |
| cmp_noise | 484.7 uV | ff_hot | 500 |

Two rows moved the wrong way. The nominal offset at trim 0000 came from the drawing: the tail gate's
CLKC devices sat on line P's side of the band under the tail, so TG and CLKC put 0.33 fF more on BP
than on BN (BP-TG 0.65 fF, BN-TG 0.17 fF). The ss_cold sample's raw offset of 6.98 mV exceeded its
seven trim steps (0.78-1.0 mV each at ss_cold). Attempt 5 mends both.