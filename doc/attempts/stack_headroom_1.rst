Stack headroom, attempt 1
=========================

Design: the first cut, with its constant-gm reference. Bar: least Vds of M1n,
M2a, M2b and the buffer tail at least 0.40 V at every corner (stack_headroom).

Change: M1p widened from four to six and then to eight units of 50/0.13 um,
nothing else changed, so that its Vsg and with it X1's drop from VDD fall.

Runs: the bias and sparam benches at the five corners, on the schematic.

Result: M1n's Vds at slow_hot rose by 53 mV (six units) and 87 mV (eight
units), but S11 at fast_hot fell to -8.6 and -7.4 dB, because C_in grew with
M1p's gate area. Not adopted.
