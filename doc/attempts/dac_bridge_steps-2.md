# dac_bridge_steps, attempt 2: a 2 Cu limiter on each LSB node

A 2 Cu MIM from each LSB node to VSS, counted in the bridge (Cb = (34 Cu + Cp) / 31), so the
node's own capacitance is larger against the same added parasitic (commit e5a8856, first run).
benches/dac_bridge.sp: worst 0.071 LSB at ss_cold, 0.087 LSB at ff_hot, against 0.05.
Cause: the limiter tracks the MIM's corner but the added 0.5 and 1 Cu do not; it dilutes the
error only by the node's larger total.
