# cmp_energy_budget, attempt 3: a one-unit trim bias and fewer dummies

On the schematic at tt in the energy bench (run cmp2, recorded in doc/design-notes.md, "Energy
over the 270 fJ budget"): 290 fJ, and 278 fJ with fewer injection dummies. Both lifted the line
nodes to 2.03 V, over the devices' 1.98 V, and were not kept.
