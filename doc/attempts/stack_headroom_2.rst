Stack headroom, attempt 2
=========================

Design: the first cut, with its constant-gm reference. Bar: least Vds of M1n,
M2a, M2b and the buffer tail at least 0.40 V at every corner (stack_headroom).

Change: M1p at eight units, M2b at six and the follower at five, with the
ladder and stage 2 passives searched again over the five corners and the
least stack voltage added to the cost.

Runs: two passes of the search, each step with the sparam, noise and bias
benches at the five corners, on the schematic.

Result: S21 at slow_cold 9.7 dB, NF at slow_hot 5.2 dB and S11 at fast_hot
-7.7 dB, with the stacks still at 0.33 V. Not adopted.
