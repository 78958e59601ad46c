Design notes
============

Each note gives a failure met while designing, its cause and its fix. The
notes up to the mirror loop damping come from schematic simulation of the
first cut. The later ones come from the drawn core, extracted for
capacitance, unless they say otherwise. The records of the runs outside CI
follow the notes.

Mirror twin left floating
-------------------------

The first operating point drew 81 mA from vdd, with 4 mA in each Q1 instance
and no current in Qref. The first segment of the 20 RB twin started on a node
named nref, which was no port of the mirror, so the Qref bases floated and the
bench current lifted the mirror node until RB drove Q1 hard. The twin now
starts on the mirror node iref, and the op bench prints Ic1/IREF at every
corner.

Coil loss expressions
---------------------

ngspice stopped on the coil model with an undefined parameter, because pi is
not known inside the parameter expressions of a subcircuit. The expressions use
the number 6.283185307 for 2 pi.

Start values detuned by the coil leads
--------------------------------------

With the plan's start values and the coil leads in the netlist, the gain peaks
fell at 2.12 and 5.12 GHz and the input reactance zeros at 1.89 and 4.88 GHz.
After the first retune S21 at 5.25 GHz was 7.2 dB at slow_hot, under the 8 dB
limit. Two causes added up. Each lead pair adds about 0.24 nH to its coil, which
the plan did not carry, and Cbe of 0.9 pF held fT,eff too low for the Q = 10
load. The nine input and tank elements were retuned together over all five
corners with the leads in place. Cbe came down to 0.24 pF, Le to 0.162 nH, and
L1 went up to 3.0 nH with C1 at 0.685 pF, which lowers the notch branch loss at
5.25 GHz. S21 at 5.25 GHz is now 11.8 dB at slow_hot.

Operating point lost at fast_hot
--------------------------------

With an earlier divider (25 segments) the sparam bench lost its operating
point at fast_hot. The first Newton step gave NaN in the npn13G2 thermal
node, and gmin stepping, source stepping and the transient fallback then
failed. Any of noopiter, a larger gmin or a shunt conductance cured it. Every
run now starts from gmin stepping (spice option noopiter), which changes the
solver path and leaves the circuit alone. A sweep of 100 divider and Qref
emitter variants at the hot and cold corners converged with and without it.

MIM units over the PCell limit
------------------------------

The first Cdec and mirror bypass units were 10 and 9.6 pF, above the 8 pF that
the kit's cmim PCell draws. Cdec is six 6.67 pF units and the mirror bypass
three 7.35 pF units.

Wrong noise plot
----------------

After the two AC runs of a deck, `setplot noise1` picked a plot that held no
noise spectrum, and ngspice raised no error. The noise decks select the plot
with `setplot previous`, and rf.py refuses any plot that is not a noise
spectrum.

Mirror ratio below 20
---------------------

Ic1/IREF is 18.7 to 19.7 over the corners, lower than the 1 to 3% that the
plan expected from self-heating. The 20 Q1 base currents are drawn from the
mirror node and take about 21/beta of IREF from Qref, which is 2.6% at tt and
7% at slow_hot, where beta falls to about 290. The twin cancels the IB RB drop
but not this current. The shortfall costs at most 0.6 dB of gain and is left
as it is, because every row holds with margin.

Mirror loop damping
-------------------

Qref, its 20 RB twin and the bypassed mirror node form a loop with a second
pole near 100 MHz, set by the twin driving the Qref inputs. In a scratch run
with the loop broken at the Qref collectors, a 7.35 pF bypass gave 45 degrees
of phase margin at fast_cold and 29% overshoot of v(iref) on a 10% step of
IREF. The bypass is 22 pF, which gave 69.8 degrees at fast_cold in that run.
The loop is now measured by the mirror_loop bench through the iref port, as
the return ratio from the closed-loop admittance and the admittance of the
node with the loop dead, so it runs on the extracted core. On the schematic
the bench reads 76.0 degrees at fast_cold, and the 2.5 to 6 degrees above the
scratch run are the feedforward through the Qref collector-base capacitance,
which a collector held at AC ground leaves out.

Emitter plate over the slit limit
---------------------------------

The first drawn emitter return was one TopMetal2 plate of 242 by 37 um from the
Q1 row to the emit pin, and the kit's deck refused it (Slt.c.TM2, TopMetal2
wider than 30 um needs slits). The plate is now 11 fingers with 3 um slits,
joined by a bar over the emitter stacks of the row.

TopMetal1 notches at the MIM bridges
------------------------------------

The TopMetal1 bridges that join the top plates of neighbouring Cdec and
bypass units overlapped each plate by only 0.15 um, and the deck reported 15
notches under 1.64 um (TM1.b) where the bridge met the plate edge. The
bridges now overlap both plates by at least 2.5 um.

Coupling capacitor plate on the base
------------------------------------

The first extraction put 127 fF from base to gnd, most of it under the
Ccouple plate, whose bottom plate (Metal5) faced the substrate on the base
side. Ccouple now has its bottom plate on the gate side, where the input
match absorbs it, and base to gnd is 111 fF. The rest is the base bus and
the Q1 base stubs, which the retune carries.

Tanks detuned by the extraction
-------------------------------

With the first-cut values, the extracted core and the core traces in series
with the coils, the worst S11 in band was -8.7 dB at slow_hot and S21 at
5.25 GHz 10.6 dB there (sparam, signoff sim at each corner). The wiring adds
about 110 fF from base to gnd, 70 fF to mid and coll, 60 fF to emit and 47 fF
from base to emit, which adds to Cbe, and the collector and base traces add
111 and 103 pH. The nine input and load
elements were retuned together on the extracted netlist at all five
corners, for the largest worst margin of S21 over each band, S11 and the
notch. Lg went from 1.55 to 1.316 nH, Ls from 2.51 to 2.085 nH, Le from 0.162
to 0.2156 nH, Lp from 1.34 to 1.523 nH, L1 from 3.0 to 3.639 nH, Cbe from
0.24 to 0.15 pF, Cg from 1.39 to 1.80 pF, Cp from 0.69 to 0.58 pF and C1 from
0.685 to 0.57 pF. The worst S11 is now -12.2 dB (fast_cold) and the lowest
S21 over 5.15 to 5.35 GHz 11.2 dB (slow_hot). The same values on the
schematic, which has no wire loads since the core was drawn, give -7.6 dB of
S11 at fast_cold, so the tuning holds only with the extraction in place.
The rsil of each Qref pair went from 1.41 to 2.09 um in length with Le, so
that it stays 40 times the DC resistance of Le, its leads and its trace.

Cascode headroom at fast, hot and 1.71 V
----------------------------------------

With the divider tapped at 20 of 26 segments (0.769 vdd), VCE of Q2 at fast
devices, 105 C and 1.71 V was 1.0999 V on the extracted core, 86 uV under the
1.1 V floor (make crossings). vb2 must lie between 1.272 V (VCE of Q1 of
0.4 V at slow devices and -40 C) and 1.315 V (VCE of Q2 of 1.1 V at fast
devices and 105 C) at 1.71 V, and the 26-segment taps give 0.731 or 0.769
vdd on either side of that window. The divider is now 29 segments tapped at
22 (0.759 vdd). VCE of Q2 there is 1.118 V and VCE of Q1 at slow_cold
0.422 V. The case is the row headroom_q2_fast_hot_low_supply, and both
headroom windows also run over the 10 mismatch samples.

Mirror loop margin on the extraction
------------------------------------

The extraction puts about 43 fF of wiring on the Qref base net, which lowers
the second pole of the mirror loop. On the schematic of the same design the
bench reads 76.0 degrees at fast_cold and up to 91.7 degrees elsewhere, and on
the extraction 56.8 degrees at fast_cold and 68.7 to 85.4 degrees at the other
corners. It is left as it is, because every corner holds more than 45
degrees.

Float ties in the extracted netlist
-----------------------------------

The first fit of the model stopped on the line Rfloat0, which the extraction
adds to tie each floating rppd body to ground through 1e15 ohm. The netlist
reader of hoatwin/model.py skips resistors of 1e12 ohm or more and refuses
any other line it cannot place in the model.

Two-tone level of the model bench
---------------------------------

With both tones at -30 dBm the model read IIP3 -4.8 dBm at tt against
-7.2 dBm for the transistors, and its lower product fell 14.5 dB for 6 dB
less drive. The direct g3 term and the g2 term that returns through the base
network at the tone spacing, and through Le at the sum frequency, nearly
cancel in the model (-51 and -44 dBm of product alone, -62 dBm together), so
at -30 dBm the terms above third order show. Both tones now run at -40 dBm,
where the products of the model and of the transistors fall 3 dB per dB
(-87.7 and -105.4 dBm at -40 and -46 dBm on the model), and the two IIP3
figures at tt are -6.92 and -7.56 dBm. The `make linearity` sweep of the model
holds the 3:1 slope up to -38 to -34 dBm per tone, depending on the corner.

Cubic from a DC sweep
---------------------

g2 and g3 were also taken from an isothermal DC sweep of one Q1 unit against
its intrinsic vbe at tt, which includes the knee and Early terms of the card.
Against the DC law they came out 5% and 8.5% lower, and the model's IIP3 moved
from -6.92 to -6.4 dBm, further from the -7.56 dBm of the transistors. The
model keeps the DC law, g2 = g1/(2 nf VT) and g3 = g1/(6 (nf VT)^2). Turning
self-heating off in every device of the extracted core moved the transistors'
IIP3 at -30 dBm by 0.05 dB, so the model carries no thermal node.

Cross-band figure beyond the cubic
----------------------------------

On the model a 5.25 GHz blocker first lowers the 2.44 GHz gain by about
0.05 dB near -22 dBm and then raises it by 1 dB at -12.4 to -10.8 dBm over the
corners. The transistors do not follow. At tt, with the probe at -40 dBm, their
gain moves by -0.14 dB at a -20 dBm blocker, -0.44 dB at -12 dBm and -0.39 dB
at -6 dBm (scratch transient runs of the extracted core, outside CI). The
cubic on the intrinsic vbe only expands under a large blocker, and Q1 at a
VCE of 0.42 to 0.72 V enters quasi-saturation at the current peaks, which it
does not carry. The model is not changed, because its S21, its IM3 and its
concurrent tone gains agree with the transistors. The model bench prints the
transistors' gain change at the model's xcp1 level at every corner
(xcp1_transistors_gain_change_db), and the datasheet states the model's xcp1
as a figure of the model only.
The model has since gained an envelope term, which follows the transistors'
gain change within 0.5 dB up to a -10 dBm blocker (notes on the envelope
term below).

Model equivalence test that passed a wrong model
------------------------------------------------

The first test of model/hoatwin_core.va against the same equations in plain
SPICE elements drove rfin alone. Ls is outside the core, so nothing past tank
carried signal, and a model with Cmu1 hung on coll passed it. The test now
also drives gate, coll and iref through their loads, and requires signal at
every port, and the Cmu1 slip fails it.

Digits of wrdata outside signoff
--------------------------------

A `make linearity` run failed its step check at fast_hot, with a 4 ps step
read back as 4.0005 ps. Outside signoff, ngspice's wrdata kept 9 significant
digits, and at 100 ns that rounding exceeds the tolerance of the step check.
hoatwin/sweeps.py writes numdgt=10 and one thread into the .spiceinit of each
run folder, as signoff does for its own runs.

Follower out of current under the blocker
-----------------------------------------

On the first extraction of the buffer, rx_blocker read 1.65 dB at slow_cold
against its 1 dB limit, while every other receiver row was met. Under a
-15 dBm blocker at 5.25 GHz the mixer load takes about 1 mA at the peak
(omega C V into about 0.12 pF), as much as the 1 mA tail, and the extraction
adds 36 fF at femit, so the follower ran out of current on falling edges. The
core alone lost 0.56 dB and the follower added about 1.1 dB. Three attempts
were run on the extracted core with the buffer's schematic and the first
drawing's capacitances added (1.58 dB against 1.65 dB on the real
extraction): a tail of 12 units (1.2 mA, the most the power budget allows)
gave 1.18 dB, a tail of five Nx = 2 units gave 1.53 dB, and an active
pull-down gave 0.57 dB. The pull-down is landed. Two termination segments
(150 ohm) sense the follower current at fcoll, and 1 pF carries it to the tail
bases, which sit behind one 300 ohm segment from the bypassed ibuf node. The
tail current and the supply power are unchanged. On the redrawn cell,
rx_blocker is 0.578 dB at slow_cold (`signoff sim signoff/hoatwin.toml
rx_blocker --corner slow_cold`).

Ground rail short of the decoupling plates
------------------------------------------

In the first buffer drawing the top Metal5 ground rail ended 0.1 um short of
the bottom plates of the two decoupling MIMs. One plate floated, LVS counted
four MIMs against three, DRC flagged M5.b and M5.f on the gap, and the
operating point failed. The rail now reaches 0.4 um into both plates.

Buffer fault that missed the extracted cell
-------------------------------------------

The first planted slip in the buffer chained the six termination segments in
series in ip/buffer.spice only. Once the buffer was simulated from its
extraction, the schematic no longer reached any bench, and
buffer_input_passive stayed at +17.2 mS at slow_hot with the patch applied. A
designer who makes this slip draws what the schematic says, so the patch now
changes layout/buffer.py the same way and is built with `make layout`. LVS
still matches, and the row reads -1.31 mS at slow_hot on the patched copy.

Envelope term that spoiled IM3
------------------------------

A linear envelope law, ic1 scaled by 1 + kenv x or exp(kenv x) with x the
low-passed vbe^2, moved the model's IM3 error at tt from 1.2 to 8.4 dB. The
10 MHz beat of the two-tone run passes the low-pass even with a 20 ns corner,
so the term added third-order products of its own. The landed law is
exp(kenv x^2/(abs(x) + xenv)), which is flat at small x and leaves the
small-signal third order to the cubic. The linear form also drove the scale
below zero at large blockers, where ngspice stopped with a time step too
small, and the exponential keeps it positive up to 0 dBm.

Envelope fit stuck at its start
-------------------------------

Envelope and input match feed each other: as gm falls, the real part of the
input falls and vbe rises, so past some kenv the model's gain collapses. A
damped Gauss-Newton fit from one fixed start stayed there at slow_cold with
1.3 dB rms error. The fit now scans kenv xenv from 0 to -0.2 first and raises
the damping tenfold after each failed step.

Envelope knee
-------------

xenv is not fitted. With (nf VT)^2/2 the error at -15 dBm, which the fit
never sees, was 0.550 dB at fast_cold and 0.418 dB at slow_cold. With
(nf VT)^2/8 it fell to 0.359 dB at fast_cold, but the IM3 error there rose to
3.01 dB, worse than the 2.35 dB before the envelope term. (nf VT)^2/4 is
landed, with 0.485 dB at fast_cold and an IM3 error of 0.93 dB.

Parameter digits in the model decks
-----------------------------------

When the model bench's decks moved out of hoatwin/model.py into
benches/model/, every figure at tt stayed the same except
xcp1_transistors_gain_change_db, which moved from -0.437126 to -0.437198 dB.
ngspice keeps 15 significant digits in .param, so one blocker amplitude came
out one rounding step away from the literal of the old deck. Stop times are
passed as strings, because .csparam rounds them, and the 5 ns ramp is a
literal in the decks.

Model path lowercased in a clean clone
--------------------------------------

The first CI run of the receiver landing failed every model row, because
ngspice could not open /tmp/ci.0xeh/main/build/model/hoatwin_core.osdi. The
clone's folder was /tmp/ci.0xeH. The model decks in benches/model/ took the
path from a variable set in the generated run.spice, and ngspice lowercases a
set variable's value, quoted or not. No folder of the working tree had an
upper-case letter, so the bench passed there. The generated run.spice now
carries the pre_osdi command with the path itself, which keeps its case, and
the model bench at tt in that clone gave the same figures as before.

Two-tone sweep past the envelope's range
----------------------------------------

With the envelope term in the model, `make linearity` failed at every corner.
From -18 dBm per tone (fast_cold) to -14 dBm (slow_hot) the model's
third-order product rose above its fundamental, because the envelope and the
input match feed each other and the gain collapses, as it does above a
-10 dBm blocker. Two tones at -16 dBm each peak like one -10 dBm tone. The
sweep now stops at -20 dBm per tone, inside the levels that the blocker rows
check, and ran at all five corners with the parameters of the CI run of
f55dad8.

A unit test failing once in seven
---------------------------------

One run of the whole test suite in seven failed one test, and pytest printed
no name, because `make unit` ran it with -q alone. `make unit` now passes -rf,
so a failure is named in the summary. The suite was then run 27 times on the
last landing and 5 times on this change, on an idle machine and beside running
simulations, with PYTHONHASHSEED fixed to 22 different values, and no test
failed. No test that reads time, the environment or an unseeded random source
was found by reading the tests. The failing test is not known.

Misaligned row in the datasheet
-------------------------------

The datasheet's row "VCE of Q2, fast_hot at 1.71 V" was written by hand with
its figure split over two columns ("1.11" under fast_cold and "8" under
fast_hot). The figure is 1.118 V and now stands under fast_hot alone.

Crossings
---------

`make crossings` runs sparam, noise and op at the crossings below, one
`signoff sim` run each on benches/crossings.toml, which includes
signoff/hoatwin.toml and adds the four corners of transistors against
passives. The figures are from the extracted core of the retuned design.
Every figure meets its limit.

.. list-table::
   :header-rows: 1

   * - Case
     - S21 2.44 / 5.25 GHz (dB)
     - worst S11 (dB)
     - NF low / high band (dB)
     - notch (dB)
     - lowest mu
     - VCE Q1 / Q2 (V)
   * - fast devices and passives, 105 C, 1.71 V
     - 18.31 / 12.55
     - -13.60
     - 2.32 / 2.23
     - 26.13
     - 1.0007
     - 0.579 / 1.118
   * - ss, hbt wcs, res and cap bcs, -40 C, 1.71 V
     - 19.68 / 13.66
     - -15.22
     - 1.60 / 1.53
     - 25.87
     - 1.0007
     - 0.424 / 1.274
   * - ss, hbt wcs, res and cap bcs, 105 C, 1.71 V
     - 16.86 / 11.20
     - -14.63
     - 2.56 / 2.67
     - 26.16
     - 1.0007
     - 0.545 / 1.153
   * - ff, hbt bcs, res and cap wcs, -40 C, 1.89 V
     - 19.47 / 15.20
     - -14.88
     - 2.13 / 1.25
     - 23.77
     - 1.0010
     - 0.578 / 1.300
   * - ff, hbt bcs, res and cap wcs, 105 C, 1.89 V
     - 16.84 / 12.97
     - -16.19
     - 3.20 / 2.17
     - 24.01
     - 1.0010
     - 0.714 / 1.163
   * - slow devices and passives, -40 C, 1.89 V
     - 18.15 / 14.10
     - -13.66
     - 2.28 / 1.49
     - 23.58
     - 1.0010
     - 0.558 / 1.319
   * - tt, supply through 1 nH and 0.2 ohm (sparam only)
     - 18.43 / 13.38
     - -17.07
     - not run
     - 24.85
     - 1.0009
     - not run

Before the divider was retapped, the first case gave 1.0999 V for VCE of Q2,
the failure in the note on cascode headroom. The supply feed of the last case
moves S21 at tt from 18.51 to 18.43 dB at 2.44 GHz and from 13.41 to 13.38 dB
at 5.25 GHz.

Mismatch spread
---------------

`make mismatch` runs 100 fixed-seed samples of sparam and op at tt on the
extracted core (seeds 1 to 100, 36 s). Both mismatch rows hold over all 100.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - Lowest
     - Mean
     - Sigma
     - Highest
   * - S21 at 2.44 GHz (dB)
     - 18.51
     - 18.16
     - 18.53
     - 0.147
     - 18.94
   * - S21 at 5.25 GHz (dB)
     - 13.41
     - 13.10
     - 13.43
     - 0.131
     - 13.79
   * - Ic1/IREF
     - 19.42
     - 17.96
     - 19.49
     - 0.633
     - 21.30
   * - VCE of Q1 (V)
     - 0.5594
     - 0.5542
     - 0.5593
     - 0.0020
     - 0.5648
   * - VCE of Q2 (V)
     - 1.2283
     - 1.2231
     - 1.2283
     - 0.0018
     - 1.2323

The sigma of Ic1/IREF is 3.3% of its mean, below the 5.5% estimated in the
plan for four Qref instances.

ESD diodes at the RF input
--------------------------

The kit's diodevss_2kv (rfin to gnd) and diodevdd_2kv (rfin to vdd) sit in a
drawn cell of their own, hoatwin_esd (layout/esd.py, 32 by 49 um), which the
top level places at rfin. The two PCells stand side by side with their pad
pins facing each other across a Metal2 strap, which is stacked up to the
TopMetal2 rfin pin. The figures below come from the extracted core, buffer
and ESD cell at each corner, through `signoff sim` with `-j 2`.

Diodes that Magic cannot extract
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff's own extraction stops on the kit's ESD diodes, because Magic
extracts their wiring but no device. The cell's netlist is therefore written
by `make layout` (layout/esd_netlist.py). The kit's KLayout LVS deck, run
with --net_only, gives the two diodes. It writes each as a three-terminal
device in the order collector, base, emitter, which is diodevdd_2kv as VSS,
VDD, PAD and diodevss_2kv as VDD, VSS, PAD, and the generator puts them back
into the kit's pin order VDD PAD VSS. Magic's capacitance-only extraction of
the flattened GDS gives the wiring, 64.6 fF in all (13.8 fF from rfin to
vdd, 17.8 fF from rfin to gnd and 33.0 fF from vdd to gnd). The generator
stops on any other device and on capacitance at a net that is no port.
`signoff run signoff/hoatwin_esd.toml` passes DRC, LVS and pex on this
netlist, and holds the capacitance at rfin to at most 100 fF on the cell
alone (81.3 to 87.7 fF over the corners).

The strap from the rfin pin to the diodes is TopMetal2, 24 by 8 um (10 pH
and 33 mohm, `layout/esd.py --report`). It is in series with the diodes
alone, where it changes the impedance of the branch by 0.1% at 5.25 GHz, so
it is not added to the netlist.

Match moved by the diodes
~~~~~~~~~~~~~~~~~~~~~~~~~

With the diodes at rfin and the landed values, the worst S11 became 1.4 to
2.2 dB worse at tt and the fast corners and 0.8 to 1.5 dB better at the slow
corners. The cell puts
84.4 fF across rfin at tt, about 53 fF of junction and 31.6 fF of wiring.
Most of the wiring lies inside the PCells, whose pad and supply combs
interleave on Metal2 (27 fF for the two PCells alone), and the estimate of
53 fF in the design review left it out. The noise figure moved by 0.06 dB or
less. The landed figures are those of the clean-clone CI run of f55dad8.

.. list-table::
   :header-rows: 1

   * - Corner
     - worst S11, landed / diodes in (dB)
     - NF low band, landed / diodes in (dB)
     - NF high band, landed / diodes in (dB)
   * - tt
     - -17.07 / -14.86
     - 2.26 / 2.25
     - 1.83 / 1.81
   * - slow_cold
     - -13.50 / -14.29
     - 2.28 / 2.28
     - 1.51 / 1.48
   * - slow_hot
     - -12.29 / -13.81
     - 3.50 / 3.49
     - 2.67 / 2.61
   * - fast_cold
     - -12.19 / -10.29
     - 1.49 / 1.48
     - 1.29 / 1.30
   * - fast_hot
     - -13.32 / -11.94
     - 2.32 / 2.31
     - 2.21 / 2.22

The input was retuned with the top-level coils alone, and Cg stays at
1.80 pF. Lg from 1.27 to 1.37 nH and Ls from 1.98 to 2.45 nH were swept at
the five corners, by rerunning the sparam and noise decks that signoff sim
had written with the two coil values changed. The worst corner is fast_cold, which gains with Ls, against
slow_hot and slow_cold, which lose, and Lg moves the two the other way. Ls
went from 2.085 to 2.30 nH with Lg at 1.316 nH, which brings the worst S11
back to -12.18 dB (fast_cold) against -12.19 dB landed. The larger coil
raises the NF over 5.15 to 5.35 GHz at slow_hot from 2.61 to 2.75 dB, 0.08 dB
above the landed design, and 2.35 nH would have gained 0.2 dB of S11 for
another 0.04 dB of NF. Every locked row,
every row of the project's own and every receiver row holds at the five
corners and over the 10 mismatch samples.

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 2.44 / 5.25 GHz (dB)
     - worst S11 (dB)
     - NF low / high band (dB)
     - notch (dB)
   * - tt
     - 18.49 / 13.36
     - -18.50
     - 2.29 / 1.90
     - 25.14
   * - slow_cold
     - 18.03 / 13.96
     - -13.36
     - 2.31 / 1.57
     - 23.58
   * - slow_hot
     - 15.00 / 11.36
     - -12.68
     - 3.53 / 2.75
     - 23.74
   * - fast_cold
     - 20.80 / 14.66
     - -12.18
     - 1.51 / 1.36
     - 25.76
   * - fast_hot
     - 18.35 / 12.56
     - -13.32
     - 2.35 / 2.30
     - 26.12

Model runs without the ESD cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once the top level held hoatwin_esd, the model bench stopped on its first
transistor run with "unknown subckt", because the bench's netlist holds only
the cells that it lists. The model runs would have stopped too, because they
take the top level and the model card but nothing from the netlist. The
bench now lists hoatwin_esd beside hoatwin_core and writes esd_cell.spice
into its folder: the ESD cell of the netlist with the kit's diode corner and
the corner's temperature, which every model run includes, so the diodes are
the same in the transistor and the model runs. `make linearity` copies the
file with the model card. The model's S21 errors are 0.003 to 0.046 dB at
2.44 GHz and 0.004 to 0.089 dB at 5.25 GHz, and its blocker errors 0.47 dB
at most (fast_cold, -15 dBm).

Pad cell read as a standard cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The HBM bench stopped with "the schematic of sg13g2_IOPadVdd has no .subckt",
because signoff reads every ``sg13g2_`` instance of a deck as a standard cell.
The pad cell reaches the deck through a wrapper, benches/pad_clamp.spice,
which benches/hbm.toml includes with the kit's I/O netlist. The operating
point then found the matrix singular at the bulk of the cell's RC-trigger
resistors, which take it from sub!, a node that stays local to each
subcircuit unless it is declared global. The wrapper declares sub! global and
ties it to gnd.

Device vectors lost at reset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the HBM bench, the diode currents of the second polarity first read 23 mA
at time zero, because reset drops the device vectors from the save list. The
save lines are repeated after reset.

Unpowered HBM run
~~~~~~~~~~~~~~~~~

The HBM bench was first run on the unpowered IP, with vdd carrying only its
own decoupling and the pad cell. The negative discharge ran, but the positive
one stopped 0.67 ns into the pulse with "timestep too small" at a Q1
instance. Ccouple had pulled the base to 0.97 V while mid sat at 0.03 V, so
Q1 was deep in saturation, with its thermal node only 0.03 K above ambient.
Gear with a reltol of 1e-3 and 1e-4, maxord 2, trapezoidal integration, a
gmin of 1e-10, an rshunt of 1 Gohm and looser vntol and abstol all stopped
within 0.03 ns of the same time. The bench therefore runs the powered IP,
and the unpowered discharge is not recorded.

HBM record
~~~~~~~~~~

`make hbm` discharges 100 pF charged to 2 kV of each polarity through
7.5 uH and 1.5 kohm (a current rise of about 10 ns and a decay of 150 ns)
into rfin of hoatwin with its coils, at tt. The IP is powered from a 1.8 V
regulator of 1 ohm with 1 uF of board decoupling at the package pin and a
bond wire of 1 nH and 0.2 ohm to vdd, and iref carries its 250 uA. The chip's
vdd pad clamp is the kit's vdd pad cell, sg13g2_IOPadVdd (an RC-triggered
hv NMOS clamp from vdd to gnd), in the bench only, and rfout is loaded by
50 ohm. The kit's compact models are not qualified at ESD currents, so these
figures are a record of the clamping path and not a rating. The table is the
run of `make hbm` on commit aec535c, with the extracted cells and the
power-down switches in place (en held high). The first run, on the cells
before the switches, differed only in the peak vdd at +2 kV (2.62 V) and in
Q1's highest base-emitter voltage at +2 kV (1.05 V).

.. list-table::
   :header-rows: 1

   * - Figure
     - +2 kV
     - -2 kV
   * - peak discharge current (A)
     - 1.214
     - -1.215
   * - peak rfin voltage (V)
     - 12.42
     - -8.10
   * - peak vdd (V)
     - 2.53
     - 1.81
   * - peak current of diodevdd_2kv, rfin to vdd (A)
     - 1.124
     - -0.0003
   * - peak current of diodevss_2kv, gnd to rfin (A)
     - -0.090
     - 1.215
   * - peak current of the pad clamp (mA)
     - 2.6
     - 0.07
   * - Q1 base-emitter voltage, lowest / highest (V)
     - 0.41 / 1.07
     - -3.02 / 0.85
   * - Q1 base-collector voltage, lowest / highest (V)
     - -0.58 / 0.87
     - -3.75 / 0.50
   * - Q1 collector-emitter voltage, lowest / highest (V)
     - 0.12 / 1.03
     - 0.35 / 1.81

The positive discharge flows through diodevdd_2kv into vdd and on through
the bond wire into the board's decoupling, so vdd rises by 0.7 V and the pad
clamp takes only 2.6 mA. Most of the clamping voltage is the series
resistance of the diode models (rs over the area, 8.3 ohm for diodevdd_2kv
and 5.7 ohm for diodevss_2kv). At +2 kV rfin reaches 12.4 V, above the
11.3 V breakdown of diodevss_2kv, which then carries 90 mA in reverse. At
-2 kV the fall at rfin reaches the base of Q1 through the input tank, Ls and
Ccouple while Le holds the emitter, and the base-emitter junction is reverse
biased to -3.0 V about 5.5 ns into the pulse, beyond the card's vbe_max of
1.6 V. The diodes at rfin do not limit that swing.

Power-down mode
---------------

The notes below come from schematic simulation of hoatwin_rx with the bench
mixer load, because the drawn cells did not yet carry the power-down switches.

Divider switches and the tap
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The divider's switches add 77 ohm (pmos, top) and 238 ohm (nmos, bottom) at
tt, in the 7 to 22 ratio of the segments, so the tap holds at tt. Their
on-resistances spread differently over the corners, and each corner moved vb2
towards its own headroom floor: VCE of Q1 at slow_cold went from 0.4218 to
0.4191 V and VCE of Q2 at fast_hot and 1.71 V from 1.1180 to 1.1159 V. Both
rows hold, so the tap was not re-set.

vb2 pulled up as en falls
~~~~~~~~~~~~~~~~~~~~~~~~~

In the first power_cycle run at tt, vb2 rose from 1.355 to 1.461 V after en
fell and then relaxed over microseconds through the standby divider. en opens
the bottom switch directly and the top one through the inverter, which at
2u/1u switched near mid-supply, so for a few nanoseconds the top was closed
with the bottom open. An 8u pull-up against a 1u pull-down puts the
inverter's threshold near 1 V, above the bottom switch's, so the top opens
first. The peak is now 1.397 V, of which about 28 mV is Q2's base current
leaving the divider.

Repeated noise names of the MOS model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the switches in place the noise and rx_noise posts failed at every
corner with "variable list is short or repeats a name". The kit's psp103
gives two of each device's noise parts the same name (the flicker noise of
the channel and of its edge). hoatwin.rf now numbers a repeated name when it
is a part of a listed instance, and still refuses any other repeat. The NF
figures are those of the design before the switches to within 0.0005 dB.

Tone kept on through the wake
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first off_state run kept the 0 dBm tone on while en rose. The awake IP
amplifies it by about 18 dB, and at fast_hot Q2's VCE reached 2.32 V and the
follower's 1.82 V. That is a 0 dBm blocker on the awake receiver, which no row
covers, and not the power-down case, because the transmitter's leak ends with
its burst before the LNA wakes. The bench now ramps the tone down by 145 ns
and raises en at 150 ns.

Off-state rectification in long bursts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Under the 0 dBm tone the base of the off Q1 swings by up to 0.8 V about gnd,
and Q1 conducts at the peaks. With iref held at gnd its emitter carried 0.53
mA on average at 2.44 GHz and fast_hot, 0.55 mA at slow_hot, 0.27 mA at tt and
0.12 mA at slow_cold (0.21 mA at 5.25 GHz and fast_hot). The current comes
through Q2, whose base current then discharges vb2 through the standby
divider, with a time constant of microseconds that the 300 ns off_state run
does not reach. Runs of 1 us of the 2.44 GHz tone at the 4 ps step, outside
CI, had vb2 falling from 1.07 to 0.87 V at slow_hot, where an exponential
fitted to it settles at 0.55 V with 1.8 V across Q2. A diode-connected
npn13G2 from vdd to vb2 now feeds that base current. At slow_hot vb2 then
settles at 1.13 V within 0.5 us and Q2's VCE stays under 1.24 V. The diode
cannot help at slow_cold, where it clamps near 0.86 V, so the standby tap
moved from 0.65 to 0.70 vdd. There the fitted drift settles at 1.04 V with
6.8 us, where Q2's VCE peaks near 1.49 V, an extrapolation from the first
microsecond. The clamp sees 0.24 vdd while the IP is on and moves vb2 by
0.3 mV at most. It raises the standby current at fast_hot from 1.20 to
1.25 uA.

Averaged currents at the vb2 node
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Holding vb2 with a source and averaging the source current under the tone, to
find where the node would settle, gave -0.9 uA at 5.25 GHz and fast_hot with
gear at the 4 ps step and +0.4 to +0.65 uA at a 2 ps step or with
trapezoidal integration. About 0.8 mA of tone current flows in and out of the
vb2 bypass, and a fraction of a percent of it survives averaging as an error
of the integration method. The drift in long bursts was therefore read from
transients of the free node, and Q1's rectified current from its emitter
current through Le, which does not pass through the vb2 bypass.

Tone gains through a wake
~~~~~~~~~~~~~~~~~~~~~~~~~

`make wake` ran once at tt on the schematic, with both tones at -30 dBm at
rfin and the 4 ps step over 650 ns. Both gains at the mixer input stayed
within 0.5 dB of their final values (18.71 dB at 2.44 GHz, 13.61 dB at
5.25 GHz) from 108 ns after en rose, where the power_cycle bench at tt gives
a wake of 109 ns on the bias. The gains are read in hann windows of 20
periods, and the 5.25 GHz course ripples by 0.17 dB about its final value,
which is leakage of the 2.44 GHz tone into its 3.8 ns windows. The run took
about 4 minutes of one core.
Run again on the extracted cells (`make wake` on commit aec535c), both gains
are within 0.5 dB of their final values (18.00 dB at 2.44 GHz, 12.97 dB at
5.25 GHz) from 110 ns after en rises, against a wake of 111 ns on the bias
in the power_cycle bench at tt. Before about 75 ns the mirror node is still
charging and the gains stay 40 dB or more below their final values.

Drawing the power-down switches
-------------------------------

The notes below come from the drawn core and buffer, checked with
`signoff run --only drc,lvs,pex` on each cell.

Latch-up spacing of the switches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first drawn core failed LU.b at the inverter's nmos and the mirror
clamp, whose N+ active lay more than 20 um from any substrate tie, the
nearest being the ptap1 at the core's corners. Each nmos of the power-down
groups now has a ptap1 beside its source, strapped to the source's gnd.

Well tap at the edge of its well
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The buffer's ntap1 failed NBL.a (nBuLay width) while the drawn NWell around
the pmos and the tap ended exactly at the tap's own NWell edge, and the core's
failed with the well 0.06 um beyond it. The drawn NWell now reaches 0.46 um
or more past the tap.

Standby tap on the wrong end of the snake
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The standby divider is drawn as rows of rhigh joined end to end. When its tap
moved from the seventh to the sixth segment, the joint fell on the rows' right
end, away from the vb2 route, and LVS found vb2 on the wrong segments. The
script now starts the snake from whichever side puts the tap's joint at the
left and takes both ends from the row count.

Termination fault shorted to en
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The planted termination fault, whose patch chains the six segments and takes
vdd from the last one through a wide stack to its right, stopped with vdd and
en shorted, because that stack now overlapped the en strap of the buffer's
power-down group. The patch now takes vdd up over the last segment on
Metal2, and the patched buffer passes DRC and LVS as before.


Probe labels at the origin
~~~~~~~~~~~~~~~~~~~~~~~~~~

The small cell that the LEF writer's tests draw had every pin label at 0,0,
so the writer found two labels on one TopMetal2 shape. Its labels were placed
with ``db.DTrans(x, y)`` and whole numbers, which KLayout takes as a rotation
code and a mirror flag, not as a displacement. The probe now places them with
``db.DTrans(db.DVector(x, y))``. The cell scripts give integer database units
to ``db.Trans``, which places their labels where they are drawn.


Fault builds that deleted each other's PCell modules
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The divider switch fault failed to build in a clean-clone CI run while it
built everywhere else, which signoff counts as no catch. signoff builds the
faults at the same time, and here the fault's layout/core.py and the buffer
fault's layout/buffer.py loaded the kit's PCell library together. The library
writes each preprocessed module to a fixed name in the temporary folder
(via_stack_code_pre.py, for example), imports it and deletes it, so one
script deleted a file that the other was about to delete and stopped with
FileNotFoundError. Each layout script now loads the library through
load_kit in layout/core.py, which gives the import a temporary folder of its
own. Nine scripts started together, three of each cell, all drew their cells.


Unit tests ahead of the layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first clean-clone CI run with the LEF abstracts failed in pytest, because
`make test` runs the unit tests before signoff, and only the signoff target
built the layout. The view tests compare each LEF with its symbol and found no
LEF, which they count as a failure, not a skip. The unit target now builds the
layout first.
