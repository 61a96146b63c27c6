biora datasheet
===============

biora is a low-noise amplifier for 3.1 to 10.6 GHz, made for the receive
channel of an ultra-wideband impulse-radar sensor and built at transistor
level in IHP SG13G2. A fourth-order LC ladder matches the 50 ohm input to a
current-reused NMOS and PMOS pair. A second current-reused stage with a
series-resonant interstage lifts the upper band, and a source follower with a
series rppd drives the 50 ohm load. A beta-multiplier reference with start-up,
whose PTAT current is shaped by a CTAT branch, biases every stage through
diode replicas. The amplifier runs from one supply of 1.08 to 1.32 V on VDD
and VDDI and is turned on by EN.

Block diagram
-------------

::

             Lp                                        Lint + Cint
   RFIN --+--LLL--+--[ core: input_stage ]--X1--[ stage2: M2a -> M2b ]--X2--[ buffer ]-- RFOUT
          | VSSI  |    M1n + M1p, Cp            Lx + rppd at X1             follower, tail,
         pad    GATE   Ls to VSSI, Lsp to VDDI  choke Lch, bypass Cb        rppd + Cout
                             ^ VBN1             load Rpk + Lpk                  ^ VBT
                             |                  ^ VBN2                          |
   EN ----------------[ core: bias: beta multiplier, CTAT shaping, replicas ]--+

The core (input stage and bias) is the drawn block. The coils are lumped
models outside it, and stage 2 and the buffer are schematics with estimated
wire loads.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - pin
     - direction
     - description
   * - RFIN
     - input
     - 50 ohm RF input, at VSSI for DC through Lp
   * - RFOUT
     - output
     - 50 ohm RF output, AC-coupled
   * - EN
     - input
     - CMOS level, high turns every current on
   * - VDD
     - supply
     - 1.08 to 1.32 V, stage 2, the buffer and the bias
   * - VSS
     - supply
     - ground of stage 2, the buffer, the bias and the substrate
   * - VDDI
     - supply
     - 1.08 to 1.32 V, the input stage's PMOS source coil Lsp and its
       decoupling
   * - VSSI
     - supply
     - the input stage's return: Ls, Lp and the ladder's shunt capacitor

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - typ
     - max
     - unit
   * - supply voltage VDD and VDDI
     - 1.08
     - 1.2
     - 1.32
     - V
   * - temperature
     - -40
     - 27
     - 85
     - C
   * - source and load impedance
     -
     - 50
     -
     - ohm

The characteristics are simulated at five corners, which span the box of
process, supply and temperature. The slow corners take the kit's worst-case
(wcs) resistor, MIM and HBT corners, and the fast ones the best-case (bcs).

.. list-table::
   :header-rows: 1

   * - corner
     - MOS process
     - VDD
     - temperature
     - resistor, MIM, HBT
   * - tt
     - typical
     - 1.2 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - slow_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - fast_cold
     - ff
     - 1.32 V
     - -40 C
     - bcs
   * - fast_hot
     - ff
     - 1.32 V
     - 85 C
     - bcs

Electrical characteristics
--------------------------

Every figure comes from the sign-off run of ``signoff run
signoff/biora.toml`` on the sources of this revision (2026-12-24, SIGNOFF
OPEN). Its open rows are the S21 band floors, the model's floor and
stack_headroom, each recorded as out of reach. In every bench of the whole
amplifier the signal devices run on the kit's RF card, and the core is the
project's extracted netlist of its layout (one device per PCell, wiring
capacitance and M1p's well junction), while stage 2, the buffer and the coils
are schematic with 40 fF wire loads. Min and max are taken over the corners
at which a row runs, and typ is the figure at tt. A row marked stretch is a
goal that is printed and gates no sign-off. Rows whose source is the model
are read from the Verilog-A model of the amplifier.

Every figure assumes this package, except where a row moves its wires: a
bond wire of 1 nH and 0.2 ohm on each supply pin (VDD, VDDI), one of 0.2 nH
and 0.05 ohm on each ground pin (VSS, VSSI), and 50 fF of pad on each supply,
ground and RF pin, with 50 ohm at RFIN and RFOUT. With 2 nH on the supply
wires and both ground wires raised together to 0.4 nH, K falls below 1, so
the stability figures hold only for the ground inductance of this package.

.. include:: characteristics.rst

Typical curves
--------------

Every curve below is drawn at the five corners, with the band of 3.1 to
10.6 GHz shaded.

.. figure:: datasheet/sparameters.png

   S21, S11 (solid) and S22 (dashed), from the sign-off run of ``signoff/biora.toml``.

.. figure:: datasheet/noise_figure.png

   Noise figure for a 50 ohm source at 290 K, from the sign-off run of ``signoff/biora.toml``.

.. figure:: datasheet/stability.png

   Rollett K and Edwards-Sinsky mu up to 30 GHz, from the sign-off run of ``signoff/biora.toml``.

.. figure:: datasheet/group_delay.png

   Group delay of S21 in the band, from the sign-off run of ``signoff/biora.toml``.

.. figure:: datasheet/startup.png

   Supply and input-stage current while VDD ramps from 0 V over 10 us with EN tied to VDD, from the sign-off run of ``signoff/biora.toml``.

.. figure:: datasheet/enable.png

   Supply and input-stage current when EN rises at 1 us, after VDD has ramped over 0.5 us, from the sign-off run of ``signoff/biora.toml``.

The S-parameters of each corner are written as Touchstone files
``build/touchstone/biora_CORNER.s2p`` (50 ohm, 0.5 to 30 GHz) by ``make
datasheet``.

Linearity
---------

The model's P1dB and IIP3 at 3.1, 6.85 and 10.6 GHz come from ``make
linearity`` on the models fitted in the sign-off run named above: a
single-tone sweep for P1dB, and two tones 100 MHz apart at -45 and -35 dBm
for IIP3. Every figure here is the model's. The one point where a
transistor run compares them, tt at 6.85 GHz, has the model's IIP3 0.20 dB
below the transistors' -13.25 dBm (model bench). No transistor run checks
the others.

.. list-table::
   :header-rows: 1

   * - corner
     - frequency (GHz)
     - P1dB (dBm)
     - IIP3 (dBm)
   * - tt
     - 3.1
     - -21.57
     - -12.89
   * - tt
     - 6.85
     - -22.26
     - -13.35
   * - tt
     - 10.6
     - -22.08
     - -13.32
   * - slow_cold
     - 3.1
     - -22.72
     - -14.08
   * - slow_cold
     - 6.85
     - -23.18
     - -14.29
   * - slow_cold
     - 10.6
     - -21.94
     - -13.19
   * - slow_hot
     - 3.1
     - -20.49
     - -11.83
   * - slow_hot
     - 6.85
     - -21.30
     - -12.38
   * - slow_hot
     - 10.6
     - -20.56
     - -11.71
   * - fast_cold
     - 3.1
     - -21.70
     - -13.01
   * - fast_cold
     - 6.85
     - -22.67
     - -13.76
   * - fast_cold
     - 10.6
     - -23.13
     - -14.36
   * - fast_hot
     - 3.1
     - -20.24
     - -11.54
   * - fast_hot
     - 6.85
     - -21.51
     - -12.59
   * - fast_hot
     - 10.6
     - -21.99
     - -13.21

Layout
------

.. figure:: datasheet/core_layout.png

   Layout of the core (input stage and bias), drawn by ``layout/core.py`` and extracted in the sign-off run of ``signoff/biora.toml``.
