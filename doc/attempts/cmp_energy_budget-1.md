# cmp_energy_budget, attempt 1: the first cut

The comparator as first built (vcdl with a ~2 ns precharge hold after the tail turns on, the
precharge delay chain, IBIAS 0.5 uA; pd_latch with its delay chain to VALID), on the schematic in
the energy bench at tt: 403 fJ a decision against the architecture's 270 fJ (run cmp2, recorded in
doc/design-notes.md, "Energy over the 270 fJ budget"). The bias alone, 0.5 uA from the IBIAS pin
and its 20x tail, and the ~2 ns hold, through which the precharge fights the tail, were the
largest terms.
