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
          Lp                                        Lint + Cint
RFIN --+--LLL--+--[ core: input_stage ]--X1--[ stage2: M2a -> M2b ]--X2--[ buffer ]-- RFOUT
       |  VSS  |    M1n + M1p, Cp            Lx + rppd at X1             follower, tail,
      pad    GATE   Ls to VSS, Lsp to VDD    choke Lch, bypass Cb        rppd + Cout
                          ^ VBN1             load Rpk + Lpk                  ^ VBT
                          |                  ^ VBN2                          |
EN ----------------[ core: bias: beta multiplier, CTAT shaping, replicas ]--+
```

The drawn block is `core` (input_stage and bias), laid out by
`layout/core.py`. The coils are lumped models outside it, and stage 2 and the
buffer are schematics with estimated wire loads.

## Ports

| port | direction | meaning |
|---|---|---|
| RFIN | input | 50 ohm RF input, DC at VSS through Lp |
| RFOUT | output | 50 ohm RF output, AC-coupled |
| EN | input | CMOS level, high turns every current on |
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground |

## Results

The figures below come from `signoff run signoff/biora.toml`, run on
2026-12-23 on the sources of this revision (SIGNOFF OPEN). Its wall time was
19 s on 8 cores, with both planted faults caught. Every figure is from the
schematic netlists with estimated wire loads. None is from an extracted layout
or from the model, since neither exists yet. Worst is the worst value over the
five corners (tt, slow_cold, slow_hot, fast_cold, fast_hot) where the row
applies.

| row | limit | worst | at | status |
|---|---|---|---|---|
| S21, 3.1 to 10.6 GHz, tt | at least 10 dB | 18.56 dB | tt | met |
| S11, 3.1 to 10.6 GHz, tt | at most -8 dB | -11.18 dB | tt | met |
| S21, 3.1 to 10.6 GHz | at least 10 dB | 13.49 dB | slow_cold | met |
| S11, 3.1 to 10.6 GHz | at most -8 dB | -10.39 dB | fast_hot | met |
| noise figure, 3.1 to 10.6 GHz | at most 5.5 dB | 4.51 dB | slow_hot | met |
| K, 0.5 to 30 GHz | above 1 | 9.22 | fast_hot | met |
| mu, 0.5 to 30 GHz | above 1 | 1.256 | fast_hot | met |
| settling after a 10 us supply ramp | at most 2 us | 0.07 us | slow_hot | met |
| settling after enable rises | at most 2 us | 0.80 us | slow_hot | met |
| input-stage current, sigma over mean, 30 samples | at most 5% | 1.7% | tt | met |
| supply power at 1.2 V, 27 C | at most 24 mW | 18.27 mW | tt | met |
| noise figure at 6.85 GHz (stretch) | at most 4 dB | 2.52 dB | tt | met |
| model against transistors, S21 at 6.85 GHz | at most 1 dB | | | pending, no model yet |
| IIP3 at 6.85 GHz, model (stretch) | at least -10 dBm | | | not measured, no model yet |
| least Vds of the stacked devices (own row) | at least 0.40 V | 0.288 V | slow_hot | unmet, pending |
| largest Vdsat of the stacked devices (own row) | at most 0.30 V | 0.299 V | fast_hot | met |

What is not met or not built yet is listed in `signoff/pending`, which CI
prints.

## Commands

Build everything (the Python environment, the netlists of the schematics and
the core's GDS) and run the main job, the sparam and noise benches at tt:

    make main

Run the tests, which are pytest and `signoff run` on every configuration in
`signoff/`:

    make test

`.ci/run` installs what the tests need and calls `make test`. Runs too long
for CI are make targets whose results are recorded in the design note:
`make mismatch300` (300 mismatch samples of the bias bench at tt) and
`make crossings` (each bench at the crossings of the ranges, from
`runs/crossings.toml`). `make layout-plot` redraws `doc/core_layout.png`.

## Tools

The project needs these tools of the machine image, none of which is installed
by a package manager:

- `signoff`, the project's sign-off command. Only a run whose last line is
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
  on `signoff/pending`.
- ngspice 45 with the kit's OSDI models.
- xschem, for the netlists of the cell schematics.
- KLayout, which draws the core with the kit's PCells, and Magic and netgen,
  which `signoff` uses for the core's LVS and extraction.
- the IHP SG13G2 kit under `$PDK_ROOT`.

Python 3.11 with venv is needed too. `make venv` installs numpy, scikit-rf,
klayout and pytest in `.venv`.

## Sources

| path | contents |
|---|---|
| `cells/*.sch`, `cells/*.sym` | hand-drawn xschem schematics and symbols of the leaf cells and of `core`, with the reason for each size beside the device |
| `mk/netlists.mk` | netlists of the schematics by xschem |
| `layout/core.py`, `mk/layout.mk` | the core's layout script and its make rules |
| `layout/rules.py` | the project's own LU.b and wide-metal spacing measure |
| `layout/plot.py` | the picture of the layout in `doc/` |
| `spice/biora.spice` | top level, with the input coils and the supply decoupling |
| `spice/coil.spice` | coil model, Q of 8 at 6.85 GHz |
| `benches/` | ngspice decks of the sign-off rows and the design runs, and the headroom command |
| `rfmeasure/` | S-parameters, group delay, noise figure, K, mu and two-tone IIP3 from the decks' output |
| `signoff/` | sign-off configurations (`biora.toml` of kind models, `core.toml` of kind analog), the locked rows and the pending list |
| `runs/` | the crossing corners, run by `make crossings` outside CI |
| `tests/` | pytest, its cases and the planted faults |
| `doc/` | design note, design review, design failures and the layout picture |
