# cmp_energy on the extracted comparator, attempt 6: pd_latch redrawn

## What was changed

Commit bd3a29e, against attempt 5. pd_latch raises VALID from a node HOLD that the first line to
fire releases and DEC or DECB pulls down, in place of its delay chain, and is redrawn in two
tiers of shared-diffusion rows (39.0 um2, 10.51 fF of wiring over its swinging nodes). vcdl is
attempt 5's.

## Energy at tt

| netlists | energy per decision | run |
|---|---|---|
| vcdl and pd_latch extracted | 494.36 fJ | build/en (a scratch merge of both branches) |
| both schematics | 323.77 fJ | build/ens (the same tree) |

The static part is 47.35 fJ. Row cmp_energy is met by 1 % and the 440 fJ target is missed: vcdl's
55.5 fF of wiring over its swinging nodes (attempt 5) is the largest extracted term left.
