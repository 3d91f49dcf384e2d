# cmp_energy_budget, attempt 2: no precharge hold, then a lower bias

On the schematic at tt in the energy bench (run cmp2, recorded in doc/design-notes.md, "Energy
over the 270 fJ budget"):

| change | energy per decision |
|---|---|
| precharge hold removed | 328 fJ |
| and IBIAS 0.5 to 0.3 uA, the tail stopped once both lines have fired | 306 fJ |

Without the hold the input pair's channel charge lifted the line nodes to 1.89 V at tt as S fell,
and the trim pull-ups conducted backwards, so the hold was restored (327 fJ).
