Stack headroom, attempt 3
=========================

Design: the first cut, with its constant-gm reference. Bar: least Vds of M1n,
M2a, M2b and the buffer tail at least 0.40 V at every corner (stack_headroom).

Change: the passives and the finger counts of M1p, M2b and the follower
searched together from the adopted design, with each device's Vds at both
slow corners in the cost.

Runs: the search, each step with the sparam, noise and bias benches at the
five corners, on the schematic.

Result: every 10 mV gained on the least stack voltage cost about 0.5 dB of
S21 at slow_cold. At M1n 0.338 V, M2a 0.341 V and the tail 0.399 V
(slow_hot), S21 at slow_cold had fallen to 11.0 dB, NF at slow_hot risen to
4.8 dB and S11 at fast_hot to -9.3 dB, still 60 mV short of the bar. Stopped
there and not adopted, because the gain margin that the drawn core needs was
gone.
