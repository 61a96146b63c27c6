Passive crossings, attempt 2
============================

Design: this revision, with the shaped beta-multiplier reference. Bar: as in
attempt 1.

Change: every source and sink of the three replica branches (MP3, MS1, MP4,
MS2, MP5, MS3) scaled by one factor from 0.8 to 1.2, to look for a current
that leaves the stack its headroom at ss with bcs passives and still gives
the gain at ff with wcs passives.

Runs: the operating point and the sparam bench of the whole amplifier with
the schematic core at the five corners and the four crossings, for each
factor, by a throw-away script outside the project.

Result: no factor holds both crossings. At 0.8, S21's floor at ss, 85 C with
bcs passives recovered to 12.05 dB, but the ripple there stayed at 4.02 dB
and the supply change at 10.1%, while the floor at ff, 85 C with wcs passives
fell to 11.61 dB. At 1.2 the latter rose to 13.26 dB and the former fell to
9.94 dB. The extracted core takes a further 0.6 to 0.7 dB from the floor.
Not adopted.
