Passive crossings, attempt 1
============================

Design: this revision, with the shaped beta-multiplier reference. Bar: the
project's rows s21_floor (12 dB), s21_ripple (3 dB) and input_supply (5%) at
the crossings of process against passives (ss devices with bcs passives, ff
devices with wcs passives, from ``runs/crossings.toml``).

Change: the reference's weights searched so that its current follows rppd
less: the MP3 and MS1 unit counts, MP6's width, RC's and RREF's lengths and
MPC2's width, by a Nelder-Mead search (120 steps) of a throw-away script
outside the project. The cost held the input-stage, stage-2 and buffer
currents at the five corners within 3% of the design's and took the squared
logarithm of each current's ratio between a crossing and its corner (ss and
bcs against ss and wcs, ff and wcs against ff and bcs).

Runs: the operating point of the whole amplifier with the schematic core at
the five corners and the four crossings, at 1.08 V, 1.32 V and the corner's
supply, for every step.

Result: the sum of squared log ratios fell only from 0.870 to 0.856. The
best step (MP3 34.7 and MS1 15.6 units, MP6 8.85 fingers, RC 6.8 um, MPC2
4.1 um, RREF 23.5 um) still gave 7.39 mA at ss, 85 C with bcs passives
against 6.00 mA with wcs, and 4.61 mA at ff, 85 C with wcs against 6.19 mA
with bcs. The beta multiplier's unit current and MD's current both grow by
1.3 to 1.5 times from wcs to bcs passives, so every weighted difference of
the two does too. Not adopted.
