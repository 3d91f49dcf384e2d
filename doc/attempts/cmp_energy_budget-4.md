# cmp_energy_budget, attempt 4: the comparator redrawn for energy

The circuit of this issue's redraw (doc/attempts/cmp_energy-extracted-4.md to -8.md): no precharge
hold or delay chain, the precharge gates as one minimum inverter of CLKC for each line, the tail
stopped by one complex gate once both lines have fired, the keeper on the tail node, and pd_latch
with VALID from its HOLD node in place of a delay chain. On the schematic at tt in the energy bench:
323.77 fJ (47.35 fJ of it static). The fixes of the review that followed (the wider precharge
and dummies, pd_latch's READY; doc/attempts/cmp_energy-extracted-8.md) bring it to 336.94 fJ
(build/fins at commit 18fba77). The shares by group are in doc/design-notes.md, "The 270 fJ
budget out of reach".
