# Hoatwin

Hoatwin is a concurrent dual-band low-noise amplifier IP for IHP SG13G2. One
single-ended npn13G2 cascode with inductive emitter degeneration amplifies
2.40 to 2.48 GHz and 5.15 to 5.35 GHz at once, from one 50 ohm input into a
50 ohm load. A parallel Lg-Cg tank in series with the input gives the input
reactance two zeros, one in each band. A series L1-C1 branch across the
parallel Lp-Cp load puts a notch between the bands and sets the two gain
peaks. The five coils are lumped models with a Q of 10, outside the core, and
each carries its two leads as series resistance and inductance.

```
rfin --> [Lg || Cg] --tank--> [Ls] --gate--> [Ccouple] --base--> Q1 --emit--> [Le] --> gnd
                                                  ^        [Cbe]  |
iref --> [mirror: Qref, RB, twin] ----------------+               | (cascode)
vdd  --> [rppd divider, cap_cmim] --vb2----------------------> Q2 |
                                                              |
              vdd <-- [Lp || Cp || (L1 + C1)] <------coll-----+-----> [Cout] --> rfout
```

## Blocks

| Block | File | Subcircuit |
|---|---|---|
| input and degeneration network | ip/input_network.spice | hoatwin_input |
| cascode core | ip/cascode.spice | hoatwin_cascode |
| bias mirror | ip/bias_mirror.spice | hoatwin_mirror |
| cascode base bias | ip/cascode_bias.spice | hoatwin_cbias |
| dual-resonance load | ip/load.spice | hoatwin_load |
| core, every on-core part | ip/hoatwin_core.spice | hoatwin_core |
| coil with its leads | ip/coil.spice | coil |
| IP top level | ip/hoatwin.spice | hoatwin |

## Ports

| Port | Kind | Description |
|---|---|---|
| rfin | RF input | 50 ohm source, DC at 0 V through Lg and Ls |
| rfout | RF output | 50 ohm load, DC blocked by Cout |
| vdd | supply | 1.71 to 1.89 V |
| gnd | ground | substrate, emitter return and divider return |
| iref | bias input | 250 uA, sourced from vdd into the mirror |

## Results

The figures below come from `signoff run signoff/hoatwin.toml` on the
schematic netlist, with estimated wire loads and estimated coil leads, because
the core is not drawn yet. None comes from an extracted layout or from the
model. Mismatch is 10 fixed-seed samples at tt.

| Figure | Limit | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| S21 at 2.44 GHz (dB) | >= 10 | 19.19 | 18.83 | 15.75 | 21.36 | 18.82 |
| S21 at 5.25 GHz (dB) | >= 8 | 13.79 | 14.58 | 11.80 | 15.01 | 12.74 |
| worst S11 in both bands (dB) | <= -7 | -22.75 | -13.92 | -12.37 | -12.61 | -13.18 |
| worst NF, 2.40 to 2.48 GHz (dB) | <= 4.5 | 2.02 | 1.92 | 3.02 | 1.38 | 2.16 |
| worst NF, 5.15 to 5.35 GHz (dB) | <= 5.5 | 1.84 | 1.52 | 2.65 | 1.34 | 2.25 |
| notch depth (dB) | >= 15 | 32.28 | 30.77 | 31.35 | 32.14 | 32.97 |
| lowest mu, 0.1 to 20 GHz | >= 1 | 1.0006 | 1.0007 | 1.0007 | 1.0005 | 1.0005 |
| weaker tone gain, both tones at once (dB) | >= 8 | 13.75 | 14.46 | 11.70 | 15.00 | 12.77 |
| idle supply power (mW) | <= 12 | 9.60 | | | | |
| VCE of Q1 (V) | 0.4 to 0.8 | 0.580 | 0.441 | 0.563 | 0.599 | 0.737 |
| VCE of Q2 (V) | 1.1 to 1.35 | 1.211 | 1.260 | 1.139 | 1.282 | 1.144 |

Over the mismatch samples the lowest S21 is 18.96 dB at 2.44 GHz and 13.58 dB
at 5.25 GHz. The lowest mu sits at 0.1 GHz, where the output is almost fully
reflective and mu equals 1/abs(S22). What is not met or not built yet is
listed in signoff/pending, which CI prints.

## Use

The commands below do all the set-up on a fresh machine (a Python virtual
environment in build/venv with the packages of requirements.txt).

| Command | What it does |
|---|---|
| `make typical` | simulates the IP at the typical corner with every bench and prints the figures |
| `make test` | unit tests, then `signoff run` on every configuration in signoff/ (what CI calls) |
| `make crossings` | runs outside CI: the S-parameters with the supply fed through 1 nH and 0.2 ohm |

The project needs `signoff`, its sign-off tool, with ngspice and the IHP
SG13G2 PDK under $PDK_ROOT. The last line of `signoff run` is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list.

## Layout of the repository

| Folder | Content |
|---|---|
| ip/ | the SPICE subcircuits |
| benches/ | ngspice decks: sparam, noise, concurrent, op |
| hoatwin/ | measurement code: rf.py (S-parameters, mu, NF) and tones.py (two-tone gain, supply power) |
| signoff/ | the sign-off configuration, the locked rows and the pending list |
| tests/ | unit tests, their decks in tests/cases/, planted faults in tests/faults/ |
| doc/ | design review and design notes |
