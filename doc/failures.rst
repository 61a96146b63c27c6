Design failures
===============

Each failure met while designing biora, with its cause and its fix. Figures
come from ``signoff sim`` runs of the benches named, on the schematic.

S11 at fast_hot
---------------

The first sizing gave S11 of -6.7 dB at fast_hot and -8.0 dB at fast_cold,
while tt read -9.5 dB (sparam bench). The input's real part climbed from 50 ohm
at 3.1 GHz to 127 ohm near 10 GHz at fast_hot.

Cause: Lx makes X1 inductive toward the upper band edge. The feedback current
through the input devices' Cgd then carries a negative conductance that grows
with the first stage's gain and with frequency, and it lifts the input's real
part. The constant-gm reference runs 1.59 times the typical current at
fast_hot, so the effect is largest there. With Lx cut to 0.01 nH, S11 at
fast_hot read -10.0 dB, which confirmed the cause.

Fix: the ladder and stage 2 passives were searched over all five corners at
once, with the sparam and noise benches of each corner in every step. Lx went
from 3.82 to 2.92 nH, the X1 load rppd from 140 to 177 ohm, Ls and Lsp from
0.66 to 0.60 nH, Lp from 4.0 to 3.6 nH, Lint from 2.05 to 1.57 nH, Cint from
1.18 to 0.90 pF and Lch from 4.8 to 6.1 nH. S11 is now -10.4 dB at fast_hot
and at most -10.8 dB at the other corners, for 1.1 dB less S21 at slow_cold.

Stack headroom at the slow corners
----------------------------------

The stack_headroom row holds the least Vds of M1n, M2a, M2b and the buffer tail
above 0.40 V, which is the largest saturation voltage of those devices at any
corner (0.30 V, M1n at fast_hot, headroom bench, held by the stack_vdsat
row) plus 0.1 V. The bias bench reads 0.288 V at slow_hot and 0.318 V at slow_cold, both
on M2a, with M1n at 0.302 V and 0.335 V.

Cause: M1n's Vds is VDD less Vsg of M1p, and M2a's is VDD less Vgs of M2b and
the DC drop of Lch (33 ohm at 3 mA). At 1.08 V and ss both gate voltages are
near 0.7 V.

Attempts, each recorded with its result:

1. M1p widened from four to six and to eight units, nothing else changed.
   M1n's Vds at slow_hot rose by 53 and 87 mV, but S11 at fast_hot fell to
   -8.6 and -7.4 dB because C_in grew.
2. M1p at eight units, M2b at six and the follower at five, with the passives
   searched again over the five corners and the least stack voltage in the
   cost. After two passes S21 at slow_cold was 9.7 dB, NF at slow_hot 5.2 dB
   and S11 at fast_hot -7.7 dB, with the stacks still at 0.33 V. Not adopted.
3. The passives and the finger counts of M1p, M2b and the follower searched
   together, from the adopted design, with each device's Vds at both slow
   corners in the cost. Every 10 mV gained on the least stack voltage cost
   about 0.5 dB of S21 at slow_cold. At M1n 0.338 V, M2a 0.341 V and the tail 0.399 V (slow_hot), S21
   at slow_cold had fallen to 11.0 dB, NF at slow_hot risen to 4.8 dB and S11
   at fast_hot to -9.3 dB, still 60 mV short of the bar. Stopped there and
   not adopted, because the gain margin that the drawn core needs was gone.

The bar could be met only with a lower saturation voltage at fast_hot (where
the constant-gm reference runs 1.59 times the typical current) or with the
supply-referenced biasing of M1p and M2b changed, and both change the
architecture. The row stays on the pending list with its figure.

Started-reference threshold of the settle decks
-----------------------------------------------

The settle decks first took half of the 7 mA planned for the pair as their
test that the reference had started. The pair runs 6.3 mA at tt and 3.6 mA at
slow_cold, so a working reference at slow_cold passed the test by 2%. The
threshold is now half of the 6 mA design value.

Coil cell not found
-------------------

With the coil model reached only through the configuration's SPICE include,
signoff gave no value for any bench and reported that the schematic of stage2
has no ``.subckt coil``, which stage2 uses. A leaf cell must find every
subcircuit it uses among the listed cells, so the coil is now also listed as a
cell whose schematic is ``spice/coil.spice``.

Supply dependence of the reference
----------------------------------

The first redesign of the reference moved its PTAT current by 10.5% between
1.08 and 1.32 V at tt (bias cell alone, operating point at both supplies).

Cause: the four MN2 units see a drain voltage that follows the supply
(VDD less Vsg of MP2), and the kit's NMOS at L = 3 um still changes its current
by 6 to 8% between 0.24 and 0.46 V of Vds. The loop of a beta multiplier passes
that error on about one for one. An ideal cascode on MN2 cut the change to
1.6%, one on MP1 changed nothing.

Fix: MC2 cascodes the MN2 side, with its gate from the diode MCB fed by MP7.
The mirror units were widened to 28 um so that MP2's Vsg leaves MC2 room at
1.08 V.

CTAT current of the wrong sign
------------------------------

An rppd across a diode that a PMOS mirror feeds takes its Vgs/R current out of
the diode, so a mirror of that diode carries the PTAT current less the CTAT
one, and the temperature slope grew. The same happened with the rppd across
the beta multiplier's own diode, which lowered the loop's current more at
cold.

Fix: the diode current (PTAT less CTAT) is mirrored as a sink at each replica
node, beside a larger PMOS source from the reference, so the replica receives
the PTAT part less the sink, which is a PTAT current plus the CTAT one.

Input-stage current against supply
----------------------------------

With the reference held to 2 to 3.5% over the supply, the input-stage current
still rose by 11 to 19% from 1.08 to 1.32 V at the five corners (bias bench).

Cause: M1n's drain sits at VDD less Vsg of M1p, and at L = 0.13 um its current
rises by about 12% for 0.22 V of Vds at a fixed gate voltage. L of 0.16, 0.2
and 0.25 um gave 10 to 13%, so a longer M1n does not help. A diode-connected
replica cannot see this.

Fix: one replica unit (MRC) has its drain on a PMOS diode that replicates M1p
(MPC), so its current carries M1n's dependence on the supply. A first version
mirrored it as a sink at VBN1 and held the change to 2 to 6%, but cost about
0.8 mA of bias current. MPC2 now adds it to the CTAT branch instead, where the
replica sinks multiply it, with the same effect for about 0.1 mA.

Replica feed copied through an unmatched drain
----------------------------------------------

In the first cut of the lean bias, with the formed current copied from MX to
MPS by a plain NMOS mirror MY, the input-stage current rose by 4.7 to 5.9%
from 1.08 to 1.32 V at slow_cold and by 5.4% at slow_hot, against 1.1 and
3.7% before (schematic core, throw-away scripts outside the project).

Cause: MY's drain is pshape, VDD less Vsg of MPS, so it follows the supply
while MX's drain stays at its own Vgs. At slow_cold MY's current rose by 7.6%
against MX's from 1.08 to 1.32 V even at L = 2 um, and MP3, whose drain sits
at VBN1, added 2.6%. Together they undid about half of what the drain
compensation took away.

Fix: MX and MY each sit under a cascode from vcas (MXC and MYC, 40/0.5 um),
so both see one drain voltage. The change from 1.08 to 1.32 V is now 2.1% or
less at every corner (bias bench, extracted core).

Cascode bias halved with its feed
---------------------------------

MP7 was cut from four fingers to two to save 24 uA, with MCB left at 4 um.
The input-stage current fell to 4.0 mA at slow_cold, where the reference ran
at 10 uA instead of 27 uA (schematic core, throw-away scripts).

Cause: at half the current MCB's Vgs, and so vcas, fell until MN2's drain
left too little Vds at 1.08 V and -40 C, and the beta multiplier's loop
settled low.

Fix: MCB was halved with MP7 (2/2 um), which keeps its current density and
vcas as before.

Compensation offset of a narrow MRC
-----------------------------------

With MRC one finger of 1 um (about 50 uA), the bias drew 0.77 mA at tt, but
30 mismatch samples at tt gave a sigma over mean of 4.3% for the input-stage
current, against 3.2% for the previous revision in the same run (schematic
core, throw-away scripts).

Cause: the compensation loop passes most of MRC's offset on to VBN1, and a
1/0.13 um device has a threshold sigma of 10.8 mV. MRC, MPC and MPC2 gave
about four fifths of the variance.

Fix: MRC is one 3 um finger with MPC at 4.8 um. The row reads 3.93% (``signoff
sim signoff/biora.toml bias --corner tt --samples 30 -j 2``, extracted core)
for 0.81 mA of bias current at tt.

Power at fast_hot during the retuning
-------------------------------------

The first searches over the passives and the shaping raised the currents
until the supply power at fast_hot reached 27 to 29 mW, above the 24 mW of the
project's row, because power was not in the cost. A later search with the input
current held near 3.3 mA met every other target, but left the pair well below
the 6 mA that its noise budget needs.

Fix: power at every corner and the block currents at tt (input stage 5.9 to
6.7 mA, stage 2 and the tail 2.4 to 3.6 mA) were added to the cost.

Mirror units after sizing
-------------------------

The search sized the mirrors by total width at a fixed finger count, so MP3,
MP6 and the sinks had fingers other than the 7 um of MP2. Writing them as whole
28 um units of 7 um fingers moved the currents by about 10% and the power at
fast_hot to 23.6 mW.

Fix: the shaping was searched again with fingers of the unit width, then the
tail source was set to 7 fingers for 2.6 mA at tt.

Resistors shorter than the kit allows
-------------------------------------

The search gave the series rppd before Cout a length of 0.22 um and Rpk one of
0.40 um, below the 0.5 um of salicide block that rule Rppd.e asks for.

Fix: both are 0.5 um long and wider (15.7 um and 11.5 um), which gives the same
resistance with the contact part included (12.7 and 17.4 ohm at tt).

Reference current against the resistor corner
---------------------------------------------

On the corners-closed design, at the crossings of process against passives
(``make crossings``, extracted core, plain card and ideal pins), the
input-stage current was 7.11 mA at ss, -40 C with bcs passives against 5.78 mA
with wcs, and 4.42 mA at ff, -40 C with wcs passives against 5.65 mA with bcs.
At ss, 85 C and bcs, M1n and M2a were left 0.20 V, S21's floor fell to
10.66 dB, the ripple rose to 5.44 dB and the current rose by 11.4% from 1.08
to 1.32 V.

Cause: every current of the reference is a voltage across rppd. The beta
multiplier's unit current and MD's current both grow by 1.3 to 1.5 times from
wcs to bcs passives, and the replicas receive their difference, so the
input-stage current follows rppd about as 1/R: 23% for the 18% from wcs to
bcs. The five corners of the configuration pair ss with wcs passives and ff
with bcs, where the two shifts partly cancel, so the search over those
corners did not see it.

Fix: none. Three recorded attempts (the reference reweighted, every branch
scaled, each branch shaped against the figures) found no design that holds
the crossings; the records are in ``doc/attempts/``. On this design the
crossings of process against passives fail the noise-figure row at
fast_wcs_hot and the S21 floor rows and the ripple row, and the case is on
the pending list as failing.

Model noise figure from a driven stage 2
----------------------------------------

The first fit of the model's noise gave a noise figure of 7.41 dB at most in
the band at tt, against 3.77 dB for the transistors (model bench, tt).

Cause: stage 2's noise was read as the input-referred noise of the series
source that drives its input in its own run. That run still holds the input
stage, whose noise reaches stage 2's input through the series source, so it
was counted twice. The source's gain to the output is also lower than that of
stage 2's input node, because the node X1 moves against the drive.

Fix: stage 2's density is the output noise of its run referred to X1 through
the fitted stage 2 and buffer, less the input block's own noise at X1. The
model then read 3.80 dB at tt, 3.31 dB at slow_cold and 4.85 dB at slow_hot.

A compression that tanh cannot follow
-------------------------------------

With the interstage-cap fault applied, the input block's gain rose by 1.2 dB
from 20 to 100 mV of drive before it fell, and the tanh fit missed the sweep
by 1.43 dB, so the model bench gave no figure at slow_hot.

Cause: the input block was driven to 0.4 V, far past the amplifier's own
1 dB point, where the faulted block expands.

Fix: the input block is driven to 0.2 V at most (-4 dBm available, 19 dB
above the amplifier's 1 dB point), and a block that compresses by less than
0.5 dB over its sweep is left without a limiter. In the design that holds
for the input block at every corner, where stage 2 and the buffer set the
compression. The faulted circuit now gives the model a band minimum of
-4.1 dB at slow_hot, which the model_floor row catches.

Compression measured against the AC gain
----------------------------------------

In the first release run with the model, the faulted stage 2 missed the tanh
fit by 0.53 dB at slow_cold, so the interstage-cap fault gave no model figure
there.

Cause: the describing function was fitted about the AC gain at 6.85 GHz,
while the transient's fundamental at the smallest drive can differ from it.
In the faulted stage 2 at slow_cold it gave 0.52 dB of gain against 0.73 dB
from AC (in the design the two agree to 0.01 dB), and that offset was read
as compression. Why the faulted stage's transient and AC gains differ was
not traced.

Fix: the tanh is fitted about the transient's own small-signal gain, and
its saturation level is then scaled by the ratio of the AC gain to that
gain, so that the model's small-signal gain stays the AC fit's. The release
run caught the fault at all five corners (model band minimum -4.22 to
-3.04 dB).

Gain on the RF card with the package
------------------------------------

On the kit's RF card, with the package on every pin, the well junction on
SRCP, 40 fF wire loads and the extracted core, the corners-closed design gave
a band floor of 6.10 dB at tt and 5.31 dB at slow_hot, 7.96 dB of ripple and
S11 of -4.64 dB (sparam bench on the sources before the retune).

Cause: each surrounding takes gain (design note, cost of each surrounding),
and the ladder no longer matched once the input's capacitance grew at the
top of the band.

Fix: a series gate coil, longer fingers and a retune over the five corners
with every surrounding in place. The floor is now 8.49 dB at tt and 7.06 dB
at slow_hot, still short of 10 dB, and the s21 rows stay pending after three
recorded attempts.

K over the bond-wire sweep
--------------------------

A retune that left stability out of its cost reached 11.03 dB of floor at tt,
but with 2 nH on the supply wires and 0.5 nH on VSSI, K fell to 0.45 at
fast_cold (stability bench on that design, S21 band floor, attempt 2).

Cause: stage 2 returns M2a's current and its bypass through the VSS wire,
and the bounce of VSS against VSSI reaches the input. On a copy with stage
2's ground on an ideal node, K read 1.17. S12 was -15 dB near 9.7 GHz.

Fix: a damped tie joins VSS and VSSI, and K and mu over the sweep are in the
retune's cost. The least K over the sweep is 1.05 (fast_cold), at about
2.5 dB of floor.

MIM larger than the kit allows
------------------------------

Cout was one MIM of 81.9 um a side, above the kit's largest MIM of 5625 um2
(rule MIM.g), and the first retune asked for 125 um.

Cause: the schematic's MIM has no size check, and the core's DRC does not
see stage 2 and the buffer.

Fix: Cout is three MIMs in parallel, each at most 75 um a side. The retune
with the gate coil on M2a asked for 80.3 um MIMs in the ground tie, so each
tie branch is now four MIMs of 69.5 um.

Model sections short of the input block
---------------------------------------

After the stage 2 retune the model bench gave no value at slow_hot, because
three sections missed a block's response by 0.38 dB at 10.6 GHz, more than
the fit's 0.2 dB bar. The message did not name the block.

Cause: the block was the input block, not stage 2. Its response (source emf
to X1) has a fourth pole pair just above the band, near 10.9 GHz with a Q of
about 2.5, so three sections could follow it only by giving up the top of the
band. Three sections missed the input block by 0.12 to 0.14 dB at the other
corners, and stage 2 by 0.06 to 0.07 dB at every corner.

Fix: every block of the model has a fourth section, and the input block and
stage 2 are fitted with four. The fits now miss by at most 0.023 dB (input
block), 0.026 dB (stage 2) and 0.001 dB (buffer, three sections) at the five
corners. A miss now names its block.

Noise figure at the upper band edge
-----------------------------------

After the retune on the RF card the noise figure in the band was 5.91 dB at
slow_hot and 5.63 dB at fast_hot, against 5.5 dB, both at 10.6 GHz (noise
bench, extracted core).

Cause: at slow_hot and 10.6 GHz, ngspice's per-device noise summary on the
noise bench's deck put 43% of the output noise in M2a, 21% in the input pair,
10% in M2b, 9% in the follower and its tail and 7% in the two rppds of the
ground tie. The input stage gives little gain to X1 at the top of the band,
where M2a's Cgs and the wire load sit on X1, so M2a's channel noise counts
for much at the input. More current in stage 2 did not pay: searches with
M2a at 32 and 36 um (3.6 and 4.5 mA at slow_hot) reached 5.71 and 5.52 dB,
with the floor down to 6.76 and 5.87 dB (throw-away searches outside the
project).

Fix: a series coil of 0.376 nH from CCA to M2a's gates resonates with their
Cgs near the upper band edge, so the gate swings more than X1 there, and
stage 2 and the buffer were retuned with it. The noise figure in the band is
now 5.31 dB at slow_hot and 5.05 dB at fast_hot, and the floor rose from
7.06 to 7.56 dB at slow_hot (noise and sparam benches of the sign-off run,
extracted core).
