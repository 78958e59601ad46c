# Hoatwin

Hoatwin is a concurrent dual-band low-noise amplifier IP for IHP SG13G2. One
single-ended npn13G2 cascode with inductive emitter degeneration amplifies
2.40 to 2.48 GHz and 5.15 to 5.35 GHz at once, from one 50 ohm input into a
50 ohm load. A parallel Lg-Cg tank in series with the input gives the input
reactance two zeros, one in each band. A series L1-C1 branch across the
parallel Lp-Cp load puts a notch between the bands and sets the two gain
peaks. The five coils are lumped models with a Q of 10, outside the core, and
each carries its two leads and the core's own trace to it as series resistance
and inductance. The core is drawn by a script, extracted for capacitance, and
every tank is tuned on that extraction.

On the receiver chip the IP drives the RF transconductors of the I and Q
mixers through hoatwin_buffer, a second drawn cell. A 50 ohm rppd termination
to vdd loads rfout, so the core sees the load its tanks were tuned into and
rfout biases an npn13G2 emitter follower. The follower drives mixout through a
coupling MIM. Its tail mirror takes its own reference current, ibuf, and an
active pull-down (150 ohm at the follower collector, 1 pF to the tail bases)
keeps the follower in current under a strong blocker.
hoatwin_rx is the receiver top level, hoatwin with the buffer on rfout.

```
rfin --> [Lg || Cg] --tank--> [Ls] --gate--> [Ccouple] --base--> Q1 --emit--> [Le] --> gnd
                                                  ^        [Cbe]  |
iref --> [mirror: Qref, RB, twin] ----------------+               | (cascode)
vdd  --> [rppd divider, cap_cmim] --vb2----------------------> Q2 |
                                                              |
              vdd <-- [Lp || Cp || (L1 + C1)] <------coll-----+-----> [Cout] --> rfout

rfout --> [Rterm 50 ohm to vdd] --> Qfollow --femit--> [Cmix] --> mixout
ibuf  --> [tail mirror 1:10] ----------------^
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
| coil with its leads and core trace | ip/coil.spice | coil |
| IP top level | ip/hoatwin.spice | hoatwin |
| output buffer | ip/buffer.spice | hoatwin_buffer |
| receiver top level | ip/hoatwin_rx.spice | hoatwin_rx |
| core model, small signal and third order | model/hoatwin_core.va | hoatwin_core (Verilog-A) |
| drawn core | layout/core.py | hoatwin_core (build/gds/hoatwin_core.gds) |
| drawn buffer | layout/buffer.py | hoatwin_buffer (build/gds/hoatwin_buffer.gds) |
| mixer load, a bench part | benches/mixer_load.spice | hoatwin_mixer_load |

## Ports

| Port | Kind | Description |
|---|---|---|
| rfin | RF input | 50 ohm source, DC at 0 V through Lg and Ls |
| rfout | RF output | 50 ohm load, DC blocked by Cout |
| vdd | supply | 1.71 to 1.89 V |
| gnd | ground | substrate, emitter return and divider return |
| iref | bias input | 250 uA, sourced from vdd into the mirror |
| mixout | RF output of hoatwin_rx | to the mixers' RF inputs, DC blocked by Cmix |
| ibuf | bias input of hoatwin_rx | 100 uA, sourced from vdd into the buffer's tail mirror |

The core adds the coil terminals tank, gate, emit, coll and notch. All ten are
TopMetal2 pins on the core edge, labelled in its top cell together with the
inner nets base, mid and vb2, which the operating-point bench probes.

## Results

The figures below come from `signoff run signoff/hoatwin.toml` in the clean-clone
CI run of commit f55dad8, as `make test` runs it, and agree with
doc/datasheet.rst, which gives the same run in full. Rows from the extracted
cells (capacitance only, with the coil leads and the RF traces from
layout/core.py and layout/buffer.py in series) are marked E, and rows from
the Verilog-A model fitted at the same corner are marked M. The receiver rows
are on hoatwin_rx driving the bench mixer load. Mismatch is 10 fixed-seed
samples at tt.

| Figure | Limit | tt | slow_cold | slow_hot | fast_cold | fast_hot | Source |
|---|---|---|---|---|---|---|---|
| S21 at 2.44 GHz (dB) | >= 10 | 18.51 | 18.06 | 15.03 | 20.83 | 18.38 | E |
| S21 at 5.25 GHz (dB) | >= 8 | 13.41 | 14.02 | 11.42 | 14.71 | 12.62 | E |
| lowest S21, 2.40 to 2.48 GHz (dB) | | 18.14 | 17.36 | 14.27 | 20.71 | 18.25 | E |
| lowest S21, 5.15 to 5.35 GHz (dB) | | 13.33 | 13.85 | 11.22 | 14.61 | 12.53 | E |
| worst S11 in both bands (dB) | <= -7 | -17.07 | -13.50 | -12.29 | -12.19 | -13.32 | E |
| worst NF, 2.40 to 2.48 GHz (dB) | <= 4.5 | 2.26 | 2.28 | 3.50 | 1.49 | 2.32 | E |
| worst NF, 5.15 to 5.35 GHz (dB) | <= 5.5 | 1.83 | 1.51 | 2.67 | 1.29 | 2.21 | E |
| notch depth (dB) | >= 15 | 25.14 | 23.58 | 23.73 | 25.76 | 26.11 | E |
| lowest mu, 0.1 to 20 GHz | >= 1 | 1.0008 | 1.0010 | 1.0010 | 1.0007 | 1.0007 | E |
| lowest mu, 1 to 20 GHz | | 1.0116 | 1.0115 | 1.0111 | 1.0127 | 1.0122 | E |
| weaker tone gain, both tones at once (dB) | >= 8 | 13.30 | 13.85 | 11.29 | 14.61 | 12.57 | E |
| idle supply power (mW) | <= 12 | 9.55 | | | | | E |
| VCE of Q1 (V) | 0.4 to 0.8 | 0.559 | 0.422 | 0.541 | 0.579 | 0.716 | E |
| VCE of Q2 (V) | 1.1 to 1.35 | 1.228 | 1.276 | 1.158 | 1.299 | 1.161 | E |
| mirror loop phase margin (deg) | >= 45 | 70.8 | 68.7 | 85.4 | 56.8 | 71.2 | E |
| model S21 error at 2.44 GHz (dB) | <= 1 | 0.024 | 0.044 | 0.029 | 0.012 | 0.011 | M |
| model S21 error at 5.25 GHz (dB) | <= 1 | 0.045 | 0.076 | 0.074 | 0.010 | 0.022 | M |
| model blocker error at -20 dBm (dB) | <= 0.5 | 0.048 | 0.010 | 0.061 | 0.048 | 0.074 | M |
| model blocker error at -15 dBm (dB) | <= 0.5 | 0.105 | 0.330 | 0.078 | 0.485 | 0.033 | M |
| model blocker error at -10 dBm (dB) | <= 0.5 | 0.017 | 0.018 | 0.018 | 0.051 | 0.015 | M |
| IIP3 at 2.44 GHz (dBm), stretch | >= -12 | -8.05 | -8.72 | -7.55 | -7.78 | -6.61 | M |
| cross-band 1 dB point (dBm), stretch, bound | >= -15 | -10 | -10 | -10 | -10 | -10 | M |
| receiver gain at 2.44 GHz (dB) | >= 10 | 18.11 | 18.21 | 15.20 | 19.92 | 17.46 | E |
| receiver gain at 5.25 GHz (dB) | >= 8 | 13.13 | 14.34 | 11.82 | 13.80 | 11.72 | E |
| worst S11 of the receiver (dB) | <= -7 | -17.08 | -13.48 | -12.27 | -12.20 | -13.34 | E |
| worst NF at the mixer input, 2.40 to 2.48 GHz (dB) | <= 4.5 | 2.56 | 2.56 | 4.23 | 1.62 | 2.70 | E |
| worst NF at the mixer input, 5.15 to 5.35 GHz (dB) | <= 5.5 | 2.83 | 2.25 | 4.34 | 1.89 | 3.59 | E |
| receiver notch (dB) | >= 15 | 25.28 | 24.09 | 24.27 | 25.61 | 25.97 | E |
| isolation, mixout to rfin, least of three (dB) | >= 40 | 87.98 | 87.40 | 84.00 | 92.22 | 88.83 | E |
| lowest real part into the buffer (mS) | >= 0 | 18.80 | 17.27 | 16.41 | 21.22 | 20.64 | E |
| 2.44 GHz gain change, -15 dBm blocker (dB) | <= 1 | 0.346 | 0.578 | 0.346 | 0.531 | 0.168 | E |
| receiver idle supply power (mW) | <= 12 | 11.50 | | | | | E |
| buffer headroom (V) | >= 0.3 | 0.671 | 0.726 | 0.602 | 0.733 | 0.600 | E |

Both lowest-mu figures sit at the ends of their spans, at 0.1 and at 20 GHz,
where the output is almost fully reflective and mu follows 1/abs(S22). VCE of
Q2 at fast devices, 105 C and 1.71 V is 1.118 V, a row of the project's own.
Over the mismatch samples the lowest S21 is 18.21 dB at 2.44 GHz and 13.15 dB
at 5.25 GHz, VCE of Q1 stays within 0.558 to 0.565 V and VCE of Q2 within
1.224 to 1.230 V. The model's S21 is within 0.08 dB of the transistors at both
centres and every corner. Its envelope term follows the transistors' gain
change under a 5.25 GHz blocker within 0.5 dB at -20, -15 and -10 dBm, and
the cross-band figure is read from the model only up to -10 dBm, so it is
printed as a bound there at every corner (datasheet, section Linearity on the
model). The receiver gain over the mismatch samples is 17.86 dB or more at
2.44 GHz and 12.93 dB or more at 5.25 GHz. The noise at the mixer input
includes the mixer devices, which add 0.005 dB at most. The buffer's
headroom is the smaller of the follower's and the tail's collector-emitter
voltage, and the isolation is the least of 2.44, 3.845 and 5.25 GHz.
`signoff run signoff/hoatwin_core.toml` passes DRC, LVS
and extraction of the core and holds VCE of Q1 on the core alone at every
corner. `signoff run signoff/hoatwin_buffer.toml` does the same for the buffer,
with its headroom on the buffer alone. The crossing runs and the 100-sample mismatch spread are recorded in
the design notes and the datasheet. What is not met or not built yet is
listed in signoff/pending, which CI prints.

## Use

The commands below do all the set-up on a fresh machine (a Python virtual
environment in build/venv with the packages of requirements.txt). The core is
drawn with the Python that carries the klayout module, $PYTHON_EXE.

| Command | What it does |
|---|---|
| `make layout` | draws the core and the buffer into build/gds/hoatwin_core.gds and build/gds/hoatwin_buffer.gds |
| `make model` | compiles model/hoatwin_core.va with OpenVAF into build/model/hoatwin_core.osdi |
| `make typical` | simulates the IP and the receiver at the typical corner with every bench and prints the figures |
| `make test` | unit tests, then `signoff run` on every configuration in signoff/ (what CI calls) |
| `make crossings` | runs outside CI: sparam, noise and op at the crossings of process, passives, supply and temperature, and the S-parameters with the supply fed through 1 nH and 0.2 ohm, into build/crossings/table.md |
| `make mismatch` | runs outside CI: 100 fixed-seed mismatch samples of sparam and op at tt, into build/mismatch/summary.md |
| `make layout-png` | redraws doc/layout.png and doc/buffer.png from the GDS with layout/plot.py |
| `make linearity` | runs outside CI: a two-tone power sweep of the model at each corner, with the parameters of the last sign-off run, into build/linearity/summary.md |
| `make datasheet` | redraws the plots of doc/datasheet.rst from build/signoff/hoatwin, build/mismatch and build/linearity |
| `make touchstone` | writes 50 ohm S-parameters of the extracted core per corner into build/touchstone/hoatwin_CORNER.s2p |

The project needs `signoff`, its sign-off tool, with ngspice, OpenVAF, Magic,
Netgen, KLayout and the IHP SG13G2 PDK under $PDK_ROOT. The last line of `signoff run`
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

## Layout of the repository

| Folder | Content |
|---|---|
| ip/ | the SPICE subcircuits |
| model/ | hoatwin_core.va, the Verilog-A model of the core |
| layout/ | core.py and buffer.py, the scripts that draw the core and the buffer and give their trace and via figures, and plot.py, which draws doc/layout.png and doc/buffer.png |
| benches/ | ngspice decks: sparam, noise, concurrent, op, mirror_loop, the receiver decks rx_ac, rx_passive, rx_noise, rx_blocker and rx_supply with the bench mixer load mixer_load.spice, buffer_op for the buffer alone, the model bench's decks in benches/model/, and the crossing configuration |
| hoatwin/ | measurement code: rf.py (S-parameters, mu, NF), tones.py (tone gains, supply power), linearity.py (two-tone products, IIP3, the envelope's gain course, the cross-band point), loop.py (mirror loop return ratio), model.py (the model bench: fit, model runs and their comparison with the transistors), receiver.py (receiver gain, isolation, buffer input admittance, blocker and idle figures), crossings.py, mismatch.py and sweeps.py (the runs outside CI), plots.py and touchstone.py (datasheet plots and S-parameter files) |
| signoff/ | the three sign-off configurations (the IP and receiver, the core alone, the buffer alone), the locked rows and the pending list |
| tests/ | unit tests, their decks in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet with its plots, design review, design notes |
