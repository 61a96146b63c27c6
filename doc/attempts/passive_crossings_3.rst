Passive crossings, attempt 3
============================

Design: this revision, with the shaped beta-multiplier reference. Bar: as in
attempt 1.

Change: each branch shaped on its own against the figures themselves: MP3
and MS1 scaled together, MP4's unit count, MS2's, MP5's and MS3's widths,
MPC2's width, MP6's width and RC's length, by a Nelder-Mead search (100
steps) of a throw-away script outside the project. The cost held S21's
floor at 12.9 dB (12 dB, 0.7 dB for the extracted core's wiring and 0.2 dB
of margin), S21's ceiling at 19.5 dB, the ripple at 2.8 dB, S22 at -10.5 dB,
S11 at -10 dB and the supply change at 4.5%, at the five corners and the
four crossings.

Runs: the operating point and the sparam bench of the whole amplifier with
the schematic core at the five corners and the four crossings, for every
step. The noise bench and the supply power were not run for these steps.

Result: the best step moved the current out of the input stage into the
buffer (input stage 4.46 mA and buffer 5.13 mA at tt, against 5.89 and
2.58 mA), which cost the input stage's share of gain and noise. It still
missed at the crossings: at ss, 85 C with bcs passives the ripple was
3.54 dB, and at ff with wcs passives S21's floor was 12.64 dB on the
schematic, about 11.9 to 12.0 dB once the extracted core's 0.6 to 0.7 dB is
taken. S22 at fast_hot had fallen to -10.31 dB. Not adopted.
