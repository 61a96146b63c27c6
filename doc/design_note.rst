Design note
===========

biora is a current-reused low-noise amplifier for 3.1 to 10.6 GHz in IHP
SG13G2, built from sg13_lv MOS, cap_cmim and rppd. A fourth-order LC ladder
matches the input, a stacked NMOS and PMOS pair shares one current, a second
current-reused stage lifts the upper band, and an NMOS source follower with a
series rppd drives the 50 ohm load. A beta-multiplier reference whose PTAT
current is shaped by a CTAT branch sets every current through diode replicas,
with no amplifier in the bias path.

Every figure names the run that made it. The section "Surroundings and
retune" and the sections written with it describe this revision on the
kit's RF card, with the package on every pin, the wire loads and the
extracted core, from ``signoff sim signoff/biora.toml BENCH --corner CORNER
--samples 0`` on these sources unless another run is named. Sections that
quote run A (``signoff run --release signoff/biora.toml`` on the
corners-closed design, 2026-12-24, plain card and ideal pins) describe that
design and were not rerun: Input stage alone, Gain, match and noise over
the corners, Linearity, Headroom, Mismatch and the crossing table of Corner
crossings.

Operating point
---------------

At tt (1.2 V, 27 C) the amplifier draws 13.85 mA, which is 16.6 mW (sparam
and bias benches).

.. list-table::
   :header-rows: 1

   * - block
     - current at tt
     - main devices
   * - input_stage
     - 5.88 mA
     - M1n eight units of 16/0.13 um, M1p four units of 50/0.13 um
   * - stage2
     - 2.78 mA
     - M2a four units of 30/0.13 um, M2b four units of 24/0.13 um
   * - buffer
     - 2.58 mA
     - follower four units of 34/0.13 um, tail nineteen units of
       10/0.26 um, 12.7 ohm rppd before a 10 pF Cout
   * - bias
     - 2.61 mA
     - beta multiplier K = 4 with a cascode, CTAT branch, compensation
       replica, three replicas with their sinks

The block currents of run A come from a copy of the bench with a current
probe in each branch, run outside the project, and the bias current is the
remainder. In that design each replica received a PTAT source less a CTAT
sink, so its PMOS source carried about three times the replica's own current.
The bias has since been reworked to 0.81 mA, and the bias bench now prints
every block's current (see Bias reference).

The input-stage current over the corners (bias bench):

.. list-table::
   :header-rows: 1

   * - corner
     - input-stage current
     - change from 1.08 to 1.32 V
     - supply power
     - least stack Vds
   * - tt
     - 5.88 mA
     - 0.09%
     - 16.6 mW
     - 0.409 V
   * - slow_cold
     - 5.78 mA
     - 0.42%
     - 13.0 mW
     - 0.250 V
   * - slow_hot
     - 5.93 mA
     - 2.95%
     - 15.4 mW
     - 0.269 V
   * - fast_cold
     - 5.65 mA
     - 1.92%
     - 17.4 mW
     - 0.544 V
   * - fast_hot
     - 6.38 mA
     - 0.43%
     - 22.1 mW
     - 0.553 V

The first cut moved the same current from 3.58 to 10.0 mA over the corners.

Finger width
------------

Every signal device is the kit's RF transistor (sg13_lv_nmos and
sg13_lv_pmos with rfmode=1). On that card each finger adds capacitance of
its own (about 0.55 fF for an M1n finger in the table below), while each
instance carries a fixed gate resistance and each finger the gate's sheet
resistance along its length. Short fingers therefore cost capacitance and
long ones cost input resistance.

``make fingers`` runs one unit of each device at tt and sweeps its finger
width at fixed unit width, with ng the unit width over the nominal finger
width, rounded. Each unit is held at the drain current per width, Vds and
source-bulk voltage that it has in the amplifier at tt, read once from an
operating point of the whole amplifier (the sparam bench's deck from
``signoff sim signoff/biora.toml sparam --corner tt --schematic``, whose
input-stage current equals the extracted core's in the bias bench). The gate
voltage is solved for that current.

.. list-table::
   :header-rows: 1

   * - device
     - unit
     - drain current
     - Vds
     - source-bulk
   * - M1n
     - 16/0.13 um
     - 50.6 uA/um
     - 0.44 V
     - 0.03 V
   * - M1p
     - 50/0.13 um
     - 32.4 uA/um
     - -0.71 V
     - 0 V
   * - M2a
     - 32/0.13 um
     - 23.2 uA/um
     - 0.41 V
     - 0 V
   * - M2b
     - 21.4/0.13 um
     - 29.0 uA/um
     - 0.62 V
     - 0.51 V
   * - MF
     - 24.8/0.13 um
     - 19.0 uA/um
     - 0.64 V
     - 0.55 V

With the drain shorted, fT is the magnitude of h21 at 5 GHz times 5 GHz and
fmax is the square root of Mason's unilateral gain U at 10.6 GHz times
10.6 GHz, both extrapolated at 20 dB/decade. The input resistance rin is the
real part of 1/y11 and Cgg is the imaginary part of y11 over omega, both at
10.6 GHz and for one unit. A copy of the deck swept to 300 GHz, run outside the project,
found M1n at 4 um crossing a unit h21 at 50 GHz and U = 1 at 58 GHz, so the
columns rank the widths rather than give the devices' limits.

The table as ``make fingers`` prints it:

======  ==========  ==  =========  ======  ========  =======  ======
device  nominal_um  ng  finger_um  ft_ghz  fmax_ghz  rin_ohm  cgg_ff
======  ==========  ==  =========  ======  ========  =======  ======
m1n     1           16  1.00       32.1    46.1      49.1     28.3
m1n     2           8   2.00       39.3    57.5      49.2     23.7
m1n     3           5   3.20       43.0    62.3      49.8     22.0
m1n     4           4   4.00       44.3    63.4      50.5     21.5
m1n     5           3   5.33       45.7    64.0      51.9     20.9
m1n     6           3   5.33       45.7    64.0      51.9     20.9
m1n     8           2   8.00       37.6    54.4      58.7     25.6
m1n     10          2   8.00       37.6    54.4      58.7     25.6
m1p     1           50  1.00       20.3    31.3      24.3     78.4
m1p     2           25  2.00       23.4    37.5      24.7     67.0
m1p     3           17  2.94       24.5    39.3      25.4     63.6
m1p     4           12  4.17       25.2    39.1      26.7     61.7
m1p     5           10  5.00       25.4    38.4      28.0     61.0
m1p     6           8   6.25       25.5    36.8      30.4     60.5
m1p     8           6   8.33       25.5    33.7      35.5     60.1
m1p     10          5   10.00      25.3    31.1      40.6     60.0
m2a     1           32  1.00       21.0    26.8      45.4     53.1
m2a     2           16  2.00       25.6    33.4      45.4     44.7
m2a     3           11  2.91       27.5    36.2      45.5     42.0
m2a     4           8   4.00       28.8    38.0      45.9     40.4
m2a     5           6   5.33       29.8    38.9      46.5     39.4
m2a     6           5   6.40       30.3    39.2      47.3     38.9
m2a     8           4   8.00       30.8    39.2      48.6     38.4
m2a     10          3   10.67      31.4    38.4      51.6     37.9
m2b     1           21  1.02       23.7    36.2      47.7     35.8
m2b     2           11  1.95       28.5    44.3      47.6     30.3
m2b     3           7   3.06       31.0    48.0      47.9     28.1
m2b     4           5   4.28       32.5    49.6      48.7     27.1
m2b     5           4   5.35       33.3    50.0      49.5     26.6
m2b     6           4   5.35       33.3    50.0      49.5     26.6
m2b     8           3   7.13       34.1    49.9      51.5     26.1
m2b     10          2   10.70      28.3    42.3      60.0     31.6
mf      1           25  0.99       18.2    29.4      47.3     40.6
mf      2           12  2.07       22.2    36.8      47.1     33.7
mf      3           8   3.10       23.9    39.5      47.4     31.6
mf      4           6   4.13       24.9    40.7      47.8     30.6
mf      5           5   4.96       25.4    41.2      48.3     30.1
mf      6           4   6.20       26.0    41.4      49.4     29.6
mf      8           3   8.27       26.6    41.0      51.7     29.2
mf      10          2   12.40      22.3    34.7      61.2     34.8
======  ==========  ==  =========  ======  ========  =======  ======

M1n uses 4 um fingers. They are within 3% of the best fT and 1% of the best
fmax (5.33 um, three fingers) at 1.4 ohm less input resistance a unit, and
two fingers lose 15% of fT because Cgg steps up by about a fifth below three
fingers on this card. M1p uses 5 um fingers, where fT has reached its plateau of
25.2 to 25.5 GHz and fmax is within 2.5% of its peak at 2.94 um, while
6.25 um fingers would add 2.4 ohm a unit and lose 4% of fmax.

Up to about 5 um the input resistance changes by a few ohm only, and most of
it does not depend on the finger width (an M1n unit of 1 um fingers already
shows 49 ohm). The eight M1n units in parallel present 6.3 ohm at 10.6 GHz.
For M2a, M2b and MF, fmax is within 0.2% of its peak at fingers of 6.4,
7.13 and 6.2 um (five, three and four fingers), and 2 um fingers give about
15% less fT and 11 to 15% less fmax at the same current density. M2b sits
one finger above the two-finger step, which would cost it 17% of fT.

The retune kept those finger counts and changed the unit widths to 24.6,
26.9 and 22.2 um for M2a, M2b and the follower (fingers of 4.9, 9.0 and
5.55 um). The sweep was not rerun at those widths.

Bias reference
--------------

The beta multiplier (MN1 against four MN2 units, RREF) gives a current that
rises with temperature, about 1.6 times from -40 to 85 C, and that scales as
1/R squared with the rppd corner. Three measures turn it into a current that
holds M1n's gm.

* **Cascode.** The kit's NMOS at L = 3 um still changes its current by 6 to
  8% for 0.22 V of Vds, and MN2's drain follows the supply. MC2 cascodes the
  MN2 side, biased from the diode MCB that MP7 feeds, which took the
  reference's change from 1.08 to 1.32 V from 10.5% to 2 to 3.5%.
* **Temperature shaping.** MP6 feeds the node ctat, where the diode MD (weak
  inversion) sits with the 3.5 kohm rppd RC across it, so MD carries the PTAT
  current less the CTAT current Vgs/RC. At the node shape two MPF units from
  pgate are set against two copies of MD (MSF), and the rest, about 37 uA at
  tt, flows into the diode MX. That current is a PTAT part plus the CTAT
  part, formed once. MY copies it into the PMOS diode MPS, and every replica
  is fed from MPS's gate (MP3, MP4, MP5), so no replica current is sunk
  again. MX and MY sit under the cascodes MXC and MYC, biased from vcas, so
  that both see one drain voltage at every supply.
* **Drain-voltage compensation.** M1n's drain sits at VDD less Vsg of M1p, and
  at L = 0.13 um its current rises by about 12% for 0.22 V of Vds at a fixed
  gate voltage, which a diode-connected replica cannot see. MRC is one finger
  at VBN1 whose drain sits on MPC, an M1p replica at the same density, so its
  current follows M1n's. MPC2 adds a copy of it to the ctat node, where a
  larger MD current takes more from shape, so a rise with the supply turns
  into a fall of every replica current. The input-stage current then moves
  by 2.1% or less from 1.08 to 1.32 V at every corner.

Each replica copies its device at that device's current density and card
(the plain sg13_lv card, which gives the RF card's DC current). MR1 is one
whole 4 um finger of M1n, because at the same bias a 2 um finger carries 16%
less current per um than M1n's 4 um fingers (10.9 against 12.9 uA/um at tt,
Vgs 0.55 V, Vds 0.45 V), so replica units of another finger width would set
the ratio wrongly. The replica currents in the table were read from the
devices at tt on the schematic core, by a throw-away script outside the
project.

.. list-table::
   :header-rows: 1

   * - replica
     - copies
     - width ratio
     - current at tt
   * - MR1, with RREP (Ls drop scaled by 32)
     - M1n, one 4/0.13 um finger
     - 1/32 (was 1/12.8)
     - 222 uA (was 510 uA)
   * - MR2
     - M2a, 1.5/0.13 um
     - 1/80 (was 1/30)
     - 37 uA (was 105 uA)
   * - MR3
     - buffer tail, 2/0.26 um
     - 1/95 (was 1/76)
     - 25 uA (was 33 uA)
   * - MRC on MPC, with RREPC
     - M1n and M1p, one 3/0.13 um finger on 4.8/0.13 um
     - 3/128 (was 6/128)
     - 148 uA (was 283 uA)

The block currents at tt below come from the bias bench, ``signoff sim
signoff/biora.toml bias --corner tt --samples 0 -j 1``, on the extracted
core, which prints each block's current from its own branch: Ls for the input
stage and a zero-volt probe in the supply of the bias, stage 2 and the buffer
(``spice/biora.spice``). The figures before the rework come from the same
command and bench on the sources of the previous revision.

.. list-table::
   :header-rows: 1

   * - block
     - before
     - now
   * - input_stage
     - 6.478 mA
     - 6.492 mA
   * - stage2
     - 2.781 mA
     - 2.779 mA
   * - buffer
     - 2.584 mA
     - 2.564 mA
   * - bias
     - 2.600 mA
     - 0.814 mA
   * - supply power
     - 17.33 mW
     - 15.18 mW

Of the bias current at tt, the beta multiplier takes 97 uA, its cascode bias
24 uA, the ctat branch 49 uA, the formed current 98 uA in MPF and 37 uA in
MPS, the replica feeds 284 uA and the compensation 225 uA (MPC and MPC2).

The input-stage current holds its spread over the corners. The figures come
from the core configuration's bench, ``signoff sim signoff/core.toml core
--corner CORNER --samples 0 -j 1`` (row core_input_current, 5 to 7 mA), and
the supply change from ``signoff sim signoff/biora.toml bias --corner CORNER
--samples 0 -j 1``, each on the extracted core.

.. list-table::
   :header-rows: 1

   * - corner
     - input-stage current, before / now
     - change from 1.08 to 1.32 V, before / now
     - bias current now
   * - tt
     - 6.474 / 6.492 mA
     - 0.15 / 0.53%
     - 0.814 mA
   * - slow_cold
     - 6.398 / 6.317 mA
     - 1.10 / 1.65%
     - 0.706 mA
   * - slow_hot
     - 6.479 / 6.511 mA
     - 3.68 / 2.06%
     - 0.876 mA
   * - fast_cold
     - 6.206 / 6.274 mA
     - 1.86 / 2.09%
     - 0.743 mA
   * - fast_hot
     - 6.916 / 6.878 mA
     - 0.55 / 0.56%
     - 0.992 mA

The shaping was searched on the schematic over the five corners at once,
with the input-stage current of the previous revision at each corner and the
supply change in the cost, by throw-away scripts outside the project, and the
replica widths of stage 2 and the tail were then set for their block
currents at tt. The mismatch row reads a sigma over mean of 3.93% at tt
(``signoff sim signoff/biora.toml bias --corner tt --samples 30 -j 2``,
extracted core), against 3.58% from the same command on the previous
revision. MRC, MPC and MPC2 give most of it, since the compensation loop
passes their offsets on to VBN1.

Surroundings and retune
-----------------------

Every whole-amplifier bench runs the signal devices on the kit's RF card
(rfmode=1), feeds every supply and ground pin through the package model
(1 nH and 0.2 ohm on VDD and VDDI, 0.2 nH and 0.05 ohm on VSS and VSSI,
50 fF of pad), carries the well junction of M1p on SRCP in the extracted
core (40.3 fF from the kit's n-well area and perimeter figures, ``make
extracted``), and loads each undrawn RF node with at least 40 fF. On these
surroundings the corners-closed design gave a band floor of 6.10 dB at tt
and 5.31 dB at slow_hot, with 7.96 dB of ripple and S11 of -4.64 dB at tt
(sparam bench on the sources before the retune).

The gain budget and the block currents below were run before the gate coil
on M2a and the retune that came with it (section Gate coil on M2a), and
before the replicas' degeneration (RREP and RREPC) was scaled to the shorter
Ls. The cost table and the per-finger bound were run on the present design.
The README's results table gives the figures of the final sign-off run.

Retuned passives
~~~~~~~~~~~~~~~~

The ladder, stage 2 and the buffer were searched over the five corners at
once, with S21's floor and ripple, S11, S22, the noise figure and K and mu
over the bond-wire sweep in the cost. The search ran as a throw-away script
outside the project, and its result is written into the schematics and
``spice/biora.spice``.

.. list-table::
   :header-rows: 1

   * - element
     - corners-closed design
     - now
   * - Lp (shunt coil at the pad)
     - 2.76 nH
     - 3.39 nH
   * - Lg (series gate coil)
     - none, GATE joins PAD
     - 0.465 nH
   * - Ls, Lsp
     - 0.80, 0.56 nH
     - 0.646, 0.824 nH
   * - X1 load: Cl, rppd, Lx
     - 51.6 um MIM, 326 ohm, 5.07 nH
     - 60.6 um MIM, 100 ohm, 4.76 nH
   * - Cca, Lga (M2a's coupling and gate coil)
     - 36.5 um MIM, none
     - 32.3 um MIM, 0.376 nH
   * - M2a, M2b units
     - 30 um in 15 fingers, 24 um in 12
     - 24.6 um in 5 fingers, 29 um in 3
   * - Lint, Cint
     - 2.70 nH, 10 um MIM
     - 3.45 nH, 9.39 um MIM
   * - Lch, Cb
     - 6.91 nH, 57.7 um MIM
     - 5.20 nH, 31.9 um MIM
   * - Rpk, Lpk
     - 17 ohm, 1.40 nH
     - 15.9 ohm, 0.948 nH
   * - follower units
     - 34 um in 17 fingers
     - 27 um in 4 fingers
   * - series rppd, Cout
     - 12.7 ohm, one 81.9 um MIM
     - 12.8 ohm, three 72.2 um MIMs
   * - tie from VSS to VSSI
     - none
     - two branches of 25 ohm and four 69.5 um MIMs

A single MIM may be 75 um a side at most (the kit's rule MIM.g, 5625 um2), so
Cout is three MIMs in parallel and each tie branch four.

Gain budget
~~~~~~~~~~~

Node voltages of the sparam deck at slow_hot, saved by a copy of the deck run
outside the project, give each stage's share of S21. X1 is referred to the
voltage at RFIN.

.. list-table::
   :header-rows: 1

   * - frequency
     - input stage, X1 over RFIN
     - stage 2, X2 over X1
     - buffer, RFOUT over X2
     - S21
   * - 3.1 GHz
     - 12.1 dB
     - 1.6 dB
     - -8.8 dB
     - 7.2 dB
   * - 6.85 GHz
     - 9.5 dB
     - 7.9 dB
     - -9.3 dB
     - 7.4 dB
   * - 10.6 GHz
     - 5.2 dB
     - 11.9 dB
     - -9.0 dB
     - 7.1 dB

The follower with its series rppd loses about 9 dB, of which the follower
itself takes 7.1 to 7.7 dB. A matched follower can't give more than -6 dB,
because its 1/gm and the series rppd must add to 50 ohm. The input stage and
stage 2 together give 13.7 to 17.2 dB, and the floor would need 17 dB at
every frequency with the buffer's loss. At tt (sparam bench) the floor is
8.51 dB, 1.45 dB above slow_hot.

Block currents at tt (bias bench): input stage 6.49 mA, stage 2 2.78 mA,
buffer 2.56 mA, bias 0.81 mA. The supply power at fast_hot is 18.56 mW
(bias bench at fast_hot), so about 4 mA of the 24 mW row is unused. It can't
buy gain: more current in stage 2 and the buffer raises the loop through the
shared VSS wire as fast as the floor (S21 band floor, attempt 3).

Cost of each surrounding
~~~~~~~~~~~~~~~~~~~~~~~~

``make costs`` adds the surroundings one at a time to signoff's deck of the
schematic core, and ends with signoff's own deck of the extracted core. The
core's devices run at pre_layout=1 up to the third step and at pre_layout=0
from it on, so that step tells the devices' own switch apart from the
wiring.

.. list-table::
   :header-rows: 1

   * - step
     - tt: floor, ripple, S11
     - slow_hot: floor, ripple, S11
   * - schematic, plain card, ideal pins
     - 9.11, 7.06, -2.62 dB
     - 7.64, 7.39, -3.83 dB
   * - RF card
     - 8.49, 6.61, -5.63 dB
     - 7.12, 6.77, -6.79 dB
   * - core devices at pre_layout=0
     - 10.54, 5.88, -3.57 dB
     - 8.81, 6.64, -4.59 dB
   * - package
     - 11.13, 3.87, -10.67 dB
     - 9.66, 3.96, -9.07 dB
   * - well junction on SRCP
     - 11.11, 3.34, -10.38 dB
     - 9.64, 3.47, -9.05 dB
   * - 40 fF wire loads
     - 10.11, 2.26, -9.47 dB
     - 8.70, 2.60, -9.18 dB
   * - extracted core
     - 8.82, 2.50, -12.89 dB
     - 7.56, 2.62, -10.87 dB

The design was tuned with every surrounding in place, so the early steps are
off tune, which is why the package step improves the match. The RF card costs
0.5 to 0.6 dB of floor, the wire loads 0.9 to 1.0 dB and the core's wiring
1.1 to 1.3 dB, while the devices' pre_layout switch alone gives back 1.7 to
2.1 dB (``make costs``). Against the corners-closed design on the same
surroundings, the retune and the gate coil on M2a won back 2.72 dB of floor
at tt and 2.25 dB at slow_hot, and took the ripple from 7.96 to 2.50 dB and
S11 from -4.64 to -12.89 dB at tt.

Bond-wire sweep
~~~~~~~~~~~~~~~

The stability bench sweeps the supply wires at 0.5 and 2 nH, each with either
ground wire alone at 0 and 0.5 nH and the other at its nominal 0.2 nH. The
least K and mu over the sweep are 1.049 and 1.074 at fast_cold and 1.199 and
1.166 at fast_hot (``signoff sim signoff/biora.toml stability --corner CORNER
--samples 0``), both with 2 nH on the supply wires. Stage 2 returns its
current through the VSS wire, and the bounce of VSS against VSSI is what sets
K. The damped tie between the two grounds holds it above 1, and the retune's
cost held K over the sweep, which is what limits the floor (S21 band floor,
attempts 2 and 3). With 2 nH on the supply wires and both ground wires
raised together to 0.4 nH, K falls below 1, so these figures hold only for
the package's 0.2 nH on each ground wire.

Gate coil on M2a
~~~~~~~~~~~~~~~~

The noise figure in the band is highest at 10.6 GHz, where the input stage
gives least gain to X1. Before the coil, ngspice's per-device noise summary
on the noise bench's deck at slow_hot and 10.6 GHz put 43% of the output
noise in M2a, 21% in the input pair, 10% in M2b, 9% in the follower and its
tail and 7% in the rppds of the ground tie, and the noise figure was 5.91 dB
there (noise bench). M2a's own noise is set against the voltage on its gate,
and its Cgs loads X1 with the wire load.

Lga (0.376 nH) between Cca and M2a's gates resonates with their Cgs near
the upper band edge, so the gate swings more than X1 there. Stage 2 and the
buffer were retuned with it, with the same cost as the retune above. The
noise figure in the band is now 4.33 dB at tt, 5.31 dB at slow_hot and
5.05 dB at fast_hot, and the floor 8.82, 7.56 and 7.73 dB (noise and sparam
benches of the sign-off run, extracted core). A larger Lga lifts the gain
further but takes K over the bond-wire sweep below 1 with 0.5 nH on VSSI, so
its value is held by the stability term of the cost.

Wire loads
~~~~~~~~~~

Stage 2 and the buffer are not drawn yet, so each of their RF nodes carries a
wire load (cap_cpara) taken from the figures that the drawn core's extraction
uses. The kit's Magic extraction rules give the capacitance to the substrate
below.

.. list-table::
   :header-rows: 1

   * - layer
     - area, aF/um2
     - fringe, aF/um of edge
   * - Metal1
     - 35.0
     - 39.6
   * - Metal2
     - 18.2
     - 34.8
   * - Metal3
     - 12.0
     - 31.4
   * - Metal4
     - 8.9
     - 29.1
   * - Metal5
     - 7.1
     - 27.5
   * - TopMetal1
     - 5.6
     - 37.4

A 3 um TopMetal1 line then carries 91.6 aF per um and a 2 um Metal5 line
69.2 aF per um. A via stack from Metal1 to TopMetal1 with 2 by 2 um landings
adds at most 2.0 fF, counting every landing as if nothing shielded it. The
routes below are estimates from a floor plan with stage 2 beside the core's
X1 port and the buffer beside stage 2, each with a stack at both ends.

.. list-table::
   :header-rows: 1

   * - node
     - route
     - estimate
     - load in the schematic
   * - X1, beyond the core's port
     - 300 um of TopMetal1
     - 31.4 fF
     - 40 fF
   * - M2b's gate
     - 200 um of Metal5
     - 17.7 fF
     - 40 fF
   * - X2
     - 350 um of TopMetal1
     - 36.0 fF
     - 40 fF
   * - follower's gate
     - 150 um of Metal5
     - 14.3 fF
     - 40 fF
   * - follower's source
     - 200 um of TopMetal1
     - 22.2 fF
     - 40 fF
   * - M2a's drain
     - 100 um of Metal5, inside stage 2
     - 10.8 fF
     - 15 fF

Every load is raised to at least 40 fF, the floor set for an undrawn RF
node, and M2a's drain, which is local to stage 2,
keeps 15 fF.

Per-finger second bound
~~~~~~~~~~~~~~~~~~~~~~~

``make perfinger`` runs the sparam and noise benches at every corner on
signoff's own netlist of the core, one device per finger with no well
junction, in place of the project's netlist of one device per PCell. The
per-PCell columns come from the sparam and noise benches on these sources.

.. list-table::
   :header-rows: 1

   * - corner
     - floor, per PCell
     - floor, per finger
     - NF, per PCell
     - NF, per finger
   * - tt
     - 8.82 dB
     - 8.17 dB
     - 4.33 dB
     - 4.75 dB
   * - slow_hot
     - 7.56 dB
     - 6.79 dB
     - 5.31 dB
     - 5.80 dB
   * - fast_hot
     - 7.73 dB
     - 7.27 dB
     - 5.05 dB
     - 5.52 dB

The per-finger netlist reads lower, because each one-finger device carries
the RF card's Cgg term for fewer than three fingers.

Schematics as sources
---------------------

The leaf cells are hand-drawn xschem schematics, netlisted by xschem in the
Makefile. Before any resizing, the netlists made from the new schematics gave
the first cut's figures to the printed digit: ``signoff sim
signoff/biora.toml sparam --corner tt`` gave S21 18.562 dB, S11 -11.177 dB,
S22 -7.324 dB, K 11.871 and mu 1.3822, and the bias bench at tt gave
18.269 mW and 6281.1 uA, as the SPICE sources had. A device-by-device
comparison of the old and new netlists, by a throw-away script outside the
project, found the same devices, nodes and parameters.

Input stage alone
-----------------

The input_zin and input_noise benches drive the extracted core with its
source coils, loaded by stage 2 and the buffer (``signoff sim
signoff/biora.toml input_zin --corner CORNER --samples 0``, and input_noise at
slow_hot). No row reads them.

.. list-table::
   :header-rows: 1

   * - corner
     - real part into GATE, 3.1 / 6.85 / 10.6 GHz
     - C_in
   * - tt
     - 45.4 / 36.5 / 76.1 ohm
     - 1.89 pF
   * - slow_cold
     - 41.9 / 35.7 / 77.9 ohm
     - 1.72 pF
   * - slow_hot
     - 41.5 / 35.6 / 68.7 ohm
     - 1.46 pF
   * - fast_cold
     - 45.0 / 36.1 / 80.6 ohm
     - 2.14 pF
   * - fast_hot
     - 44.2 / 36.0 / 76.1 ohm
     - 1.87 pF

The ladder turns this real part, which runs from 35 to 81 ohm, into S11 of
-10.8 dB or less at every corner. At slow_hot the input stage alone has a
noise figure of 3.49 dB at most in the band and 2.45 dB at 6.85 GHz, against
the whole amplifier's 4.70 dB at most (run A).

Gain, match and noise over the corners
--------------------------------------

.. list-table::
   :header-rows: 1

   * - corner
     - S21 min / max
     - ripple
     - S11
     - S22
     - NF max
     - mu
   * - tt
     - 14.38 / 16.36 dB
     - 1.98 dB
     - -11.68 dB
     - -13.23 dB
     - 3.77 dB
     - 1.775
   * - slow_cold
     - 14.72 / 16.41 dB
     - 1.69 dB
     - -10.81 dB
     - -12.17 dB
     - 3.16 dB
     - 1.781
   * - slow_hot
     - 12.74 / 14.92 dB
     - 2.18 dB
     - -11.94 dB
     - -12.49 dB
     - 4.70 dB
     - 1.777
   * - fast_cold
     - 14.94 / 17.07 dB
     - 2.13 dB
     - -11.84 dB
     - -14.08 dB
     - 2.97 dB
     - 1.777
   * - fast_hot
     - 14.27 / 16.46 dB
     - 2.19 dB
     - -12.73 dB
     - -14.44 dB
     - 4.16 dB
     - 1.784

K stays above 14 from 0.5 to 30 GHz at every corner. The group delay at tt
runs from 86.9 to 163.1 ps (run A, extracted core), half a span of 38.1 ps,
which misses the 30 ps stretch target. The search traded it against the gain floor at
slow_hot.

Linearity
---------

The twotone bench (6.80 and 6.90 GHz tones at -45 and -35 dBm, transistors,
tt) gives an IIP3 of -13.7 dBm with 15.2 dB of gain at 6.85 GHz, against
-15.5 dBm with 20.3 dB for the first cut. The follower limits it. In a run on
a copy of the sources with the tail source widened from 7 to 10 fingers,
IIP3 rose to -12.9 dBm, but the supply power at fast_hot reached 27.4 mW
against the 24 mW row. The -10 dBm stretch target is therefore not met.

Headroom
--------

The stack voltages at 1.08 V are now lower than in the first cut, because the
reference holds the pair's current near typical at the slow corners instead
of letting it fall to 0.57 times. M1n and M2a reach 0.250 V at slow_cold and
0.269 V at slow_hot against saturation voltages of 0.229 and 0.256 V (headroom
bench). The project's stack_headroom row (0.40 V) stays on the pending list
with this figure, after the three attempts recorded in the design failures.
The gain floor, the noise figure and the supply change hold at both slow
corners.

Mismatch
--------

The input_current_sigma row runs 30 fixed-seed samples at tt on the extracted
core, where each finger has its own draw: sigma over mean is 2.45%. ``make
mismatch300`` (300 samples of the bias bench at tt, same netlist) gave
a sigma over mean of 2.63% (5.47 to 6.26 mA, sigma 155 uA), within the
row's 5%. That run took 28 minutes of wall time on 8 cores, beside ``make
crossings``.

Start-up and enable
-------------------

Settling after the supply ramp takes 0.03 us at most and after enable 0.84 us
at most (slow_hot), against 2 us (``signoff sim signoff/biora.toml startup``
and ``enable`` at each corner, ``--samples 0 -j 1``, extracted core). With the
start-up device's gate tied to VSS in the schematic and the layout (the
planted fault dead_startup, applied to a copy of the sources), the reference
stays at zero at slow_cold and starts only through leakage at the other
corners (1.36 us at fast_cold), so the fault still fails the startup_settle
row.

Corner crossings
----------------

``runs/crossings.toml`` pairs ss devices with bcs passives (rppd at 234 ohm
per square, against 260) and ff devices with wcs passives (286 ohm per
square), and holds fast_hot_lowv (ff, 1.08 V, 85 C) as a crossing of supply
and temperature. On this design the crossings of process against passives
fail rows of the specification. The noise figure is above 5.5 dB at
fast_wcs_hot, and the S21 floor is below 10 dB at all four of them, as it is
at every corner. The project's ripple row misses at fast_wcs_hot and
slow_bcs_hot. ``make crossings`` has not recorded figures of this design, so
none are given here.

The table below is of the corners-closed design, from ``make crossings``
on that design (the sparam, noise, bias, startup and enable benches once at
each corner of ``runs/crossings.toml``, ``signoff sim runs/crossings.toml
BENCH --corner CORNER --samples 0``, extracted core, plain card and ideal
pins, outside CI). slow_cold is a corner of the configuration as well and
gave the same figures as run A.

.. list-table::
   :header-rows: 1

   * - corner
     - S21 min / max
     - ripple
     - S11
     - NF max
     - input current
     - supply change
     - least stack Vds
   * - fast_hot_lowv (ff, 1.08 V, 85 C)
     - 12.89 / 15.00 dB
     - 2.11 dB
     - -12.99 dB
     - 4.32 dB
     - 6.36 mA
     - 0.43%
     - 0.343 V
   * - slow_bcs_cold (ss, 1.08 V, -40 C)
     - 13.63 / 17.53 dB
     - 3.90 dB
     - -11.69 dB
     - 3.06 dB
     - 7.11 mA
     - 2.60%
     - 0.201 V
   * - slow_bcs_hot (ss, 1.08 V, 85 C)
     - 10.66 / 16.10 dB
     - 5.44 dB
     - -13.55 dB
     - 4.71 dB
     - 7.20 mA
     - 11.4%
     - 0.201 V
   * - fast_wcs_cold (ff, 1.32 V, -40 C)
     - 12.74 / 15.60 dB
     - 2.86 dB
     - -11.88 dB
     - 3.45 dB
     - 4.42 mA
     - 2.76%
     - 0.591 V
   * - fast_wcs_hot (ff, 1.32 V, 85 C)
     - 11.94 / 14.58 dB
     - 2.64 dB
     - -12.59 dB
     - 4.87 dB
     - 4.74 mA
     - 0.92%
     - 0.548 V

On the corners-closed design the project's own rows missed at the
crossings of process against passives:

* s21_floor: 10.66 dB at slow_bcs_hot and 11.94 dB at fast_wcs_hot, against
  12 dB;
* s21_ripple: 3.90 dB at slow_bcs_cold and 5.44 dB at slow_bcs_hot, against
  3 dB;
* input_supply: 11.4% at slow_bcs_hot, against 5%.

The cause is the reference's dependence on rppd. Every current of the
reference is a voltage across rppd: the beta multiplier's unit current and
MD's current (the beta multiplier's copy less the CTAT current through RC)
both grow by 1.3 to 1.5 times from wcs to bcs passives, and each replica
receives their difference, so it follows rppd about as 1/R. On the
corners-closed design, from wcs to bcs (286 to 234 ohm per square, 18% less)
the input-stage current rose by 23% at ss and -40 C (5.78 to 7.11 mA), and
at ff and -40 C it fell by 22% from bcs to wcs (5.65 to 4.42 mA). At ss and
1.08 V the extra current left M1n and M2a at 0.20 V, below their saturation
voltage, so the gain fell and tilted, and the replica mirrors left
saturation, so the current rose with the supply. With wcs passives at ff the
current was 0.75 times typical and the gain floor fell below 12 dB.

Three attempts on the corners-closed design, recorded in ``doc/attempts/`` and
run on the schematic core by throw-away scripts outside the project, found no
design that holds the crossings: reweighting the reference (its dependence on
rppd hardly moved), scaling every branch by one factor from 0.8 to 1.2 (the
two crossings want opposite factors), and shaping each branch against the
figures (best: a ripple of 3.54 dB at ss, 85 C with bcs, and a floor of
12.64 dB on the schematic at ff with wcs, about 11.9 dB once extracted). A
current that did not follow rppd would need a reference not set by a resistor,
which was not tried. The case stays on the pending list as failing, and is not
held as a row, since the crossings run outside CI. No row's limit was changed.

The drawn core
--------------

``layout/core.py`` draws the core with the kit's PCells in rows. M1n's eight
units share a row with the replica finger MR1, which sits between the
compensation finger MRC and a dummy of the same size, with dummies at both
ends. The beta multiplier's pair is B B A B B with dummies and RREF has dummy
stripes. The PMOS mirrors fill two interdigitated rows with dummies at the
ends, each centred on its diode: MPS among MP3's six units, MP4 and MP5, and
MP1 with MP2 among MPF's two units, MP6 and MP7. MD sits between its two
copies MSF, and MX beside MY between dummies. The coupling MIMs sit over the
pair, joined at GATE by TopMetal1. The core measures 28646 um2 with 1145 fF
of wiring capacitance (``signoff run signoff/core.toml``, SIGNOFF PASS in
16 s: DRC clean, LVS matched, the via fault caught, the input-stage current
6.27 to 6.88 mA over the corners), and the project's own rule script gives a
largest tie distance of 14.3 um and no wide-metal spacing violation on the
same GDS.

Schematic core against extracted core, whole amplifier (S21 floor, S11, NF
max):

.. list-table::
   :header-rows: 1

   * - corner
     - S21 min, schematic / extracted
     - S11 max, schematic / extracted
     - NF max, schematic / extracted
   * - tt
     - 15.05 / 14.38 dB
     - -14.03 / -11.68 dB
     - 3.50 / 3.77 dB
   * - slow_cold
     - 15.30 / 14.72 dB
     - -13.39 / -10.81 dB
     - 2.95 / 3.16 dB
   * - slow_hot
     - 13.44 / 12.74 dB
     - -15.08 / -11.94 dB
     - 4.36 / 4.70 dB
   * - fast_cold
     - 15.53 / 14.94 dB
     - -13.25 / -11.84 dB
     - 2.79 / 2.97 dB
   * - fast_hot
     - 14.94 / 14.27 dB
     - -14.18 / -12.73 dB
     - 3.89 / 4.16 dB

The schematic figures come from ``signoff sim signoff/biora.toml sparam
--corner CORNER --schematic`` and the same for noise, the extracted ones from
run A. The core's wiring costs 0.6 to 0.7 dB of the gain floor, 1.4 to
3.1 dB of S11 and 0.2 to 0.3 dB of noise figure. With the extracted core the
gain floor is 12.74 dB at slow_hot, 2.74 dB over the specification's 10 dB,
so the wiring leaves the 2 dB of gain margin that the architecture asks.

Behavioural model
-----------------

``model/biora.va`` is a two-port with 50 ohm at both ports and three blocks
in cascade, as the amplifier has them: the input block (from the source's emf
through the ladder and the pair to X1), stage 2 (X1 to X2) and the buffer (X2
into the 50 ohm load). Each block is a gain, four second-order sections
built from internal nodes and ddt, and a tanh limiter whose saturation level
is the block's largest output amplitude. A white noise source at the input
block's input and one at stage 2's input give the noise figure. The output is
twice the buffer's output behind 50 ohm, so a matched load sees the buffer's
output. It holds only continuous-time constructs and is compiled by OpenVAF
(``make model``).

The model bench (``benches/fit_model.py``) fits the parameters at each corner
from runs of the blocks alone, never from the whole amplifier's S21:

* an AC run of each block on transistors, inside the whole amplifier so that
  it carries its real load, with stage 2 and the buffer each driven by a
  series source placed between their driver and their input. Four
  second-order sections are fitted to the response of the input block and
  of stage 2, and three to the buffer's (its fourth stays a unity pass),
  from 1 to 20 GHz, weighted to the band and within 0.2 dB across it;
* a transient at 6.85 GHz of each block at four amplitudes (20 to 200 mV
  peak of the incident wave for the input block, 20 to 350 mV at the input
  of stage 2 and of the buffer; 1 ns to settle, then ten periods). The
  describing function of tanh is fitted to the fundamental's gain within
  0.5 dB, about the transient's own small-signal gain. A block that
  compresses by less than 0.5 dB over its sweep gets no limiter: at every
  corner that is the input block;
* noise runs from 3.1 to 10.6 GHz: the amplifier's noise at X1 sets the
  input block's density, and the amplifier's output noise referred back to
  stage 2's input through the fitted stage 2 and buffer, less the input
  block's noise at X1, sets stage 2's.

The fitted model then runs in ngspice from the OSDI file: AC from 0.5 to
20 GHz, noise across the band, a single-tone sweep at 6.85 GHz for P1dB, and two tones at
6.80 and 6.90 GHz at -45 and -35 dBm for IIP3. The same bench runs the whole
transistor amplifier (extracted core) for S21 at 6.85 GHz and, at tt, the
transistor two-tone deck. From the sign-off run of ``signoff/biora.toml``
on this design:

.. list-table::
   :header-rows: 1

   * - corner
     - S21 at 6.85 GHz, transistors / model
     - band minimum, transistors / model
     - NF max, transistors / model
     - model IIP3, P1dB
   * - tt
     - 8.97 / 9.32 dB
     - 8.82 / 8.74 dB
     - 4.33 / 5.36 dB
     - -13.45, -22.26 dBm
   * - slow_cold
     - 9.94 / 10.28 dB
     - 9.34 / 8.91 dB
     - 3.58 / 4.28 dB
     - -14.38, -23.18 dBm
   * - slow_hot
     - 7.68 / 8.08 dB
     - 7.56 / 7.15 dB
     - 5.31 / 6.53 dB
     - -12.47, -21.30 dBm
   * - fast_cold
     - 9.47 / 9.81 dB
     - 9.13 / 8.93 dB
     - 3.53 / 4.42 dB
     - -13.86, -22.67 dBm
   * - fast_hot
     - 8.27 / 8.64 dB
     - 7.73 / 7.48 dB
     - 5.05 / 6.23 dB
     - -12.68, -21.51 dBm

The model follows S21 at 6.85 GHz within 0.34 to 0.40 dB (the
model_agreement row, at most 1 dB), while each block's sections follow that
block's own response within 0.03 dB. The rest comes from the split into
blocks. On the design before the gate coil on M2a, the product of the three
blocks' responses from the model bench's block runs, each with its real load,
lay 0.36 to 0.46 dB above the whole amplifier's S21 at 6.85 GHz (block files
multiplied by a throw-away script). Coupling between the stages through the
shared supply and ground wires is the likely cause and was not traced. The model's noise figure lies 0.7 to 1.2 dB
above the transistors' and no row checks it, so the model is pessimistic on
noise. At tt its IIP3 of -13.45 dBm lies 0.20 dB below the transistors'
-13.25 dBm (the model_iip3 row, at most 2 dB).

The corners-closed design (run A) had the model within 0.051 dB of S21 at
6.85 GHz and within 0.15 dB of the noise figure, with three sections a
block.

With Cint in stage 2 ten times too small (the interstage_cap fault, run A's
fault check) S21 at 6.85 GHz falls to between -1.23 and 0.16 dB on the
transistors, the model fitted to the faulted blocks follows it within
0.023 dB, and the model's band minimum falls to between -4.22 and -3.04 dB
at the five corners, which the model_floor row catches. At tt the fault
also moves the model's IIP3 4.77 dB from the transistors'.

``make linearity`` runs the model of each corner of the last sign-off run for
P1dB and two-tone IIP3 (tones 100 MHz apart at -45 and -35 dBm) at 3.1,
6.85 and 10.6 GHz; it took 19 s of wall time on 8 cores and is not part of
CI. Across the band the figures move by 1.4 dB at most at a corner: P1dB
runs from -23.2 dBm (slow_cold, 6.85 GHz) to -20.2 dBm (fast_hot,
3.1 GHz) and IIP3 from -14.4 to -11.5 dBm. The table is in the datasheet's
section on linearity.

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
  only about 0.25 V at the slow corners.
* **Coil Q.** Every coil is a lumped model with a series resistance for Q of
  8 at 6.85 GHz and 5 fF per nH from each end to VSS. The series resistance
  also carries the DC current, so Lch drops about 0.1 V.
* **Wiring.** The published design took its wiring from an EM solver. Here
  the drawn core is extracted (capacitance only) in the same run and put back
  into the whole amplifier at every corner, while the coils stay outside it.
  Stage 2 and the buffer are not drawn and keep estimated wire loads (the
  kit's cparasitic).
* **Degeneration of both devices.** The published input stage returns M1p's
  source to the supply. biora degenerates it by Lsp and decouples the supply
  at the far end of Lsp, so that M1p's gm adds to the input's real part.
* **Inductive first-stage load.** X1 is loaded by an AC-coupled rppd in series
  with a coil (Lx), both in stage2 outside the drawn core, to hold the first
  stage's gain toward 10.6 GHz.
