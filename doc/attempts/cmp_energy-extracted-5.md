# cmp_energy on the extracted comparator, attempt 5: a symmetric band under the tail

## What was changed

Commit 18d13ff, against attempt 4. The tail gate's CLKC pair (XTGN1, XTGP1) sits on the axis, with
the gate's BP devices on line P's side and its BN devices on line N's side; the second and third
inverters of each line follow outwards, so the band under the tail is a mirror image about the axis
but for the tail gate's own stack. The trim bias mirror XMTB is at l = 10 (was 17.5): 63-69 nA over
the corners, measured in reset on the schematic, so that each trim unit carries about 33 nA and the
steps grow at every corner.

## Energy at tt

| netlists | energy per decision | run |
|---|---|---|
| vcdl and pd_latch extracted (pd_latch as committed) | 592.73 fJ | build/cmp3 |
| both schematics | 361.04 fJ | build/en-s3 |

The static part (race held off) is 47.35 fJ, 4.6 fJ more than attempt 4's: the trim bias.

vcdl's schematic energy by group at tt, fJ a decision, by the scratch method of attempt 4 (a meter
on each group's pfet sources and bulks in a copy of the energy deck):

| group | 3a4fcbe | attempt 4 (1171b2d) | attempt 5 (18d13ff) |
|---|---|---|---|
| precharge, dummies and line nodes (with the keeper's current) | 84 | 82 | 82 |
| delay chain / PG inverters | 51 | 8 | 8 |
| first inverters | 14 | 22 | 22 |
| second inverters | 20 | 14 | 14 |
| third inverters | 18 | 19 | 19 |
| tail gate and tail stop | 17 | 10 | 10 |
| trim (units, selectors, decode, bias) | 7 | 7 | 12 |
| vcdl | 211 | 161 | 166 |

## Wiring

Extracted wiring on the swinging nodes, each node's capacitors summed (coremeas::net_caps on
build/extracted/vcdl.spice from `signoff extract signoff/comparator.toml vcdl` at 18d13ff), fF:

| AP | AN | BP | BN | CP | CN | OUTP | OUTN | S | M | TG | TX | TY | PGP | PGN | sum |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 7.03 | 7.01 | 5.76 | 5.71 | 2.78 | 2.78 | 2.47 | 2.39 | 6.06 | 2.64 | 3.61 | 1.56 | 2.11 | 1.81 | 1.82 | 55.5 |

AP - AN = 0.024 fF. Area 3925.8 um2 (4515 um2 before attempt 4). `signoff run
signoff/comparator.toml --out build/cmp2`: DRC 0, LVS match, the decide row and the planted pd_latch
fault caught, SIGNOFF PASS.

## Rows

Every comparator row of signoff/partdsar.toml on the extracted vcdl with the committed pd_latch, at
every corner: `signoff sim signoff/partdsar.toml trim --samples 30 -j 3 --out build/trim30b` and
`... decide cin noise energy -j 2 --out build/cmp3`.

| row | worst | where | limit |
|---|---|---|---|
| cmp_energy | 592.73 fJ | tt | 500, missed |
| cmp_offset (after the search) | 0.89 mV | ff_hot sample 23 | 2 |
| cmp_offset_trim0 | 0.36 mV | ss_cold (0.30 at tt, 0.23 at ff_hot) | 0.6 |
| trim_step | 2.21 mV | ff_hot sample 23 | 3 |
| trim_monotonic | 1 | all 90 samples | 1 |
| trim_cover | 0.88 mV | ss_cold sample 13 | 0 |
| cmp_decision, cmp_decision_budget | 9.30 ns | ss_cold | 20, 12 |
| cmp_valid_fullscale | 7.17 ns | ss_cold | 20 |
| cmp_dec_ok | 1 | every corner | 1 |
| cmp_dec_margin | 1.27 ns | ff_hot | 0.3 |
| cmp_reset | 2.24 ns | ss_cold | 3 |
| cmp_cin | 38.2 fF | ss_cold | 66 |
| cmp_noise | 484.7 uV | ff_hot | 500 |

The decide bench's kickback at +1.5 mV: 0.25 mV through the race and 0.013 mV left after the reset
at tt, 0.05 and 0.013 mV at ss_cold, 0.44 and 0.012 mV at ff_hot. The largest raw offset of the 90
samples is 6.39 mV (ss_cold), against seven steps of 6.6-8.2 mV there.

The whole ADC at tt with this vcdl extracted (`signoff sim signoff/partdsar.toml ramp --corner tt -j
2 --out build/ramp-tt`): code error 0.562 LSB against 1, conversion 791.8 ns.

Row cmp_energy stays missed: 592.73 fJ against 500 with pd_latch as committed, whose drawn wiring
adds about 89 fJ (attempt 4). The wiring target of 25 fF is missed by 30 fF (doc/design-notes.md,
"Wiring on the redrawn vcdl"), and vcdl's schematic share, 166 fJ, is over the 130 fJ aimed at. The
next steps are a quad whose sources meet without crossing its middle, the logic under the tail drawn
without a channel of tracks, and pd_latch's redraw.
