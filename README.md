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

The IP is switched off by en while the radio transmits. Low, it opens both
ends of the cascode base divider, clamps the mirror node and the buffer's tail
mirror to gnd, and a standby divider of rhigh with a clamp device holds the
cascode base at 0.7 vdd, so no junction leaves the npn13G2 limits under the
transmitter's leak. rfin carries the kit's ESD diodes, diodevss_2kv and
diodevdd_2kv, in a small drawn cell of their own, hoatwin_esd, and the input
match is tuned with them in place.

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
| enable inverter, one in each drawn cell | ip/enable.spice | hoatwin_enable |
| ESD diodes at rfin, a drawn cell | ip/esd.spice | hoatwin_esd |
| core model, small signal and third order | model/hoatwin_core.va | hoatwin_core (Verilog-A) |
| drawn core | layout/core.py | hoatwin_core (build/gds/hoatwin_core.gds) |
| drawn buffer | layout/buffer.py | hoatwin_buffer (build/gds/hoatwin_buffer.gds) |
| drawn ESD cell | layout/esd.py, layout/esd_netlist.py | hoatwin_esd (build/gds/hoatwin_esd.gds, build/esd/hoatwin_esd.spice) |
| mixer load, a bench part | benches/mixer_load.spice | hoatwin_mixer_load |

## Ports

| Port | Kind | Description |
|---|---|---|
| rfin | RF input | 50 ohm source, DC at 0 V through Lg and Ls |
| rfout | RF output | 50 ohm load, DC blocked by Cout |
| vdd | supply | 1.71 to 1.89 V, held at the pin (datasheet, section Operating conditions) |
| gnd | ground | substrate, emitter return, divider return, and the return of the rfin source and the rfout load |
| iref | bias input | 250 uA, sourced from vdd into the mirror |
| mixout | RF output of hoatwin_rx | to the mixers' RF inputs, DC blocked by Cmix |
| ibuf | bias input of hoatwin_rx | 100 uA, sourced from vdd into the buffer's tail mirror |
| en | enable, of every level | 1.8 V CMOS in the vdd domain, high for on; iref and ibuf must be off while en is low |

The core adds the coil terminals tank, gate, emit, coll and notch. All eleven
are TopMetal2 pins on the core edge, labelled in its top cell together with the
inner nets base, mid, vb2 and bref, which the benches probe. The chip's pad
ring must clamp vdd to gnd, because the ESD diode from rfin to vdd closes its
path through that clamp and the IP carries none of its own.

## Results

The figures below come from `signoff run signoff/hoatwin.toml` on commit
0266365, in a work tree whose cells `make layout` had built from that commit,
and agree with doc/datasheet.rst, which gives the same run in full. The CI run
of commit 8290235 on a clean clone gave every figure of the table to the
digits shown. Rows from
the extracted cells (capacitance only, with the coil leads and the RF traces
from layout/core.py and layout/buffer.py in series, and the ESD cell on the
netlist that `make layout` writes) are marked E, and rows from the Verilog-A
model fitted at the same corner are marked M. The receiver and power-down rows
are on hoatwin_rx driving the bench mixer load. Mismatch is 10 fixed-seed
samples at tt.

| Figure | Limit | tt | slow_cold | slow_hot | fast_cold | fast_hot | Source |
|---|---|---|---|---|---|---|---|
| S21 at 2.44 GHz (dB) | >= 10 | 18.49 | 18.03 | 15.00 | 20.80 | 18.35 | E |
| S21 at 5.25 GHz (dB) | >= 8 | 13.36 | 13.96 | 11.36 | 14.66 | 12.56 | E |
| lowest S21, 2.40 to 2.48 GHz (dB) | | 18.11 | 17.33 | 14.25 | 20.69 | 18.22 | E |
| lowest S21, 5.15 to 5.35 GHz (dB) | | 13.27 | 13.78 | 11.16 | 14.56 | 12.48 | E |
| worst S11 in both bands (dB) | <= -7 | -18.50 | -13.36 | -12.69 | -12.19 | -13.32 | E |
| worst NF, 2.40 to 2.48 GHz (dB) | <= 4.5 | 2.29 | 2.31 | 3.53 | 1.51 | 2.35 | E |
| worst NF, 5.15 to 5.35 GHz (dB) | <= 5.5 | 1.90 | 1.57 | 2.75 | 1.36 | 2.30 | E |
| notch depth (dB) | >= 15 | 25.14 | 23.58 | 23.74 | 25.76 | 26.12 | E |
| lowest mu, 0.1 to 20 GHz | >= 1 | 1.0008 | 1.0010 | 1.0010 | 1.0007 | 1.0007 | E |
| lowest mu, 1 to 20 GHz | | 1.0118 | 1.0117 | 1.0114 | 1.0129 | 1.0124 | E |
| weaker tone gain, both tones at once (dB) | >= 8 | 13.25 | 13.79 | 11.23 | 14.56 | 12.52 | E |
| idle supply power (mW) | <= 12 | 9.54 | | | | | E |
| VCE of Q1 (V) | 0.4 to 0.8 | 0.559 | 0.419 | 0.541 | 0.577 | 0.718 | E |
| VCE of Q2 (V) | 1.1 to 1.35 | 1.229 | 1.279 | 1.157 | 1.300 | 1.159 | E |
| mirror loop phase margin (deg) | >= 45 | 70.8 | 68.7 | 85.4 | 56.8 | 71.2 | E |
| model S21 error at 2.44 GHz (dB) | <= 1 | 0.023 | 0.046 | 0.035 | 0.006 | 0.003 | M |
| model S21 error at 5.25 GHz (dB) | <= 1 | 0.043 | 0.078 | 0.089 | 0.004 | 0.013 | M |
| model blocker error at -20 dBm (dB) | <= 0.5 | 0.049 | 0.008 | 0.062 | 0.044 | 0.074 | M |
| model blocker error at -15 dBm (dB) | <= 0.5 | 0.097 | 0.316 | 0.082 | 0.469 | 0.037 | M |
| model blocker error at -10 dBm (dB) | <= 0.5 | 0.017 | 0.016 | 0.018 | 0.071 | 0.015 | M |
| IIP3 at 2.44 GHz (dBm), stretch | >= -12 | -8.03 | -8.70 | -7.54 | -7.76 | -6.61 | M |
| cross-band 1 dB point (dBm), stretch, bound | >= -15 | -10 | -10 | -10 | -10 | -10 | M |
| receiver gain at 2.44 GHz (dB) | >= 10 | 18.09 | 18.18 | 15.18 | 19.90 | 17.44 | E |
| receiver gain at 5.25 GHz (dB) | >= 8 | 13.08 | 14.29 | 11.78 | 13.76 | 11.68 | E |
| worst S11 of the receiver (dB) | <= -7 | -18.52 | -13.34 | -12.67 | -12.19 | -13.33 | E |
| worst NF at the mixer input, 2.40 to 2.48 GHz (dB) | <= 4.5 | 2.59 | 2.58 | 4.26 | 1.65 | 2.73 | E |
| worst NF at the mixer input, 5.15 to 5.35 GHz (dB) | <= 5.5 | 2.90 | 2.32 | 4.41 | 1.95 | 3.67 | E |
| receiver notch (dB) | >= 15 | 25.29 | 24.09 | 24.28 | 25.61 | 25.98 | E |
| isolation, mixout to rfin, least of three (dB) | >= 40 | 88.05 | 87.46 | 84.07 | 92.28 | 88.90 | E |
| lowest real part into the buffer (mS) | >= 0 | 18.71 | 17.18 | 16.28 | 21.16 | 20.55 | E |
| 2.44 GHz gain change, -15 dBm blocker (dB) | <= 1 | 0.340 | 0.568 | 0.341 | 0.521 | 0.165 | E |
| receiver idle supply power (mW) | <= 12 | 11.49 | | | | | E |
| buffer headroom (V) | >= 0.3 | 0.671 | 0.726 | 0.602 | 0.733 | 0.600 | E |
| standby current, en low, references off (uA) | <= 1 at tt, <= 10 | 0.684 | 0.425 | 0.660 | 0.800 | 1.246 | E |
| wake time, bias within 6% (ns) | <= 1000 | 111.3 | 133.2 | 113.4 | 107.4 | 90.7 | E |
| sleep time, supply under 10 uA (ns) | <= 1000 | 23.8 | 24.1 | 35.8 | 17.8 | 24.3 | E |
| off-state junction margin, 0 dBm at rfin (V) | >= 0 | 0.322 | 0.322 | 0.355 | 0.234 | 0.174 | E |
| capacitance at rfin of the ESD cell, on the cell alone (fF) | <= 100 | 84.4 | 81.7 | 87.7 | 81.3 | 87.2 | E |

Both lowest-mu figures sit at the ends of their spans, at 0.1 and at 20 GHz,
where the output is almost fully reflective and mu follows 1/abs(S22). VCE of
Q2 at fast devices, 105 C and 1.71 V is 1.116 V, a row of the project's own.
Over the mismatch samples the lowest S21 is 18.14 dB at 2.44 GHz and 13.06 dB
at 5.25 GHz, VCE of Q1 stays within 0.557 to 0.563 V and VCE of Q2 within
1.226 to 1.230 V. The model's S21 is within 0.09 dB of the transistors at both
centres and every corner. Its envelope term follows the transistors' gain
change under a 5.25 GHz blocker within 0.5 dB at -20, -15 and -10 dBm, and
the cross-band figure is read from the model only up to -10 dBm, so it is
printed as a bound there at every corner (datasheet, section Linearity on the
model). The receiver gain over the mismatch samples is 17.76 dB or more at
2.44 GHz and 12.83 dB or more at 5.25 GHz. The noise at the mixer input
includes the mixer devices, which add 0.005 dB at most. The buffer's
headroom is the smaller of the follower's and the tail's collector-emitter
voltage, and the isolation is the least of 2.44, 3.845 and 5.25 GHz. The
standby current is held to 1 uA at tt and 10 uA at the other corners, the
wake ends when Ic1, vb2 and the buffer's tail current are all within 6% of
final, and the off-state margin is the least margin of every HBT junction to
the npn13G2 card's limits under a 0 dBm tone at 2.44 or 5.25 GHz and through
the wake that follows (datasheet, section Power-down). The ESD cell's
capacitance is held on the cell alone by `signoff run signoff/hoatwin_esd.toml`.
`signoff run signoff/hoatwin_core.toml` passes DRC, LVS
and extraction of the core and holds VCE of Q1 on the core alone at every
corner. `signoff run signoff/hoatwin_buffer.toml` does the same for the buffer,
with its headroom on the buffer alone, and `signoff run signoff/hoatwin_esd.toml`
for the ESD cell, whose diodes the kit's KLayout LVS deck extracts. The
crossing runs and the 100-sample mismatch spread are recorded in the design
notes and the datasheet. What is not met or not built yet is listed in
signoff/pending, which CI prints.

## Integration views

A chip team places the three drawn cells, hoatwin_core, hoatwin_esd and
hoatwin_buffer, and draws the five coils itself. `make layout` writes a LEF
abstract of each cell into build/lef (CLASS BLOCK, every pin on its TopMetal2
shape at the cell edge, all other metal as obstruction), and signoff's lef
check holds each abstract to its layout. xschem/ holds a symbol of each cell
whose pins are the subcircuit's ports in order and the LEF's pins, and
tests/test_views.py holds the three to each other. hoatwin and hoatwin_rx
carry lumped coil models and are simulation views only, so they have no
symbol.

The ESD cell sits on the rfin pad, and the buffer's rfout pin is joined to
the core's rfout with no wire of its own, because hoatwin_rx counts only the
buffer's inner traces there. Each coil is drawn between the core pins below,
with a Q of at least 10 in both bands. The coil value in ip/hoatwin.spice is
the coil alone. Its instance also carries the two TopMetal2 leads from the
core pad to the coil and the core's inner trace to the pin (ltrace, rtrace),
which is already drawn inside the core and must not be drawn again. The drawn
coil with its leads, measured from pin to pin, must therefore equal the coil
value plus the inductance of those leads.

| Coil | Between | Coil value | Leads | Inner trace, not to be drawn |
|---|---|---|---|---|
| xlg | rfin, tank | 1.316 nH | 100 um by 10 um each | 7.08 pH, 22.0 mohm |
| xls | tank, gate | 2.30 nH | 100 um by 10 um each | 103 pH, 1.06 ohm |
| xle | emit, gnd | 0.2156 nH | 60 um by 20 um each | 5.23 pH, 3.27 mohm |
| xlp | coll, vdd | 1.523 nH | 100 um by 10 um each | 111 pH, 0.445 ohm |
| xl1 | coll, notch | 3.639 nH | 100 um by 10 um each | none |

The symbols name their cells as primitives, so a chip netlist includes
ip/hoatwin_core.spice, ip/buffer.spice and ip/esd.spice with the block files
they call, or the extracted netlists that `signoff extract` writes.

## Use

The commands below do all the set-up on a fresh machine (a Python virtual
environment in build/venv with the packages of requirements.txt). The core is
drawn with the Python that carries the klayout module, $PYTHON_EXE.

| Command | What it does |
|---|---|
| `make layout` | draws the core, the buffer and the ESD cell into build/gds with a LEF abstract of each in build/lef, and writes the ESD cell's netlist from the kit's KLayout LVS deck and Magic's capacitance into build/esd/hoatwin_esd.spice |
| `make model` | compiles model/hoatwin_core.va with OpenVAF into build/model/hoatwin_core.osdi |
| `make typical` | simulates the IP and the receiver at the typical corner with every bench and prints the figures |
| `make test` | unit tests, then `signoff run` on every configuration in signoff/ (what CI calls) |
| `make crossings` | runs outside CI: sparam, noise and op at the crossings of process, passives, supply and temperature, and the S-parameters with the supply fed through 1 nH and 0.2 ohm, into build/crossings/table.md |
| `make mismatch` | runs outside CI: 100 fixed-seed mismatch samples of sparam and op at tt, into build/mismatch/summary.md |
| `make symbols` | rewrites the xschem symbols of the drawn cells in xschem/ with xschem/symbols.py |
| `make layout-png` | redraws doc/layout.png and doc/buffer.png from the GDS with layout/plot.py |
| `make linearity` | runs outside CI: a two-tone power sweep of the model at each corner, with the parameters of the last sign-off run, into build/linearity/summary.md |
| `make datasheet` | redraws the plots of doc/datasheet.rst from build/signoff/hoatwin, build/mismatch and build/linearity |
| `make touchstone` | writes 50 ohm S-parameters of the extracted core per corner, followed by its noise parameters from 1 to 8 GHz (NFmin, optimum source reflection, Rn/50, fitted from seven noiseless source impedances), into build/touchstone/hoatwin_CORNER.s2p |
| `make wake` | runs outside CI: 2.44 and 5.25 GHz tones through a whole wake at tt at the 4 ps step, both tone gains against time in build/wake |
| `make hbm` | runs outside CI: a 2 kV human-body-model discharge of each polarity into rfin of the powered IP at tt, with the kit's vdd pad cell as the chip's clamp, into build/hbm |

The project needs `signoff`, its sign-off tool, with ngspice, OpenVAF, Magic,
Netgen, KLayout and the IHP SG13G2 PDK under $PDK_ROOT. The last line of `signoff run`
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

## Layout of the repository

| Folder | Content |
|---|---|
| ip/ | the SPICE subcircuits |
| model/ | hoatwin_core.va, the Verilog-A model of the core |
| layout/ | core.py, buffer.py and esd.py, the scripts that draw the three cells and give their trace and via figures, lef.py, which writes each cell's LEF abstract, esd_netlist.py, which writes the ESD cell's netlist, and plot.py, which draws doc/layout.png and doc/buffer.png |
| benches/ | ngspice decks: sparam, noise, concurrent, op, mirror_loop, the receiver decks rx_ac, rx_passive, rx_noise, rx_blocker and rx_supply with the bench mixer load mixer_load.spice, buffer_op for the buffer alone, esd_rfin for the ESD cell alone, the power-down decks standby, power_cycle and off_state, the model bench's decks in benches/model/, and the configurations outside CI for the crossings, make touchstone (noise_parameters), make wake (wake_tones) and make hbm (hbm, with the pad cell wrapper pad_clamp.spice) |
| hoatwin/ | measurement code: rf.py (S-parameters, mu, NF), tones.py (tone gains, supply power), linearity.py (two-tone products, IIP3, the envelope's gain course, the cross-band point), loop.py (mirror loop return ratio), model.py (the model bench: fit, model runs and their comparison with the transistors), receiver.py (receiver gain, isolation, buffer input admittance, blocker and idle figures), power.py (standby current, wake and sleep times, off-state junction margins, the wake's tone gains), noise_parameters.py (two-port noise parameters), crossings.py, mismatch.py and sweeps.py (the runs outside CI), plots.py and touchstone.py (datasheet plots and S-parameter files) |
| xschem/ | symbols of the three drawn cells and symbols.py, their generator |
| signoff/ | the four sign-off configurations (the IP and receiver, the core alone, the buffer alone, the ESD cell alone), the locked rows and the pending list |
| tests/ | unit tests, their decks in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet with its plots, design review, design notes |
