S21 band floor, attempt 3
=========================

Design: the design of attempt 1, with the lean bias, which leaves about
4 mA of the 24 mW at fast_hot unused. Bar: as in attempt 1.

Change: the saved current goes to the signal path. The buffer's tail has 23
units in place of 19 and M2a's units are 28 um wide in place of 24.6 um, so
the buffer draws about 0.5 mA and stage 2 about 0.45 mA more at tt
(``s21_3.patch``, beside this record).

Runs: ``git apply doc/attempts/s21_3.patch && make netlists``, then
``signoff sim signoff/biora.toml sparam --corner slow_hot --samples 0``, the
same at tt, and ``signoff sim signoff/biora.toml stability --corner
fast_cold --samples 0``.

Result: the floor rose to 9.70 dB at tt and 7.69 dB at slow_hot, and K over
the sweep fell to 0.77 at fast_cold (0.95 at fast_hot). More gain in stage 2
and the buffer raises the loop through the shared ground wire as fast as
the floor. Not adopted.
