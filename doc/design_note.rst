Design note
===========

biora is a current-reused low-noise amplifier for 3.1 to 10.6 GHz in IHP
SG13G2, built from sg13_lv MOS, cap_cmim and rppd. A fourth-order LC ladder
matches the input, a stacked NMOS and PMOS pair shares one current, a second
current-reused stage lifts the upper band, and an NMOS source follower drives
the 50 ohm load. A constant-gm beta multiplier with start-up sets every
current through diode replicas, with no amplifier in the bias path.

Every figure below is from the schematic, simulated by ``signoff sim
signoff/biora.toml BENCH --corner CORNER`` on the sources of this revision,
with ``--schematic`` where a device probe is read.

Operating point
---------------

At tt (1.2 V, 27 C) the amplifier draws 15.2 mA, which is 18.3 mW (bias
bench). The probe figures come from an operating-point transient of the whole
amplifier.

.. list-table::
   :header-rows: 1

   * - block
     - current at tt
     - main devices
   * - input_stage
     - 6.3 mA
     - M1n eight units of 16/0.13 um, M1p four units of 50/0.13 um, gm of
       46 mS and 39 mS
   * - stage2
     - 3.0 mA
     - M2a four units of 30/0.13 um (29 mS), M2b four units of 24/0.13 um
   * - buffer
     - 4.5 mA
     - follower four units of 34/0.13 um (38 mS), tail nineteen units of
       10/0.26 um
   * - bias
     - 1.4 mA
     - beta multiplier K = 4, replicas of M1n, M2a and the tail

The stack voltages at each corner (bias bench) and the largest saturation
voltage that the headroom bench reads with ``--schematic``:

.. list-table::
   :header-rows: 1

   * - corner
     - Vds M1n
     - Vds M2a
     - Vds M2b
     - Vds tail
     - largest Vdsat
   * - tt
     - 0.450
     - 0.404
     - 0.599
     - 0.503
     - 0.244 (M1n)
   * - slow_cold
     - 0.335
     - 0.318
     - 0.648
     - 0.372
     - 0.192 (M1n)
   * - slow_hot
     - 0.302
     - 0.288
     - 0.610
     - 0.374
     - 0.250 (M1n)
   * - fast_cold
     - 0.618
     - 0.530
     - 0.591
     - 0.634
     - 0.229 (M1n)
   * - fast_hot
     - 0.560
     - 0.465
     - 0.544
     - 0.630
     - 0.299 (M1n)

The project's stack_vdsat row holds the largest saturation voltage at 0.30 V
or less at every corner, and its stack_headroom row asks for a least Vds of
0.40 V, which is that bound plus 0.1 V. stack_headroom is unmet at both slow
corners. The design
failures list the attempts.

Changes from the published design
---------------------------------

The topology follows Chapter 2 of T.-T. Lin, "Design of Current-Reused LNA
for UWB, 9-26 GHz Wideband CMOS LNA" (M.S. thesis, National Chiao Tung
University, 2009), which was simulated after layout in a 0.18 um CMOS process.

* **Supply.** The published design has a 1.0 V drain supply, a 1.2 V gate
  bias and a 0.7 V gate bias from outside. biora runs from one supply of 1.08
  to 1.32 V, and every gate bias comes from the on-chip reference through
  replicas and large rppd resistors.
* **Headroom of the pair.** M1p's gate is held from X1 by 30 kohm, so at DC
  M1p is a diode and X1 sits at VDD less Vsg of M1p. M1n keeps 0.45 V at tt but
  only about 0.3 V at the slow corners.
* **Coil Q.** Every coil is a lumped model with a series resistance for Q of
  8 at 6.85 GHz and 5 fF per nH from each end to VSS. The series resistance
  also carries the DC current, so Lch drops about 0.1 V.
* **Wiring.** The published design took its wiring from an EM solver. Here
  the drawn core is to be extracted (capacitance only) and put back into the
  whole amplifier, while the coils stay outside it. The sparam and noise
  decks will then instantiate the core netlist extracted in the same run, at
  every corner, and fail when it is missing, so that the s21 and s11 rows see
  the wiring at GATE and X1. Until the core is drawn, the schematics carry
  estimated wire loads (the kit's cparasitic).
* **Degeneration of both devices.** The published input stage returns M1p's
  source to the supply. biora degenerates it by Lsp and decouples the supply
  at the far end of Lsp, so that M1p's gm adds to the input's real part.
* **Inductive first-stage load.** X1 is loaded by an AC-coupled rppd in series
  with a coil (Lx), both in stage2 outside the drawn core, to hold the first
  stage's gain toward 10.6 GHz.

Review fixes
------------

The first cut carries each fix of the design review (see the design review
table): both sources degenerated, every gate RC at 90 ns or less at tt, the
pair at 6.3 mA, Rpk at 25 ohm, M1n from eight instances and its replica from
five, and the follower at 4.5 mA. The gate-source MIMs that the plan kept for
trimming the branch time constants were not needed, because C_in is dominated
by the Miller part of both gates and the search over the corners met the
match without them.

Input stage alone
-----------------

The input_zin bench drives GATE with a 1 A AC current into the core with its
two source coils, X1 loaded by stage 2 and the buffer, PAD grounded. It prints
the real part across the band, and the series C and L that fit the reactance
at 3.1 and 6.85 GHz (``signoff sim signoff/biora.toml input_zin --corner
CORNER``):

.. list-table::
   :header-rows: 1

   * - corner
     - real part at 3.1 GHz
     - at 6.85 GHz
     - at 10.6 GHz
     - least
     - C_in
   * - tt
     - 37.9 ohm
     - 29.3 ohm
     - 60.3 ohm
     - 29.0 ohm
     - 1.30 pF
   * - slow_cold
     - 41.9 ohm
     - 31.8 ohm
     - 52.6 ohm
     - 30.7 ohm
     - 1.21 pF
   * - slow_hot
     - 37.2 ohm
     - 30.2 ohm
     - 55.0 ohm
     - 29.6 ohm
     - 1.12 pF
   * - fast_cold
     - 37.5 ohm
     - 27.9 ohm
     - 62.5 ohm
     - 27.7 ohm
     - 1.39 pF
   * - fast_hot
     - 34.3 ohm
     - 26.9 ohm
     - 64.0 ohm
     - 26.9 ohm
     - 1.34 pF

C_in is larger than the 0.75 pF of the plan, because the Miller part of both
gates is large at the first stage's gain. A larger R C product only eases the
Bode-Fano bound. The search over the corners then settled on a small Lg
(0.054 nH) with 3.6 nH in the shunt coil, and the ladder turns the 27 to 64
ohm branch into the match that the s11 rows hold.

The input_noise bench runs .noise on the input stage with its ladder and coils
from a noiseless 50 ohm source to X1, with stage 2 and the buffer as the load.
This run was made with stage 2 already sized, so it shows the input stage's
share of the whole, not a step before stage 2. ``signoff sim
signoff/biora.toml input_noise --corner slow_hot`` gives at most 3.02 dB across
the band (2.39 dB at 6.85 GHz), against 4.51 dB for the whole amplifier at the
same corner. The later stages add about 1.5 dB at slow_hot, more than the
0.7 dB that the plan allowed them. The nf row still holds with 1 dB to spare.

Mismatch
--------

The input_current_sigma row runs 30 fixed-seed samples. ``make mismatch300``
runs 300 samples of the bias bench at tt. It gave a sigma over mean of 1.79%
for the input-stage current (6.28 mA nominal, 5.93 to 6.62 mA over the
samples), against the 5% limit.

Start-up and enable
-------------------

The start-up branch senses the reference's NMOS gate and pulls the PMOS mirror
gate down while the loop sits at zero. With the start-up device's gate tied to
VSS the reference still starts at tt, slow_hot, fast_cold and fast_hot (startup
bench), and stays at zero only at slow_cold. The planted fault dead_startup is therefore caught at
slow_cold alone.

Second-review runs
------------------

The runs behind the second reading of the design review were made on a copy of
the sources with one change each, by ``signoff sim`` of the sparam and noise
benches. With Lx at 0.01 nH, S21 at tt fell from 18.6 to 17.2 dB and the
noise figure at slow_hot rose from 4.5 to 5.1 dB. With a 5 pF MIM from SRCP to
VSS, S11 at tt rose from -11.2 to -6.7 dB. The second case is kept as the
planted fault srcp_decoupling.
