# cmp_energy on the extracted comparator, attempt 2: the redrawn vcdl

The input pair at W/L 8/1 (fingers of w=4 l=1 in the quad) and trim units at 0.42/4, as
doc/attempts/cmp_noise-1.md; the precharge and injection dummies swapped so that PG and NPG run
side by side on metal2; the BOTH NOR beside the tail-gate NOR; AP and AN leaving the quad through
the top finger's own drain strip. DRC 0, LVS match, AP 7.42 fF and AN 7.40 fF of wiring.
Energy per decision at tt in the self-timed loop, vcdl extracted and pd_latch schematic:
549.8 fJ against 500 (the first drawing measured 530 fJ on the same bench).
