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
      pad          GATE  Ls to VSSI, Lsp to VDDI  choke Lch, bypass Cb        rppd + Cout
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
| RFIN | input | 50 ohm RF input, DC at VSS through Lp |
| RFOUT | output | 50 ohm RF output, AC-coupled |
| EN | input | CMOS level, high turns every current on |
| VDD | supply | 1.08 to 1.32 V, stage 2, the buffer and the bias |
| VSS | supply | ground of stage 2, the buffer, the bias and the substrate |
| VDDI | supply | 1.08 to 1.32 V, the input stage's PMOS source coil Lsp and its decoupling |
| VSSI | supply | the input stage's return: Ls, Lp and the ladder's shunt capacitor |

Each supply and ground pin has a bond wire of its own. The benches feed every
pin through the package model of `spice/package.spice` (1 nH and 0.2 ohm on
a supply pin, 0.2 nH and 0.05 ohm on a ground pin, 50 fF of pad).

## Results

The figures below come from the final CI run, `.ci/run` on a clean clone on
2026-12-24 with an empty HOME, which took 10 min 13 s of wall time on 8 cores in
all. Its `signoff run signoff/biora.toml` ended SIGNOFF OPEN, with 284 s
for the rows and 222 s for the faults (all three planted faults caught),
and its `signoff run signoff/core.toml` ended SIGNOFF PASS (DRC clean, LVS
matched, the layout fault caught). Its values.csv is identical to that of the
release run below. In every bench of the whole amplifier the
core (input stage and bias) is the extracted netlist of its layout
(capacitance only), and stage 2, the buffer and the coils are schematic;
signoff's values.csv labels every figure "schematic" for that reason. Rows
marked model are read from the Verilog-A model fitted at that corner by the
model bench. Worst is the worst value over the five corners (tt, slow_cold,
slow_hot, fast_cold, fast_hot) where the row applies.

| row | limit | worst | at | netlist | status |
|---|---|---|---|---|---|
| S21, 3.1 to 10.6 GHz, tt | at least 10 dB | 14.38 dB | tt | extracted core | met |
| S11, 3.1 to 10.6 GHz, tt | at most -8 dB | -11.68 dB | tt | extracted core | met |
| S21, 3.1 to 10.6 GHz | at least 10 dB | 12.74 dB | slow_hot | extracted core | met |
| S11, 3.1 to 10.6 GHz | at most -8 dB | -10.81 dB | slow_cold | extracted core | met |
| noise figure, 3.1 to 10.6 GHz | at most 5.5 dB | 4.70 dB | slow_hot | extracted core | met |
| K, 0.5 to 30 GHz | above 1 | 14.32 | fast_cold | extracted core | met |
| mu, 0.5 to 30 GHz | above 1 | 1.775 | tt | extracted core | met |
| settling after a 10 us supply ramp | at most 2 us | 0.04 us | slow_cold | extracted core | met |
| settling after enable rises | at most 2 us | 1.08 us | slow_hot | extracted core | met |
| input-stage current, sigma over mean, 30 samples | at most 5% | 2.45% | tt | extracted core | met |
| supply power at 1.2 V, 27 C | at most 24 mW | 16.62 mW | tt | extracted core | met |
| noise figure at 6.85 GHz (stretch) | at most 4 dB | 2.86 dB | tt | extracted core | met |
| model against transistors, S21 at 6.85 GHz | at most 1 dB | 0.051 dB | fast_cold | model and extracted core | met |
| IIP3 at 6.85 GHz (stretch) | at least -10 dBm | -16.45 dBm | slow_cold | model | missed |
| S21 band minimum (own row) | at least 12 dB | 12.74 dB | slow_hot | extracted core | met |
| S21 band maximum (own row) | at most 20 dB | 17.07 dB | fast_cold | extracted core | met |
| S21 ripple in the band (own row) | at most 3 dB | 2.19 dB | fast_hot | extracted core | met |
| S22, 3.1 to 10.6 GHz (own row) | at most -10 dB | -12.17 dB | slow_cold | extracted core | met |
| supply power at every corner (own row) | at most 24 mW | 22.09 mW | fast_hot | extracted core | met |
| input-stage current, 1.32 V against 1.08 V (own row) | within 5% | 2.95% | slow_hot | extracted core | met |
| least Vds of the stacked devices (own row) | at least 0.40 V | 0.250 V | slow_cold | extracted core | unmet, out of reach |
| largest Vdsat of the stacked devices (own row) | at most 0.30 V | 0.256 V | slow_hot | extracted core | met |
| two-tone IIP3 at 6.85 GHz, transistors (own stretch row) | at least -10 dBm | -13.75 dBm | tt | extracted core | missed |
| group delay variation, tt (own stretch row) | at most 30 ps | 38.1 ps | tt | extracted core | missed |
| S21 band minimum of the model (own row) | at least 12 dB | 12.85 dB | slow_hot | model | met |
| model IIP3 against the transistors' (own row) | within 2 dB | 1.15 dB | tt | model and extracted core | met |

The core's own configuration gives 5.65 to 6.38 mA of input-stage current
over the five corners (row 5 to 7 mA), a largest tie distance of 10.3 um
(LU.b, at most 20 um) and no wide-metal spacing violation, on 28869 um2 of
core with 1372 fF of wiring.

`signoff run --release signoff/biora.toml` was run once on these sources
(2026-12-24, 8 min 23 s of wall time on 8 cores) and ended SIGNOFF OPEN:
21 of 22 rows passed, and the one open row is stack_headroom, recorded as out
of reach with its three attempts. Its fault check caught all three planted
faults, the interstage-cap fault at all five corners (the model's band
minimum fell to -4.22 to -3.04 dB). The datasheet's table and plots come from
that run (`make datasheet`), and so do the model's P1dB and IIP3 at 3.1, 6.85
and 10.6 GHz (`make linearity`, in the datasheet).

`signoff/pending`, which CI prints, holds:

- `biora:spec:stack_headroom`: 0.25 V at slow_cold (M2a and M1n) against
  0.40 V, out of reach after three recorded attempts
  (`doc/attempts/stack_headroom_*.rst`). Every row of the specification
  holds at both slow corners.
- `passive_crossings`: outside CI, at the crossings of process and passives
  (`make crossings`), the project's rows miss: S21's floor 10.66 dB (ss, bcs,
  85 C) and 11.94 dB (ff, wcs, 85 C) against 12 dB, the ripple 5.44 dB and
  the supply change 11.4% (ss, bcs, 85 C). The reference's current follows
  rppd about as 1/R, and three recorded attempts
  (`doc/attempts/passive_crossings_*.rst`) found no design that holds them.
  Every row of the specification holds there.
- `notch`: the switchable 5 GHz interstage notch is later work.
- `stretch_iip3` and `stretch_group_delay`: the missed stretch targets, IIP3
  at 6.85 GHz (model -16.45 dBm at slow_cold, transistors -13.75 dBm at tt,
  against -10 dBm) and the group delay's half span at tt (38.1 ps against
  30 ps), with their reasons.

Runs outside CI are in the design note: `make mismatch300` gave a sigma over
mean of 2.63% over 300 samples, and `make crossings` found every row of the
specification held at the crossings of the ranges.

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
`runs/perfinger.toml`). `make layout-plot` redraws `doc/core_layout.png`.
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
