# biora

biora is a 3.1 to 10.6 GHz low-noise amplifier IP for the receive channel of an
ultra-wideband impulse-radar sensor, in IHP SG13G2 at transistor level. A
fourth-order LC ladder matches the 50 ohm input onto a current-reused NMOS and
PMOS pair, a second current-reused stage with a series-resonant interstage
lifts the upper band, and a source follower drives the 50 ohm load. A
constant-gm beta multiplier with start-up biases every stage through diode
replicas. It runs from one supply of 1.08 to 1.32 V, from -40 to 85 C.

```
          Lp        Lg                                   Lint + Cint
RFIN --+--LLL--+---LLL---[ input_stage ]--X1--[ stage2: M2a -> M2b ]--X2--[ buffer ]-- RFOUT
       |  VSS  |          M1n + M1p             Lx + rppd at X1             follower, tail, Cout
      Cp      GATE        Ls to VSS, Lsp to VDD  choke Lch, bypass Cb
                                 ^               load Rpk + Lpk               ^
                                 | VBN1          ^ VBN2                       | VBT
EN -------------------------[ bias: beta multiplier, start-up, replicas ]-----+
```

The drawn block is `core` (input_stage and bias). The coils are lumped models
outside it.

## Ports

| port | direction | meaning |
|---|---|---|
| RFIN | input | 50 ohm RF input, DC at VSS through Lp |
| RFOUT | output | 50 ohm RF output, AC-coupled |
| EN | input | CMOS level, high turns every current on |
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground |

## Results

RESULTS_TABLE

## Commands

Build everything and run the main job, the sparam and noise benches at tt,
which print their figures:

    make main

Run the tests, which are pytest, the schematic check and `signoff run` on every
configuration in `signoff/`:

    make test

`.ci/run` installs what the tests need and calls `make test`.

## Tools

The project needs these tools of the machine image, none of which is installed
by a package manager:

- `signoff`, the project's sign-off command. Only a run whose last line is
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
  on `signoff/pending`.
- ngspice 45 with the kit's OSDI models.
- xschem, for the netlists of the cell schematics.
- the IHP SG13G2 kit under `$PDK_ROOT`.

Python 3.11 with venv is needed too. `make venv` installs numpy, scikit-rf and
pytest in `.venv`.

## Sources

| path | contents |
|---|---|
| `cells/*.cir` | hand-written SPICE of each leaf cell and of `core`, with the reason for each size beside the device |
| `cells/*.sch`, `cells/*.sym` | xschem schematics and symbols generated from those by `tools/schematic.py` |
| `spice/biora.spice` | top level, with the input coils and the supply decoupling |
| `spice/coil.spice` | coil model, Q of 8 at 6.85 GHz |
| `benches/` | ngspice decks of the sign-off rows and the design runs |
| `rfmeasure/` | S-parameters, noise figure, K and mu from the decks' output |
| `signoff/` | sign-off configuration, the locked rows and the pending list |
| `tests/` | pytest, its cases and the planted faults |
| `doc/` | design note, design review and design failures |
