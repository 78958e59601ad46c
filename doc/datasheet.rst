Hoatwin datasheet
=================

Hoatwin is a concurrent dual-band low-noise amplifier for IHP SG13G2. One
single-ended npn13G2 cascode with inductive emitter degeneration amplifies
2.40 to 2.48 GHz and 5.15 to 5.35 GHz at the same time, from one 50 ohm input
into a 50 ohm load. It draws 9.5 mW from 1.8 V at tt on the extracted core
(sign-off run under Performance). The IP is a drawn core of 430 by 262 um
with five external coils. On a receiver chip it drives the I and Q mixers
through hoatwin_buffer, a drawn output buffer of 122 by 125 um, and the two
form the receiver top level hoatwin_rx (section Receiver output). en switches
every block off while the radio transmits (section Power-down), and rfin
carries the kit's ESD diodes in a third drawn cell, hoatwin_esd (section RF
input protection).

Operating principle
-------------------

The input coil Lg and the MIM Cg form a parallel tank near 3.3 GHz, which is
in series with Ls and the input of Q1. Below its resonance the tank is
inductive and above it capacitive, so the input reactance crosses zero once in
each band. Cbe across the base-emitter junction sets fT,eff, and with the
degeneration coil Le it makes the real part of the input near 50 ohm at both
crossings. Ccouple blocks DC between the gate coil and the base.

Q1 is 20 units of npn13G2 with four emitters each, at about 0.25 mA per unit.
Q2, 10 units of the same device, is the cascode, and its collector drives the
load at coll. The load is Lp in parallel with Cp, with the series branch
L1-C1 across it. The branch resonates between the bands, which puts a notch
there, and splits the load into two gain peaks, one in each band. Cout
couples coll to rfout.

The base of Q1 is fed through RB (2 kohm) from the node of a current mirror,
whose reference device Qref (four single-emitter units) is biased by IREF.
The mirror node is bypassed by 22 pF, and a twin of 20 RB units drops the same
base-current voltage at the Qref base, so that Ic1 is about 19.4 IREF. The
base of Q2 sits at 0.759 vdd on a 29-segment rppd divider, bypassed by 5 pF.
Cdec (40 pF) decouples vdd where Lp and C1 return.

Ports
-----

=====  ==========  ==========================================================
Port   Kind        Description
=====  ==========  ==========================================================
rfin   RF input    50 ohm source, DC at 0 V through Lg and Ls
rfout  RF output   50 ohm load, DC blocked by Cout
vdd    supply      1.71 to 1.89 V
gnd    ground      substrate, emitter return and divider return
iref   bias input  250 uA, sourced from vdd into the mirror
en     enable      1.8 V CMOS in the vdd domain, high for on
=====  ==========  ==========================================================

The core adds the coil terminals tank, gate, emit, coll and notch. All eleven
are TopMetal2 pins on the core edge. hoatwin_esd has the pins rfin, vdd and
gnd and is placed at the rfin pin.

Coils
-----

The coils are outside the core. Each is modelled with a Q of 10 at both band
centres, its two TopMetal2 leads from the core pad (flat-bar partial
inductance and sheet resistance), and the core's own trace to its terminal as
given by layout/core.py.

====  ===========  =========  ==================  ===========================
Coil  Nodes        L (nH)     Leads               Core trace
====  ===========  =========  ==================  ===========================
Lg    rfin, tank   1.316      2 x 100 um x 10 um  7.08 pH, 22.0 mohm
Ls    tank, gate   2.30       2 x 100 um x 10 um  103 pH, 1.06 ohm
Le    emit, gnd    0.2156     2 x 60 um x 20 um   5.23 pH, 3.27 mohm
Lp    coll, vdd    1.523      2 x 100 um x 10 um  111 pH, 0.445 ohm
L1    coll, notch  3.639      2 x 100 um x 10 um  none
====  ===========  =========  ==================  ===========================

Operating conditions
--------------------

=========================  ===========================================
Condition                  Range
=========================  ===========================================
supply vdd                 1.71 to 1.89 V
supply impedance           vdd held at the core's vdd pin, ideal in
                           every bench
ground                     the source at rfin, the load at rfout and
                           the supply decoupling return to gnd at the
                           core; inductance in a ground return shared
                           with the source can give the input negative
                           resistance below the low band
temperature                -40 to 105 C
reference current IREF     250 uA, from vdd, off while en is low
enable en                  vdd for on, gnd for off
source and load            50 ohm
RF input while on          not rated; a 2.44 GHz tone of -15 dBm or a
                           5.25 GHz blocker of -10 dBm takes Q2's peak
                           VCE past the card's vce_max of 1.6 V at
                           fast_cold
process                    tt, and ss and ff with the kit's HBT, rppd
                           and MIM sections at wcs and bcs
=========================  ===========================================

The five corners of the sign-off are tt (1.8 V, 27 C), slow_cold (ss, wcs,
1.71 V, -40 C), slow_hot (ss, wcs, 1.71 V, 105 C), fast_cold (ff, bcs, 1.89 V,
-40 C) and fast_hot (ff, bcs, 1.89 V, 105 C).

Performance
-----------

Every figure below and in the sections that follow comes from one run,
`signoff run signoff/hoatwin.toml` on commit 0266365 on 2026-12-23, in a work
tree whose cells `make layout` had built from that commit, which ended
SIGNOFF PASS, unless a section names another run. The CI run of commit
8290235 on a clean clone gave the same figures, and the plots are drawn from
that run and from `make mismatch` and `make linearity` on its clone.
Source E is the extracted cells (capacitance only) with the coils and the
cells' own traces, and M is the Verilog-A model fitted at the same corner. The
mismatch rows take 10 fixed-seed samples at tt. Rows marked stretch are
printed and gate nothing.

=====================================  ==============  ==============  =========  ========  =========  ========  ======
Row                                    Limit           tt              slow_cold  slow_hot  fast_cold  fast_hot  Source
=====================================  ==============  ==============  =========  ========  =========  ========  ======
S21 at 2.44 GHz (dB)                   >= 10           18.49           18.03      15.00     20.80      18.35     E
S21 at 5.25 GHz (dB)                   >= 8            13.36           13.96      11.36     14.66      12.56     E
lowest S21, 2.40 to 2.48 GHz (dB)                      18.11           17.33      14.25     20.69      18.22     E
lowest S21, 5.15 to 5.35 GHz (dB)                      13.27           13.78      11.16     14.56      12.48     E
worst S11 in both bands (dB)           <= -7           -18.50          -13.36     -12.69    -12.19     -13.32    E
worst NF, 2.40 to 2.48 GHz (dB)        <= 4.5          2.29            2.31       3.53      1.51       2.35      E
worst NF, 5.15 to 5.35 GHz (dB)        <= 5.5          1.90            1.57       2.75      1.36       2.30      E
notch depth (dB)                       >= 15           25.14           23.58      23.74     25.76      26.12     E
lowest mu, 0.1 to 20 GHz               >= 1            1.0008          1.0010     1.0010    1.0007     1.0007    E
lowest mu, 1 to 20 GHz                                 1.0118          1.0117     1.0114    1.0129     1.0124    E
weaker tone gain, both tones (dB)      >= 8            13.25           13.79      11.23     14.56      12.52     E
idle supply power (mW)                 <= 12           9.54                                                      E
S21 at 2.44 GHz, 10 samples (dB)       >= 10           18.14                                                     E
S21 at 5.25 GHz, 10 samples (dB)       >= 8            13.06                                                     E
model S21 error at 2.44 GHz (dB)       <= 1            0.023           0.046      0.035     0.006      0.003     M
model S21 error at 5.25 GHz (dB)       <= 1            0.043           0.078      0.089     0.004      0.013     M
blocker error at -20 dBm (dB)          <= 0.5          0.049           0.008      0.062     0.044      0.074     M
blocker error at -15 dBm (dB)          <= 0.5          0.097           0.316      0.082     0.469      0.037     M
blocker error at -10 dBm (dB)          <= 0.5          0.017           0.016      0.018     0.071      0.015     M
IIP3 at 2.44 GHz (dBm), stretch        >= -12          -8.03           -8.70      -7.54     -7.76      -6.61     M
cross-band 1 dB point (dBm), stretch   >= -15          -10 (b.)        -10 (b.)   -10 (b.)  -10 (b.)   -10 (b.)  M
VCE of Q1 (V)                          0.4 to 0.8      0.559           0.419      0.541     0.577      0.718     E
VCE of Q2 (V)                          1.1 to 1.35     1.229           1.279      1.157     1.300      1.159     E
VCE of Q1, 10 samples (V)              0.4 to 0.8      0.557 to 0.563                                            E
VCE of Q2, 10 samples (V)              1.1 to 1.35     1.226 to 1.230                                            E
VCE of Q2, fast_hot at 1.71 V (V)      1.1 to 1.35                                                     1.116     E
mirror loop phase margin (deg)         >= 45           70.8            68.7       85.4      56.8       71.2      E
=====================================  ==============  ==============  =========  ========  =========  ========  ======

The rows up to the model's S21 rows are the specification's. The blocker
error rows, the headroom rows and the mirror loop row are the project's own,
and so are the receiver rows of section Receiver output. Both lowest-mu figures sit at
0.1 GHz, where the output is almost fully reflective and mu follows
1/abs(S22). Over 1 to 20 GHz the lowest mu lies at 20 GHz.
S21 at 2.44 GHz is lowest at 2.40 GHz, and at 5.25 GHz lowest at 5.35 GHz.

.. figure:: s21_s11.png

   S21 and S11 of the extracted core from 0.1 to 10 GHz at the five corners.

.. figure:: nf.png

   NF from .noise over both bands at the five corners, extracted core.

.. figure:: mu.png

   Edwards-Sinsky mu from 0.1 to 20 GHz at the five corners, extracted core.

Supply and bias
---------------

From the op, concurrent and mirror_loop benches of the same run, on the
extracted core.

==========================  ======  =========  ========  =========  ========
Figure                      tt      slow_cold  slow_hot  fast_cold  fast_hot
==========================  ======  =========  ========  =========  ========
idle supply power (mW)      9.54    8.95       8.72      10.09      10.20
Ic1 (mA)                    4.86    4.81       4.68      4.86       4.92
Ic1/IREF                    19.42   19.26      18.73     19.44      19.70
vb2 (V)                     1.355   1.285      1.269     1.430      1.429
Vbe of Q1 (V)               0.776   0.849      0.702     0.837      0.685
VCB of Q1 (V)               -0.217  -0.430     -0.161    -0.260     0.033
VCB of Q2 (V)               0.434   0.414      0.430     0.449      0.450
fT,eff with Miller (GHz)    39.1    44.5       26.4      57.6       35.6
mirror crossover (MHz)      36.7    38.0       19.5      57.8       36.8
==========================  ======  =========  ========  =========  ========

The supply power counts the current of vdd and IREF, both drawn from vdd, and
is averaged over 20 ns of a transient before the tones start. fT,eff is
gm1/(2 pi (Cpi + Cbe + (1 + gm1/gm2) Cmu1)) from one unit of Q1 and Q2 held
at the core's terminal voltages.

Model
-----

model/hoatwin_core.va is a Verilog-A description of hoatwin_core at its
eleven ports in its on state (en carries no signal in it), compiled by OpenVAF (`make model`). It describes signals about the
operating point and holds no bias of its own, so a deck that uses it drives
vdd at 0 V and gives iref no reference current. Q1 is a transconductor on its
intrinsic base-emitter voltage, ic1 = g1 vbe + g2 vbe^2 + g3 vbe^3, with
rb1, re1, Cpi1 and a base current of ic1 gpi1/g1. Its collector is the node
mid, with Cmu1 from the intrinsic base to mid, which Q2 loads as a linear
hybrid-pi current buffer with Cmu2, Ccs2 and its output conductance at coll.
The MIMs appear as themselves, RB feeds the base from the bypassed mirror
node, the divider feeds vb2, the mirror is rmirror in series with lmirror to
gnd, and the extracted wiring appears as capacitance to gnd at each net and
between the 15 pairs that carry most of it.

The model bench (command bench model in signoff/hoatwin.toml, hoatwin/model.py,
with its ngspice decks in benches/model/) fits the parameters at each corner from the extracted transistor core with its
coils, and writes them into its run folder as model_parameters.spice:

* the MIM and resistor values are those of the kit at the corner, from one
  copy of each size, summed by the nets they join in the extracted netlist;
* the resistor network is reduced onto the ports and labelled nets, which
  gives RB and the two divider halves;
* the hybrid-pi of Q1 and Q2 comes from the admittance matrix of one unit at
  the core's terminal voltages at 2.44 and 5.25 GHz, less the base and
  emitter resistance of the card, averaged over both centres and scaled by
  the number of units; gpi is taken from the operating point;
* g2 = g1/(2 nf VT) and g3 = g1/(6 (nf VT)^2), with nf of the card and VT at
  the corner temperature;
* rmirror and lmirror are what the transistors show at iref at 10 MHz beyond
  the rest of the model.

At tt, g1 is 0.179 S, Cpi1 280 fF, Cmu1 155 fF, gm2 0.174 S, rb1 1.27 ohm,
re1 0.36 ohm, rmirror 175 ohm and lmirror 0.30 uH.

A strong blocker shifts the bias of the core through RB, the mirror node, Le,
Q2 and self-heating, over times far longer than an RF period, and the
transistors' gain falls. The cubic alone cannot show this, so the model
carries an envelope term. An internal node follows x, the square of Q1's
intrinsic vbe, through a low-pass of corner tenv made of a resistor and a
capacitor inside the model, and ic1 is scaled by
exp(kenv x^2/(abs(x) + xenv)). The scale is flat at small signal, so S21 and
the third-order products stay those of the cubic. xenv is (nf VT)^2/4 from
the card. kenv and tenv are fitted at each corner to the course of the
2.44 GHz probe's gain (-40 dBm, Hann windows of 20 periods from 9 to 57 ns)
under 5.25 GHz blockers at -20 and -10 dBm on the transistors, by a scan of
kenv xenv followed by a damped Gauss-Newton fit. A third transient at
-15 dBm, which the fit never sees, checks the result.

=============================================  ======  =========  ========  =========  ========
Figure                                         tt      slow_cold  slow_hot  fast_cold  fast_hot
=============================================  ======  =========  ========  =========  ========
kenv (1/V^2)                                   -342    -556       -243      -487       -213
tenv (ns)                                      1.41    1.02       2.00      0.51       1.65
rms error of the fit (dB)                      0.044   0.024      0.050     0.048      0.058
transistors' gain change at -20 dBm (dB)       -0.134  -0.238     -0.114    -0.230     -0.059
model's gain change at -20 dBm (dB)            -0.183  -0.229     -0.176    -0.185     -0.134
transistors' gain change at -15 dBm (dB)       -0.325  -0.562     -0.308    -0.516     -0.146
model's gain change at -15 dBm (dB)            -0.228  -0.246     -0.390    -0.047     -0.183
transistors' gain change at -10 dBm (dB)       -0.474  -0.845     -0.579    -0.714     -0.165
model's gain change at -10 dBm (dB)            -0.458  -0.829     -0.561    -0.643     -0.150
=============================================  ======  =========  ========  =========  ========

The blocker error rows of section Performance are the magnitudes of the
differences in this table. The smallest margin is at fast_cold and -15 dBm
(0.469 dB against 0.5 dB).

.. figure:: model_s21.png

   S21 of the model (dashed) and of the extracted core from 0.1 to 10 GHz at
   the five corners.

Linearity on the model
----------------------

Both stretch rows are figures of the model, which the specification asks for.
The model bench also runs the transistors on the same stimulus at every corner
and prints the differences. The two-tone runs put 2.435 and 2.445 GHz at
-40 dBm each, where the products of both fall 3 dB per dB of drive. The
concurrent runs put 2.44 and 5.25 GHz at -30 dBm each. The blocker runs put
the 2.44 GHz probe at -40 dBm beside a 5.25 GHz blocker swept from -30 to
0 dBm in 2 dB steps and at -15 dBm. IIP3 is taken against the stronger of the
two third-order products.

=============================================  ======  =========  ========  =========  ========
Figure                                         tt      slow_cold  slow_hot  fast_cold  fast_hot
=============================================  ======  =========  ========  =========  ========
IIP3, model (dBm)                              -8.03   -8.70      -7.54     -7.76      -6.61
IIP3, transistors (dBm)                        -7.52   -8.44      -7.36     -7.26      -6.20
IM3 error, model against transistors (dB)      1.04    0.58       0.39      0.99       0.80
tone gain error at 2.44 GHz, both tones (dB)   0.003   0.028      0.019     0.021      0.027
tone gain error at 5.25 GHz, both tones (dB)   0.020   0.070      0.075     0.017      0.019
xcp1, model (dBm), a bound                     -10     -10        -10       -10        -10
xcp1 direction, model                          -1      -1         -1        -1         -1
transistors' gain change at -10 dBm (dB)       -0.47   -0.84      -0.58     -0.71      -0.17
=============================================  ======  =========  ========  =========  ========

The model agrees with the transistors on small-signal gain, on IM3, on both
tone gains of the concurrent run, and within 0.5 dB on the gain change under a
5.25 GHz blocker at -20, -15 and -10 dBm (section Model). Above -10 dBm no
transistor run checks it, and its gain collapses there: at fast_hot it falls
by 1.8 dB at -8 dBm and by more than 20 dB at -6 dBm, through the envelope
and the input match feeding each other. The cross-band row is therefore read
from the model only up to -10 dBm. There the gain has moved by less than
1 dB at every corner, so xcp1 is printed as a bound of -10 dBm (xcp1_bound =
1) with its reason in the bench log, and the row's limit of -15 dBm is met
by the bound. The transistors' own gain change at that level is -0.17 to
-0.84 dB.

The IIP3 sweep comes from `make linearity`, which drives the model of each
corner from -50 to -20 dBm per tone with the parameters of the run above.
The sweep stops at -20 dBm per tone, whose two tones peak like one -14 dBm
tone, inside the levels that the blocker rows check. IIP3 at -40 dBm is
-8.03, -8.70, -7.54, -7.76 and -6.61 dBm at tt, slow_cold, slow_hot,
fast_cold and fast_hot. Both products keep the 3:1 slope within 0.5 dB up to
-42 dBm per tone at tt, -28 at slow_cold, -26 at slow_hot, -44 at fast_cold
and -46 at fast_hot, with IIP3 within -10.26 to -6.03 dBm over those levels.

.. figure:: two_tone.png

   Output spectrum of the two-tone run at tt, transistors and model.

.. figure:: iip3.png

   Output fundamental and third-order product of the model against input
   power per tone at the five corners (make linearity).

.. figure:: blocker.png

   Change of the 2.44 GHz gain of the model against 5.25 GHz blocker power
   at the five corners up to -10 dBm, the highest level at which the model
   follows the transistors, and the transistors' change at -20, -15 and
   -10 dBm (crosses), from the model bench.

Receiver output
---------------

On a receiver chip hoatwin drives the RF transconductors of the I and Q
mixers through hoatwin_buffer, a second drawn cell at rfout. Six 300 ohm rppd
segments in parallel terminate rfout in 50 ohm to vdd, so the core sees the
load that its tanks were tuned into, and rfout sits at vdd and biases an
npn13G2 follower (Nx = 4, 1 mA). The follower drives mixout through 2 pF.
Its tail is a mirror of ten Nx = 1 units fed from ibuf (100 uA, ratio 10).
Under a strong 5.25 GHz blocker the mixer load takes about as much current at
the peak as the tail carries, so an active pull-down is added: 150 ohm at the
follower's collector (fcoll) senses its current, and 1 pF couples it into the
tail bases, which sit behind 300 ohm from the bypassed ibuf node. 10 pF of
local decoupling holds vdd where the termination and the follower return.
hoatwin_rx is hoatwin with hoatwin_buffer on rfout, and carries the buffer's
RF traces from layout/buffer.py (33.8 pH and 1.19 ohm from the rfout pin to
the follower base, 9.29 pH and 0.883 ohm from the follower emitter to the
mixout pin).

======  ===========  =========================================================
Port    Kind         Description
======  ===========  =========================================================
rfin    RF input     as hoatwin
mixout  RF output    to the mixers' RF inputs, DC blocked by 2 pF
vdd     supply       1.71 to 1.89 V, also feeds iref and ibuf
gnd     ground       as hoatwin
iref    bias input   250 uA, as hoatwin
ibuf    bias input   100 uA, sourced from vdd into the buffer's tail mirror
en      enable       as hoatwin, to both cells
======  ===========  =========================================================

The receiver benches load mixout with benches/mixer_load.spice, a bench part
that is not delivered with the IP. Each of the two mixers has an RF
transconductor of one npn13G2 (Nx = 2) with 500 ohm of rppd degeneration. Its
base, the mixer input, is fed through 5 kohm of rppd from a diode-connected
replica with the same degeneration carrying a 1.0 mA bench reference. Its
collector goes into a switching pair whose bases sit at 2.45 V (the LO
stopped at its crossing), from a 2.5 V bench supply. 50 fF at mixout stands
for the route. The mixers' current is not counted in the IP's supply power.

==================================================  ==========  ======  =========  ========  =========  ========
Row                                                 Limit       tt      slow_cold  slow_hot  fast_cold  fast_hot
==================================================  ==========  ======  =========  ========  =========  ========
receiver gain at 2.44 GHz (dB)                      >= 10       18.09   18.18      15.18     19.90      17.44
receiver gain at 5.25 GHz (dB)                      >= 8        13.08   14.29      11.78     13.76      11.68
lowest gain, 2.40 to 2.48 GHz (dB)                              17.72   17.48      14.43     19.76      17.29
lowest gain, 5.15 to 5.35 GHz (dB)                              12.99   14.12      11.58     13.68      11.62
worst S11 at rfin in both bands (dB)                <= -7       -18.52  -13.34     -12.67    -12.19     -13.33
worst NF at the mixer input, low band (dB)          <= 4.5      2.59    2.58       4.26      1.65       2.73
worst NF at the mixer input, high band (dB)         <= 5.5      2.90    2.32       4.41      1.95       3.67
notch (dB)                                          >= 15       25.29   24.09      24.28     25.61      25.98
notch frequency (GHz)                                           3.375   3.225      3.220     3.555      3.545
isolation at 2.44 GHz (dB)                                      100.5   101.6      97.2      104.4      100.0
isolation at 3.845 GHz (dB)                                     104.0   101.0      97.1      112.4      108.9
isolation at 5.25 GHz (dB)                                      88.0    87.5       84.1      92.3       88.9
least isolation of the three (dB)                   >= 40       88.0    87.5       84.1      92.3       88.9
lowest real part into the buffer (mS)               >= 0        18.71   17.18      16.28     21.16      20.55
gain change under a -15 dBm blocker (dB)            <= 1        0.340   0.568      0.341     0.521      0.165
collector-current change beside it (dB)                         0.426   0.632      0.404     0.625      0.265
idle supply power (mW)                              <= 12       11.49
VCE of the follower (V)                                         0.671   0.726      0.602     0.733      0.600
VCE of the tail (V)                                             0.981   0.826      0.954     1.020      1.153
buffer headroom, the smaller of the two (V)         >= 0.3      0.671   0.726      0.602     0.733      0.600
==================================================  ==========  ======  =========  ========  =========  ========

The receiver rows are the project's own, on the extracted core and buffer
with their coils and traces. Gain is the voltage from the source's available
voltage (half its emf) to the base of a mixer transconductor. NF comes from
.noise with the source noiseless and includes the mixer devices, which ngspice
leaves noisy; without their generators it is at most 0.005 dB lower. The
buffer makes 10 to 23% of the output noise at 2.44 GHz and 36 to 50% at
5.25 GHz over the corners, most of it at slow_hot. Isolation is the reverse transfer from a 50 ohm source at
mixout, with the mixer load attached, to 50 ohm at rfin. The admittance into
the buffer is read at rfout with the mixer load attached from 0.1 to 20 GHz,
and its real part is lowest at 20 GHz at every corner. Together with the
core's mu above 1 this makes the pair stable. The blocker row is the
magnitude of the change of the 2.44 GHz probe's gain (-40 dBm) at the mixer
input under a -15 dBm blocker at 5.25 GHz, from a transistor transient, with
the change of the transconductors' collector current at 2.44 GHz beside it.
Under that blocker the transconductor's VCE stays at or under 1.50 V and its
base-collector junction forward by 0.20 V at most, and the follower's VCE
falls to 0.33 V at its lowest (fast_hot). The supply power counts vdd, iref
and ibuf, from 20 ns of an idle transient at tt. Over the 10 mismatch samples
at tt the receiver gain is 17.76 to 18.32 dB at 2.44 GHz and 12.83 to
13.30 dB at 5.25 GHz.

.. figure:: rx_gain.png

   Receiver gain from the source's available voltage to the mixer input from
   0.1 to 10 GHz at the five corners, extracted core and buffer with the
   bench mixer load.

`signoff run signoff/hoatwin_buffer.toml` passes DRC with no error, LVS and
extraction of the buffer, and holds its headroom on the buffer alone, fed
from 50 ohm at rfout and loaded with the mixer load, at every corner (0.600 V
at fast_hot).

Power-down
----------

en (1.8 V CMOS in the vdd domain, high for on) switches the IP off while the
radio transmits. Each drawn cell has its own hv inverter, which makes enb.
Low, en opens both ends of the cascode base divider through an sg13_hv_pmos
(120 um, 77 ohm at tt) at vdd and an sg13_hv_nmos (10 um, 238 ohm) at gnd,
and sg13_hv_nmos clamps pull the mirror node iref and the buffer's tail
mirror node ibuf to gnd, so every HBT is off. The switches' on-resistances
stand in the ratio of the divider's segments, so vb2 keeps its tap while on.
The system's bias generator must turn IREF and IBUF off with en. The inverter
switches near 1 V, so that the divider's top opens before its bottom as en
falls.

Off, nothing else holds the inner nodes of the stacks. A standby divider of
20 rhigh segments (about 4.4 Mohm at tt) from vdd to gnd holds vb2 at
0.70 vdd, so Q1 and Q2 share vdd, and a diode-connected npn13G2 from vdd to
vb2 feeds the base current of Q2 while the transmitter's leak makes the off
Q1 rectify. The follower's base stays at vdd through the termination, so an
rhigh sink of the same size on femit holds the emitter a Vbe down, and the
follower and the tail share vdd in the same way. While on, the standby
divider draws about 0.4 uA beside the main divider's 0.2 mA and the sink
about 0.3 uA of the tail's 1 mA.

================================  =======================================================
Item                              Requirement
================================  =======================================================
en high                           vdd, within the supply range
en low                            gnd
en driver                         1 kohm output resistance and 1 ns edges are simulated
IREF and IBUF                     off while en is low, on with en, with edges of 5 ns or
                                  less
wake                              the bias is within 6% of final 133 ns or less after en
                                  rises at every corner
transmitter leak while off        up to 0 dBm at rfin at 2.44 or 5.25 GHz, ending before
                                  en rises
================================  =======================================================

==================================================  ===========  ======  =========  ========  =========  ========
Row                                                 Limit        tt      slow_cold  slow_hot  fast_cold  fast_hot
==================================================  ===========  ======  =========  ========  =========  ========
standby current, en low, references off (uA)        <= 1 at tt,  0.684   0.425      0.660     0.800      1.246
                                                    <= 10
wake time (ns)                                      <= 1000      111.3   133.2      113.4     107.4      90.7
Ic1 within 6% of final (ns)                                      111.3   133.2      113.4     107.4      90.7
vb2 within 6% of final (ns)                                      4.1     4.9        0         4.1        0
tail current within 6% of final (ns)                             38.2    45.3       40.2      35.6       31.7
sleep time, supply under 10 uA (ns)                 <= 1000      23.8    24.1       35.8      17.8       24.3
off-state margin, least of every junction (V)       >= 0         0.322   0.322      0.355     0.234      0.174
off-state margin, 2.44 GHz tone (V)                              0.322   0.322      0.355     0.234      0.174
off-state margin, 5.25 GHz tone (V)                              0.371   0.322      0.356     0.300      0.175
junction with the least margin                                   Q2 VCE  Q2 VCE     tail VCE  Q2 VCE     tail VCE
==================================================  ===========  ======  =========  ========  =========  ========

The power-down rows are the project's own, from the standby, power_cycle and
off_state benches of the run under Performance, on hoatwin_rx with the bench
mixer load and the extracted cells. The standby current is the vdd supply
current of a transient with en low and the references off. Wake and sleep
are read on the bias at a 1 ns step: the wake ends when Ic1 (the current of
the Le coil), vb2 and the buffer's tail current (read across the follower's
sense pair) all stay within 6% of their final values, which holds both tone
gains within 0.5 dB, and the sleep ends when the vdd current stays under
10 uA. vb2 is within 6% of its final value when en rises at the hot corners,
where the standby divider already holds it there. The off-state margin is the
least margin of every HBT junction of the IP (Q1, Q2, Qref, the standby
clamp, the follower, the tail units and the buffer's reference) to the
npn13G2 card's vbe_max of 1.6 V, vce_max of 1.6 V and vbc_max of 5.1 V, read
from the kit's sg13g2_hbt_mod.lib, under a 0 dBm tone at rfin for 145 ns and
then through the wake, each tone in its own run at the 4 ps step. At
fast_hot the tail's VCE reaches 1.426 V and Q1's 1.425 V.

.. figure:: wake.png

   Ic1 and vb2 through a wake at the five corners, en rising at time zero
   with IREF and IBUF stepped with it, extracted core and buffer.

`make wake` runs the 2.44 and 5.25 GHz tones at -30 dBm through a whole wake
at tt at the 4 ps step, outside CI. On the extracted cells (the run of
commit aec535c) both gains at the mixer input are within 0.5 dB of their
final values, 18.00 and 12.97 dB, from 110 ns after en rises, which the bias
wake of 111 ns at tt predicts.

The off-state run stops at 300 ns to keep CI short. A burst of a microsecond
or more lets the rectified current of the off Q1 move vb2 further, by the
time constant of the standby divider and the vb2 bypass. The design notes
record runs of 1 us at the slow corners, where Q2's VCE settles under
1.24 V at slow_hot and is extrapolated to peak near 1.49 V at slow_cold.

RF input protection
-------------------

rfin carries the kit's ESD diodes in hoatwin_esd, a drawn cell of 32 by 49 um
that is placed at the rfin pin: diodevss_2kv from rfin to gnd and
diodevdd_2kv from rfin to vdd, which the kit rates for 2 kV HBM. Their
junctions and wiring put 84 fF across rfin at tt (81 to 88 fF over the
corners, row esd_rfin_capacitance of signoff/hoatwin_esd.toml), and the input
match is tuned with them in place (Ls 2.30 nH). The kit's KLayout LVS deck
extracts the diodes and Magic the cell's wiring capacitance, because Magic
extracts no ESD device, and `make layout` writes that netlist.

The positive discharge path from rfin closes through diodevdd_2kv into vdd,
so the chip's pad ring must clamp vdd to gnd. The IP carries no such clamp,
because the kit's thin-oxide nmoscl_2 leaks up to 30 uA on a 1.8 V supply at
fast devices and 105 C, which would break the standby current.

`make hbm` discharges 100 pF at 2 kV of each polarity through 7.5 uH and
1.5 kohm into rfin of the powered IP at tt, with the kit's vdd pad cell
(sg13g2_IOPadVdd) standing for the chip's clamp. The kit's compact models are
not qualified at ESD currents, so the figures are a record of the clamping
path and not a rating.

==============================================  =============  =============
Figure                                          +2 kV          -2 kV
==============================================  =============  =============
peak discharge current (A)                      1.214          -1.215
peak rfin voltage (V)                           12.42          -8.10
peak vdd (V)                                    2.53           1.81
peak current of diodevdd_2kv (A)                1.124          -0.0003
peak current of diodevss_2kv (A)                -0.090         1.215
peak current of the pad clamp (mA)              2.6            0.07
Q1 base-emitter voltage, low / high (V)         0.41 / 1.07    -3.02 / 0.85
Q1 base-collector voltage, low / high (V)       -0.58 / 0.87   -3.75 / 0.50
Q1 collector-emitter voltage, low / high (V)    0.12 / 1.03    0.35 / 1.81
==============================================  =============  =============

At -2 kV the fall at rfin reaches the base of Q1 through the input tank, Ls
and Ccouple while Le holds the emitter, and the base-emitter junction is
reverse biased to -3.0 V, beyond the card's vbe_max. The diodes at rfin do
not limit that swing. An unpowered discharge did not converge in ngspice and
is not recorded (design notes, section ESD diodes at the RF input).

Mismatch
--------

`make mismatch` runs 100 fixed-seed mismatch samples of sparam and op at tt on
the extracted core (seeds 1 to 100, 41 s on four processes with the machine
otherwise idle, 587 s beside other runs). The table is its run at commit
0266365, with the ESD cell and the power-down switches in place, and the run
at commit 8290235 that doc/mismatch.png is drawn from gave the same table.

====================  =======  ======  ======  ======  =======
Figure                Nominal  Lowest  Mean    Sigma   Highest
====================  =======  ======  ======  ======  =======
S21 at 2.44 GHz (dB)  18.49    18.10   18.47   0.158   18.99
S21 at 5.25 GHz (dB)  13.36    13.00   13.34   0.139   13.79
Ic1/IREF              19.42    17.37   19.40   0.703   21.70
VCE of Q1 (V)         0.5588   0.5517  0.5587  0.0021  0.5636
VCE of Q2 (V)         1.2289   1.2247  1.2290  0.0018  1.2352
====================  =======  ======  ======  ======  =======

.. figure:: mismatch.png

   S21 at both centres over the 100 mismatch samples, extracted core.

Crossings
---------

`make crossings` runs sparam, noise and op at the crossings of process,
passives, supply and temperature that the corners leave out, on the extracted
core, and the S-parameters at tt with vdd fed through 1 nH and 0.2 ohm. Every
figure is met in every case in its run at commit 0266365. The power-down
benches were not run at these crossings.

=============================================  ==========  ==========  =======  =======  =======  =====  =======  =======
Case                                           S21 2.44    S21 5.25    S11      NF low   NF high  notch  VCE Q1   VCE Q2
=============================================  ==========  ==========  =======  =======  =======  =====  =======  =======
fast devices and passives, 105 C, 1.71 V       18.28       12.50       -13.59   2.35     2.31     26.14  0.5816   1.1159
ss, hbt wcs, res and cap bcs, -40 C, 1.71 V    19.65       13.60       -16.11   1.63     1.59     25.87  0.4204   1.2774
ss, hbt wcs, res and cap bcs, 105 C, 1.71 V    16.84       11.15       -15.80   2.59     2.75     26.17  0.5461   1.1520
ff, hbt bcs, res and cap wcs, -40 C, 1.89 V    19.45       15.14       -14.65   2.15     1.31     23.76  0.5770   1.3005
ff, hbt bcs, res and cap wcs, 105 C, 1.89 V    16.82       12.92       -17.07   3.23     2.25     24.02  0.7162   1.1612
slow devices and passives, -40 C, 1.89 V       18.13       14.04       -13.51   2.30     1.56     23.58  0.5556   1.3221
tt, supply through 1 nH and 0.2 ohm            18.42       13.34       -18.58                     24.89
=============================================  ==========  ==========  =======  =======  =======  =====  =======  =======

S21, S11, NF and the notch are in dB and VCE in V. The lowest mu of every
case is 1.0007 to 1.0010.

With vdd fed through 1 nH and 0.2 ohm, mu stays above 1 at tt but falls below
1 at fast_cold, where that wiring resonates with Cdec, so the chip must hold
vdd at the core's pins. The lowest mu with that feed is 0.903 at 0.79 GHz at
fast_cold and 1.0007 to 1.0011 at the other corners, in one run of
`signoff sim benches/crossings.toml sparam --corner tt,slow_cold,slow_hot,fast_cold,fast_hot --at lfeed=1n --at rfeed=0.2`
on the extracted core at commit 53c7c07.

S-parameter files
-----------------

`make touchstone` runs the sparam bench at the five corners and writes
build/touchstone/hoatwin_CORNER.s2p, with 50 ohm S-parameters of the
extracted core and its coils from 0.1 to 20 GHz in 10 MHz steps, for use in a
system simulator. The two-port noise parameters follow in the Touchstone
noise block from 1 to 8 GHz in 10 MHz steps: NFmin in dB, the optimum source
reflection as magnitude and angle, and Rn over 50 ohm. They are fitted at
each frequency to .noise runs at seven noiseless source impedances (50, 25
and 100 ohm, two with a series coil and two with a capacitor across the
port), and NF of the 50 ohm source from the fit agrees with the noise bench
within 1e-9 dB. Each file names its corner, its runs and the fit's misfit in
its comment lines. The table is `make touchstone` at commit 0266365, on the
extracted cells.

==========  =========================================  =========================================
Corner      2.44 GHz: NFmin (dB), abs, angle, Rn/50    5.25 GHz: NFmin (dB), abs, angle, Rn/50
==========  =========================================  =========================================
tt          1.52, 0.484, -1.0, 0.513                   1.79, 0.172, -5.6, 0.295
slow_cold   1.39, 0.533, -2.0, 0.514                   1.45, 0.191, -19.3, 0.236
slow_hot    2.40, 0.490, -3.7, 0.874                   2.60, 0.165, -39.2, 0.424
fast_cold   0.99, 0.481, 0.0, 0.320                    1.24, 0.233, 13.9, 0.221
fast_hot    1.70, 0.443, 1.6, 0.530                    2.20, 0.167, 15.7, 0.371
==========  =========================================  =========================================

At 2.44 GHz the optimum source is about 130 to 165 ohm, above the 50 ohm of
the power match, so NF at 50 ohm lies 0.44 to 0.86 dB above NFmin there, and
within 0.1 dB of it at 5.25 GHz.

Views for integration
---------------------

Every drawn cell has a LEF abstract, written by its layout script into
build/lef/CELL.lef, and an xschem symbol in xschem/. The abstract is CLASS
BLOCK with the cell's size, each pin on its TopMetal2 shape, and every other
piece of Metal1 to TopMetal2 as obstruction. signoff's lef check holds it to
the layout of each cell.

==============  ==============  ===============================================================
Cell            Size (um)       Pins, in the subcircuit's and the symbol's order
==============  ==============  ===============================================================
hoatwin_core    430 x 262       rfin tank gate emit coll notch rfout vdd gnd iref en
hoatwin_buffer  122 x 125       rfout mixout vdd gnd ibuf en
hoatwin_esd     32 x 49         rfin vdd gnd
==============  ==============  ===============================================================

vdd is a POWER pin and gnd a GROUND pin. The core's coil terminals and the
ESD cell's rfin are INOUT, the core's rfin, iref, ibuf, en and the buffer's
rfout are inputs, and the core's rfout and mixout are outputs. hoatwin and hoatwin_rx hold the coil
models and have no symbol, because a chip draws its own coils to the coil
terminals.

Layout
------

.. figure:: layout.png

   The drawn core, 430 by 262 um, with the Q1 and Qref row across the middle,
   Q2 above it, and the MIMs around them.

The core passes DRC with no error, LVS and extraction in
`signoff run signoff/hoatwin_core.toml`. Only capacitance is extracted, so the
series L and R of the RF traces inside the core come from layout/core.py and
are added to the coils.

.. figure:: buffer.png

   The drawn buffer, 122 by 125 um, with the termination on the rfout bar at
   the left, the follower and its pull-down in the middle, the tail row along
   the bottom, the coupling MIM at the mixout pin on the right and the
   decoupling along the top.

The buffer passes DRC with no error, LVS and extraction in
`signoff run signoff/hoatwin_buffer.toml`, and the series L and R of its RF
traces from layout/buffer.py are in hoatwin_rx.

The power-down group of the core (inverter, divider top switch and mirror
clamp) sits between the rb row and the vb2 bypass, the divider's bottom
switch at its gnd end, and the standby divider with its clamp device above
the collector bar. In the buffer the inverter and tail clamp sit between the
termination and the follower, and the femit sink runs under the decoupling.
Each nmos has a substrate tie beside its source. hoatwin_esd passes DRC, LVS
on the kit's KLayout deck and extraction in
`signoff run signoff/hoatwin_esd.toml`.
