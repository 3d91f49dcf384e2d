# dac_bridge_steps, attempt 1: the first-cut bridge

Bridge Cb = (32 Cu + Cp) / 31 drawn 3 um wide, no limiter on the LSB node (commit 6b2729e).
benches/dac_bridge.sp with 0, 0.5 and 1 Cu added on each LSB node and the bridge resized for it:
worst step error 0.094 LSB at ss_cold and 0.115 LSB at ff_hot, against 0.05 (0.005 at tt).
Cause: the added parasitic does not follow the MIM's density corner, and the 3 um bridge's
area-to-perimeter ratio differs from the 3 x 3 um unit's.
