Hoatwin datasheet
=================

Hoatwin is a concurrent dual-band low-noise amplifier for IHP SG13G2. One
single-ended npn13G2 cascode with inductive emitter degeneration amplifies
2.40 to 2.48 GHz and 5.15 to 5.35 GHz at the same time, from one 50 ohm input
into a 50 ohm load. It draws 9.6 mW from 1.8 V at tt on the extracted core
(sign-off run under Performance). The IP is a drawn core of 430 by 262 um
with five external coils. On a receiver chip it drives the I and Q mixers
through hoatwin_buffer, a drawn output buffer of 122 by 125 um, and the two
form the receiver top level hoatwin_rx (section Receiver output).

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
=====  ==========  ==========================================================

The core adds the coil terminals tank, gate, emit, coll and notch. All ten
are TopMetal2 pins on the core edge.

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
Ls    tank, gate   2.085      2 x 100 um x 10 um  103 pH, 1.06 ohm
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
temperature                -40 to 105 C
reference current IREF     250 uA, from vdd
source and load            50 ohm
process                    tt, and ss and ff with the kit's HBT, rppd
                           and MIM sections at wcs and bcs
=========================  ===========================================

The five corners of the sign-off are tt (1.8 V, 27 C), slow_cold (ss, wcs,
1.71 V, -40 C), slow_hot (ss, wcs, 1.71 V, 105 C), fast_cold (ff, bcs, 1.89 V,
-40 C) and fast_hot (ff, bcs, 1.89 V, 105 C).

Performance
-----------

Every figure below and in the sections that follow comes from one run,
`signoff run signoff/hoatwin.toml` in the clean-clone CI run of commit f55dad8
on 2026-12-23, which ended SIGNOFF PASS, unless a section names another run.
Source E is the extracted cells (capacitance only) with the coils and the
cells' own traces, and M is the Verilog-A model fitted at the same corner. The
mismatch rows take 10 fixed-seed samples at tt. Rows marked stretch are
printed and gate nothing.

=====================================  ==============  ==============  =========  ========  =========  ========  ======
Row                                    Limit           tt              slow_cold  slow_hot  fast_cold  fast_hot  Source
=====================================  ==============  ==============  =========  ========  =========  ========  ======
S21 at 2.44 GHz (dB)                   >= 10           18.51           18.06      15.03     20.83      18.38     E
S21 at 5.25 GHz (dB)                   >= 8            13.41           14.02      11.42     14.71      12.62     E
lowest S21, 2.40 to 2.48 GHz (dB)                      18.14           17.36      14.27     20.71      18.25     E
lowest S21, 5.15 to 5.35 GHz (dB)                      13.33           13.85      11.22     14.61      12.53     E
worst S11 in both bands (dB)           <= -7           -17.07          -13.50     -12.29    -12.19     -13.32    E
worst NF, 2.40 to 2.48 GHz (dB)        <= 4.5          2.26            2.28       3.50      1.49       2.32      E
worst NF, 5.15 to 5.35 GHz (dB)        <= 5.5          1.83            1.51       2.67      1.29       2.21      E
notch depth (dB)                       >= 15           25.14           23.58      23.73     25.76      26.11     E
lowest mu, 0.1 to 20 GHz               >= 1            1.0008          1.0010     1.0010    1.0007     1.0007    E
lowest mu, 1 to 20 GHz                                 1.0116          1.0115     1.0111    1.0127     1.0122    E
weaker tone gain, both tones (dB)      >= 8            13.30           13.85      11.29     14.61      12.57     E
idle supply power (mW)                 <= 12           9.55                                                      E
S21 at 2.44 GHz, 10 samples (dB)       >= 10           18.21                                                     E
S21 at 5.25 GHz, 10 samples (dB)       >= 8            13.15                                                     E
model S21 error at 2.44 GHz (dB)       <= 1            0.024           0.044      0.029     0.012      0.011     M
model S21 error at 5.25 GHz (dB)       <= 1            0.045           0.076      0.074     0.010      0.022     M
blocker error at -20 dBm (dB)          <= 0.5          0.048           0.010      0.061     0.048      0.074     M
blocker error at -15 dBm (dB)          <= 0.5          0.105           0.330      0.078     0.485      0.033     M
blocker error at -10 dBm (dB)          <= 0.5          0.017           0.018      0.018     0.051      0.015     M
IIP3 at 2.44 GHz (dBm), stretch        >= -12          -8.05           -8.72      -7.55     -7.78      -6.61     M
cross-band 1 dB point (dBm), stretch   >= -15          -10 (b.)        -10 (b.)   -10 (b.)  -10 (b.)   -10 (b.)  M
VCE of Q1 (V)                          0.4 to 0.8      0.559           0.422      0.541     0.579      0.716     E
VCE of Q2 (V)                          1.1 to 1.35     1.228           1.276      1.158     1.299      1.161     E
VCE of Q1, 10 samples (V)              0.4 to 0.8      0.558 to 0.565                                            E
VCE of Q2, 10 samples (V)              1.1 to 1.35     1.224 to 1.230                                            E
VCE of Q2, fast_hot at 1.71 V (V)      1.1 to 1.35                                                     1.118     E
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
idle supply power (mW)      9.55    8.96       8.73      10.10      10.22
Ic1 (mA)                    4.86    4.81       4.68      4.86       4.92
Ic1/IREF                    19.42   19.26      18.73     19.44      19.69
vb2 (V)                     1.356   1.288      1.269     1.432      1.426
Vbe of Q1 (V)               0.776   0.849      0.702     0.837      0.685
VCB of Q1 (V)               -0.217  -0.427     -0.162    -0.259     0.031
VCB of Q2 (V)               0.433   0.412      0.431     0.448      0.453
fT,eff with Miller (GHz)    39.1    44.6       26.4      57.6       35.6
mirror crossover (MHz)      36.7    38.0       19.5      57.8       36.8
==========================  ======  =========  ========  =========  ========

The supply power counts the current of vdd and IREF, both drawn from vdd, and
is averaged over 20 ns of a transient before the tones start. fT,eff is
gm1/(2 pi (Cpi + Cbe + (1 + gm1/gm2) Cmu1)) from one unit of Q1 and Q2 held
at the core's terminal voltages.

Model
-----

model/hoatwin_core.va is a Verilog-A description of hoatwin_core at its ten
ports, compiled by OpenVAF (`make model`). It describes signals about the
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
kenv (1/V^2)                                   -341    -553       -242      -484       -212
tenv (ns)                                      1.40    1.01       2.01      0.51       1.61
rms error of the fit (dB)                      0.044   0.024      0.050     0.041      0.058
transistors' gain change at -20 dBm (dB)       -0.137  -0.242     -0.116    -0.235     -0.061
model's gain change at -20 dBm (dB)            -0.185  -0.232     -0.178    -0.187     -0.135
transistors' gain change at -15 dBm (dB)       -0.330  -0.570     -0.313    -0.525     -0.149
model's gain change at -15 dBm (dB)            -0.226  -0.240     -0.391    -0.040     -0.182
transistors' gain change at -10 dBm (dB)       -0.482  -0.850     -0.580    -0.724     -0.169
model's gain change at -10 dBm (dB)            -0.465  -0.833     -0.562    -0.672     -0.154
=============================================  ======  =========  ========  =========  ========

The blocker error rows of section Performance are the magnitudes of the
differences in this table. The smallest margin is at fast_cold and -15 dBm
(0.485 dB against 0.5 dB).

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
IIP3, model (dBm)                              -8.05   -8.72      -7.55     -7.78      -6.61
IIP3, transistors (dBm)                        -7.56   -8.47      -7.38     -7.31      -6.24
IM3 error, model against transistors (dB)      1.00    0.55       0.35      0.93       0.74
tone gain error at 2.44 GHz, both tones (dB)   0.002   0.027      0.013     0.014      0.019
tone gain error at 5.25 GHz, both tones (dB)   0.020   0.067      0.059     0.003      0.011
xcp1, model (dBm), a bound                     -10     -10        -10       -10        -10
xcp1 direction, model                          -1      -1         -1        -1         -1
transistors' gain change at -10 dBm (dB)       -0.48   -0.85      -0.58     -0.72      -0.17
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
-0.85 dB.

The IIP3 sweep comes from `make linearity`, which drives the model of each
corner from -50 to -20 dBm per tone with the parameters of the CI run above.
The sweep stops at -20 dBm per tone, whose two tones peak like one -14 dBm
tone, inside the levels that the blocker rows check. IIP3 at -40 dBm is
-8.05, -8.72, -7.55, -7.78 and -6.61 dBm at tt, slow_cold, slow_hot,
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
receiver gain at 2.44 GHz (dB)                      >= 10       18.11   18.21      15.20     19.92      17.46
receiver gain at 5.25 GHz (dB)                      >= 8        13.13   14.34      11.82     13.80      11.72
lowest gain, 2.40 to 2.48 GHz (dB)                              17.74   17.51      14.45     19.78      17.31
lowest gain, 5.15 to 5.35 GHz (dB)                              13.04   14.17      11.63     13.72      11.66
worst S11 at rfin in both bands (dB)                <= -7       -17.08  -13.48     -12.27    -12.20     -13.34
worst NF at the mixer input, low band (dB)          <= 4.5      2.56    2.56       4.23      1.62       2.70
worst NF at the mixer input, high band (dB)         <= 5.5      2.83    2.25       4.34      1.89       3.59
notch (dB)                                          >= 15       25.28   24.09      24.27     25.61      25.97
notch frequency (GHz)                                           3.375   3.225      3.220     3.555      3.545
isolation at 2.44 GHz (dB)                                      100.4   101.6      97.2      104.4      99.9
isolation at 3.845 GHz (dB)                                     103.9   101.0      97.1      112.4      108.9
isolation at 5.25 GHz (dB)                                      88.0    87.4       84.0      92.2       88.8
least isolation of the three (dB)                   >= 40       88.0    87.4       84.0      92.2       88.8
lowest real part into the buffer (mS)               >= 0        18.80   17.27      16.41     21.22      20.64
gain change under a -15 dBm blocker (dB)            <= 1        0.346   0.578      0.346     0.531      0.168
collector-current change beside it (dB)                         0.433   0.643      0.410     0.636      0.268
idle supply power (mW)                              <= 12       11.50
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
at tt the receiver gain is 17.86 to 18.41 dB at 2.44 GHz and 12.93 to
13.43 dB at 5.25 GHz.

.. figure:: rx_gain.png

   Receiver gain from the source's available voltage to the mixer input from
   0.1 to 10 GHz at the five corners, extracted core and buffer with the
   bench mixer load.

`signoff run signoff/hoatwin_buffer.toml` passes DRC with no error, LVS and
extraction of the buffer, and holds its headroom on the buffer alone, fed
from 50 ohm at rfout and loaded with the mixer load, at every corner (0.600 V
at fast_hot).

Mismatch
--------

`make mismatch` runs 100 fixed-seed mismatch samples of sparam and op at tt on
the extracted core (seeds 1 to 100, 33 s on four processes).

====================  =======  ======  ======  ======  =======
Figure                Nominal  Lowest  Mean    Sigma   Highest
====================  =======  ======  ======  ======  =======
S21 at 2.44 GHz (dB)  18.51    18.16   18.53   0.147   18.94
S21 at 5.25 GHz (dB)  13.41    13.10   13.43   0.131   13.79
Ic1/IREF              19.42    17.96   19.49   0.633   21.30
VCE of Q1 (V)         0.5594   0.5542  0.5593  0.0020  0.5648
VCE of Q2 (V)         1.2283   1.2231  1.2283  0.0018  1.2323
====================  =======  ======  ======  ======  =======

.. figure:: mismatch.png

   S21 at both centres over the 100 mismatch samples, extracted core.

Crossings
---------

`make crossings` runs sparam, noise and op at the crossings of process,
passives, supply and temperature that the corners leave out, on the extracted
core, and the S-parameters at tt with vdd fed through 1 nH and 0.2 ohm. Every
figure is met in every case.

=============================================  ==========  ==========  =======  =======  =======  =====  =======  =======
Case                                           S21 2.44    S21 5.25    S11      NF low   NF high  notch  VCE Q1   VCE Q2
=============================================  ==========  ==========  =======  =======  =======  =====  =======  =======
fast devices and passives, 105 C, 1.71 V       18.31       12.55       -13.60   2.32     2.23     26.13  0.5794   1.1180
ss, hbt wcs, res and cap bcs, -40 C, 1.71 V    19.68       13.66       -15.22   1.60     1.53     25.87  0.4235   1.2743
ss, hbt wcs, res and cap bcs, 105 C, 1.71 V    16.86       11.20       -14.63   2.56     2.67     26.16  0.5454   1.1527
ff, hbt bcs, res and cap wcs, -40 C, 1.89 V    19.47       15.20       -14.88   2.13     1.25     23.77  0.5780   1.2995
ff, hbt bcs, res and cap wcs, 105 C, 1.89 V    16.84       12.97       -16.19   3.20     2.17     24.01  0.7144   1.1630
slow devices and passives, -40 C, 1.89 V       18.15       14.10       -13.66   2.28     1.49     23.58  0.5584   1.3193
tt, supply through 1 nH and 0.2 ohm            18.43       13.38       -17.07                     24.85
=============================================  ==========  ==========  =======  =======  =======  =====  =======  =======

S21, S11, NF and the notch are in dB and VCE in V. The lowest mu of every
case is 1.0007 to 1.0010.

S-parameter files
-----------------

`make touchstone` runs the sparam bench at the five corners and writes
build/touchstone/hoatwin_CORNER.s2p, with 50 ohm S-parameters of the
extracted core and its coils from 0.1 to 20 GHz in 10 MHz steps, for use in a
system simulator. Each file names its corner and run in its comment lines.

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
