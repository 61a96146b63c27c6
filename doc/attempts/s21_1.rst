S21 band floor, attempt 1
=========================

Design: the corners-closed design on the kit's RF card, with the package on
every pin, the well junction on SRCP, 40 fF wire loads and the extracted
core. Bar: S21 at least 10 dB from 3.1 to 10.6 GHz at every corner (s21 and
s21_typical), and 12 dB for the project's s21_floor and model_floor rows.

Change: the ladder gained a series gate coil, a damped tie joins VSS and
VSSI, the input pair took longer fingers, and the ladder, stage 2 and the
buffer were searched over the five corners at once with the noise figure,
S11, S22, the ripple and K and mu over the bond-wire sweep (2 nH on the
supply wires, 0.5 nH on either ground) in the cost. The search was a
throw-away script outside the project, and its result is the design of
this revision.

Runs: ``signoff sim signoff/biora.toml sparam --corner CORNER --samples 0``
and the stability bench at fast_cold and fast_hot, on this revision.

Result: the floor is 8.49 dB at tt and 7.06 dB at slow_hot, against 6.10
and 5.31 dB before the retune, with K over the sweep at least 1.05
(fast_cold). Adopted, with the rows still unmet.
