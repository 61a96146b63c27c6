# biora

biora is a 3.1 to 10.6 GHz low-noise amplifier IP for the receive channel of an
ultra-wideband impulse-radar sensor, in IHP SG13G2 at transistor level. A
fourth-order LC ladder matches the 50 ohm input onto a current-reused NMOS and
PMOS pair, a second current-reused stage with a series-resonant interstage
lifts the upper band, and a source follower with a series rppd drives the
50 ohm load. A beta-multiplier reference with start-up, whose PTAT current is
shaped by a CTAT branch, biases every stage through diode replicas. It runs
from one supply of 1.08 to 1.32 V, from -40 to 85 C.

```
          Lp     Lg                                 Lint + Cint
RFIN --+--LLL--+-LL-+--[ core: input_stage ]--X1--[ stage2: M2a -> M2b ]--X2--[ buffer ]-- RFOUT
       |  VSSI      |    M1n + M1p, Cp            Lx + rppd at X1             follower, tail,
      pad          GATE  Ls to VSSI, Lsp to VDDI  Cca + Lga to M2a            rppd + Cout
                                                  choke Lch, bypass Cb
                          ^ VBN1             load Rpk + Lpk                  ^ VBT
                          |                  ^ VBN2                          |
EN ----------------[ core: bias: beta multiplier, CTAT shaping, replicas ]--+
```

The drawn block is `core` (input_stage and bias), laid out by
`layout/core.py`. The coils are lumped models outside it, and stage 2 and the
buffer are schematics with estimated wire loads. A behavioural Verilog-A
model (`model/biora.va`) is fitted at each corner from runs of the three
blocks on transistors and checked against the whole amplifier. The datasheet
is `doc/datasheet.rst`, and the design is described in `doc/design_note.rst`.

## Ports

| port | direction | meaning |
|---|---|---|
| RFIN | input | 50 ohm RF input, DC at VSSI through Lp |
| RFOUT | output | 50 ohm RF output, AC-coupled |
| EN | input | CMOS level, high turns every current on |
| VDD | supply | 1.08 to 1.32 V, stage 2, the buffer and the bias |
| VSS | supply | ground of stage 2, the buffer, the bias and the substrate |
| VDDI | supply | 1.08 to 1.32 V, the input stage's PMOS source coil Lsp and its decoupling |
| VSSI | supply | the input stage's return: Ls, Lp and the ladder's shunt capacitor |

Each supply and ground pin has a bond wire of its own. The benches feed every
pin through the package model of `spice/package.spice` (1 nH and 0.2 ohm on
a supply pin, 0.2 nH and 0.05 ohm on a ground pin, 50 fF of pad). With 2 nH
on the supply wires and both ground wires raised together to 0.4 nH, K falls
below 1, so the stability figures hold only for the ground inductance of this
package.

## Results

The figures below come from `signoff run signoff/biora.toml` and `signoff run
signoff/core.toml` on these sources (2026-12-24), which ended SIGNOFF OPEN and
SIGNOFF PASS. Every whole-amplifier bench runs the signal devices on the
kit's RF card, feeds every supply and ground pin through the package model,
loads each undrawn RF node with at least 40 fF, and simulates the core as the
project's extracted netlist of one device per PCell with M1p's well junction.
Stage 2, the buffer and the coils are schematic. Worst is the worst value over
the five corners (tt, slow_cold, slow_hot, fast_cold, fast_hot) where the row
applies.

| row | limit | worst | at | status |
|---|---|---|---|---|
| S21, 3.1 to 10.6 GHz, tt | at least 10 dB | 8.82 dB | tt | unmet, out of reach |
| S11, 3.1 to 10.6 GHz, tt | at most -8 dB | -12.89 dB | tt | met |
| S21, 3.1 to 10.6 GHz | at least 10 dB | 7.56 dB | slow_hot | unmet, out of reach |
| S11, 3.1 to 10.6 GHz | at most -8 dB | -10.87 dB | slow_hot | met |
| noise figure, 3.1 to 10.6 GHz | at most 5.5 dB | 5.31 dB | slow_hot | met |
| K, 0.5 to 30 GHz | above 1 | 1.424 | fast_hot | met |
| mu, 0.5 to 30 GHz | above 1 | 1.348 | tt | met |
| settling after a 10 us supply ramp | at most 2 us | 0.02 us | tt | met |
| settling after enable rises | at most 2 us | 0.84 us | slow_hot | met |
| input-stage current, sigma over mean, 30 samples | at most 5% | 3.95% | tt | met |
| supply power at 1.2 V, 27 C | at most 24 mW | 15.31 mW | tt | met |
| noise figure at 6.85 GHz (stretch) | at most 4 dB | 3.73 dB | tt | met |
| model against transistors, S21 at 6.85 GHz | at most 1 dB | 0.40 dB | slow_hot | met |
| IIP3 at 6.85 GHz, model (stretch) | at least -10 dBm | -14.38 dBm | slow_cold | missed |
| least Vds of the stacked devices (own row) | at least 0.40 V | 0.238 V | slow_cold | unmet, out of reach |
| largest Vdsat of the stacked devices (own row) | at most 0.30 V | 0.260 V | slow_hot | met |
| two-tone IIP3 at 6.85 GHz, transistors (own stretch row) | at least -10 dBm | -13.25 dBm | tt | missed |
| S21 band minimum (own row) | at least 12 dB | 7.56 dB | slow_hot | unmet, out of reach |
| S21 band maximum (own row) | at most 20 dB | 12.21 dB | slow_cold | met |
| S21 ripple in the band (own row) | at most 3 dB | 2.87 dB | slow_cold | met |
| S22, 3.1 to 10.6 GHz (own row) | at most -10 dB | -16.59 dB | fast_hot | met |
| supply power at every corner (own row) | at most 24 mW | 18.21 mW | fast_hot | met |
| input-stage current, 1.32 V against 1.08 V (own row) | within 5% | 2.35% | slow_hot | met |
| group delay variation, tt (own stretch row) | at most 30 ps | 34.5 ps | tt | missed |
| S21 band minimum of the model (own row) | at least 12 dB | 7.15 dB | slow_hot | unmet, out of reach |
| model IIP3 against the transistors' (own row) | within 2 dB | 0.20 dB | tt | met |
| K, supply wires at 0.5 and 2 nH, one ground wire at a time at 0 or 0.5 nH, the other at 0.2 nH (own row) | above 1 | 1.049 | fast_cold | met |
| mu, supply wires at 0.5 and 2 nH, one ground wire at a time at 0 or 0.5 nH, the other at 0.2 nH (own row) | above 1 | 1.074 | fast_cold | met |

The fault check caught all three planted faults of the amplifier and the
layout fault of the core. The core's own rows give an input-stage current of
at most 6.97 mA at fast_hot (row 5 to 7 mA, core bench). The design note
gives the gain budget, the cost of each surrounding, the bond-wire sweep and
the per-finger second bound, and `doc/attempts/` holds the attempts on the
rows recorded as out of reach.

`signoff/pending`, which CI prints, lists every row above that is not met,
with its figure and reason, and the parts not built yet: the current-density
sizing of the core, the Vdsat margin row with the divider on M1p's gate, the
pull-down on EN, the band linearity targets, the notch, and the two 'tool:'
rows on signoff's per-finger extraction and its LVS of RF devices, each with
the project's own check that stands in.

## Commands

Build everything (the Python environment, the netlists of the schematics,
the core's GDS and the model's OSDI file) and run the main job, the sparam
and noise benches at tt:

    make main

Run the tests, which are pytest and `signoff run` on every configuration in
`signoff/`:

    make test

`.ci/run` installs what the tests need and calls `make test`. Runs too long
for CI are make targets whose results are recorded in the design note:
`make mismatch300` (300 mismatch samples of the bias bench at tt),
`make crossings` (each bench at the crossings of the ranges, from
`runs/crossings.toml`) and `make perfinger` (sparam and noise at every corner
on signoff's own netlist of the core, one device per finger, from
`runs/perfinger.toml`) and `make costs` (the band figures as the surroundings are added one
at a time). `make layout-plot` redraws `doc/core_layout.png`.
`make fingers` prints fT, fmax, input resistance and Cgg of one unit of
each signal device over its finger width at tt (`benches/fingers.sp`, about
a second, also run by the tests), the table of the design note's section
on finger width.

The core is simulated and signed off on the project's own extracted netlist,
which `make extracted` (part of `make all`) writes to
`build/netlists/core.extracted.spice`: Magic's netlist from `signoff extract`
merged into one device per drawn PCell, with M1p's n-well junction on SRCP.

After a sign-off run, `make linearity` runs the model fitted at each corner
of that run for P1dB and two-tone IIP3 at 3.1, 6.85 and 10.6 GHz (printed and
kept in `build/linearity.txt`), and `make datasheet` writes the datasheet's table of
electrical characteristics (`doc/characteristics.rst`), its plots
(`doc/datasheet/`) and a Touchstone file of each corner
(`build/touchstone/biora_CORNER.s2p`) from `build/signoff/biora`. It starts
no run, and fails where a figure or a data file of the run is missing.

## Tools

The project needs these tools of the machine image, none of which is installed
by a package manager:

- `signoff`, the project's sign-off command. Only a run whose last line is
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
  on `signoff/pending`.
- ngspice 45 with the kit's OSDI models.
- OpenVAF, which compiles the behavioural model for ngspice.
- xschem, for the netlists of the cell schematics.
- KLayout, which draws the core with the kit's PCells, and Magic and netgen,
  which `signoff` uses for the core's LVS and extraction.
- the IHP SG13G2 kit under `$PDK_ROOT`.

Python 3.11 with venv is needed too. `make venv` installs numpy, scikit-rf,
matplotlib, pillow, klayout and pytest in `.venv`.

## Sources

| path | contents |
|---|---|
| `cells/*.sch`, `cells/*.sym` | hand-drawn xschem schematics and symbols of the leaf cells and of `core`, with the reason for each size beside the device |
| `mk/netlists.mk` | netlists of the schematics by xschem |
| `layout/core.py`, `mk/layout.mk` | the core's layout script and its make rules |
| `layout/extracted.py` | the core's netlist of one device per drawn PCell, from Magic's netlist of one device per finger |
| `layout/rules.py` | the project's own LU.b and wide-metal spacing measure |
| `layout/plot.py` | the picture of the layout in `doc/` |
| `spice/biora.spice` | top level, with the input coils and the supply decoupling |
| `spice/coil.spice` | coil model, Q of 8 at 6.85 GHz |
| `spice/package.spice` | bond wire and pad of one pin, on every supply and ground pin of the whole-amplifier benches |
| `benches/` | ngspice decks of the sign-off rows and the design runs, the headroom command, the model bench (`fit_model.py`) and the linearity runs of the model |
| `model/biora.va`, `mk/model.mk` | behavioural Verilog-A model of the amplifier and its OSDI build |
| `model/fit.py` | fits of the model's filter sections, limiters and noise to block runs |
| `rfmeasure/` | S-parameters, group delay, noise figure, K, mu (also their least over the bond-wire sweep) and two-tone IIP3 from the decks' output |
| `signoff/` | sign-off configurations (`biora.toml` of kind models, `core.toml` of kind analog), the locked rows and the pending list |
| `runs/` | the crossing corners and the per-finger core, run by `make crossings` and `make perfinger` outside CI |
| `tests/` | pytest, its cases and the planted faults |
| `doc/datasheet.py`, `doc/datasheet.rst` | the datasheet and the script that writes its table, plots and Touchstone files |
| `doc/` | design note, datasheet, design review, design failures, the records of the attempts on out-of-reach rows (`doc/attempts/`) and the layout picture |
