S21 band floor, attempt 2
=========================

Design: the design of attempt 1. Bar: as in attempt 1.

Change: the same search with K and mu over the bond-wire sweep left out of
its cost, so that it traded stability for gain (``s21_2.patch``, beside
this record).

Runs: ``git apply doc/attempts/s21_2.patch && make netlists``, then
``signoff sim signoff/biora.toml sparam --corner slow_hot --samples 0``, the
same at tt, and ``signoff sim signoff/biora.toml stability --corner
fast_cold --samples 0``.

Result: the floor rose to 11.03 dB at tt and 9.00 dB at slow_hot, still
short of 10 dB there, while K over the sweep fell to 0.45 at fast_cold
(0.59 at fast_hot). Stage 2's return current through the VSS wire sets it:
on a copy with stage 2's ground on an ideal node K read 1.17. Not adopted.
