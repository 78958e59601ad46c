Design notes
============

Each note gives a failure met while designing, its cause and its fix. The
figures come from schematic simulation.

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
IREF. The bypass is 22 pF, which gives 69.8 degrees at fast_cold and 78 to 89
degrees at the other corners, with 1.4% overshoot of v(iref) and none in Ic1.
This was a scratch run outside the benches and is not repeated in CI.
