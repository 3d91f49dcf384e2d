# dac_bridge_steps, attempt 3: the bridge at the unit's area-to-perimeter ratio

The bridge drawn with the unit's area-to-perimeter ratio, so that the kit's edge term scales Cb
and Cu alike (commit e5a8856, as it stands). With the design's own 0.5 fF on the LSB node the
31-to-32 and 511-to-512 steps are 0.995-0.998 LSB at every corner. benches/dac_bridge.sp with
the review's fixed 0.5 and 1 Cu: 0.137 LSB at ss_cold, 0.166 LSB at ff_hot (CI b7f2279),
against 0.05. The aspect error that attempt 2 hid is gone, and what is left is the fixed
parasitic against a MIM whose density moves with the corner: 32 x delta x Cp / (32 Cu + Cp),
0.145 LSB at Cp = 1 Cu and delta = 0.15 (doc/design-notes.md, DR4).
