* hoatwin top level, drawn core and its five coils
.subckt hoatwin rfin rfout vdd gnd iref
xcore rfin tank gate emit coll notch rfout vdd gnd iref hoatwin_core

* input tank, parallel with cg at 3.6 GHz
xlg rfin tank coil l=1.55n

* input series coil, sets the two reactance zeros
xls tank gate coil l=2.51n

* emitter degeneration, short wide leads because the dc drop reaches the mirror ratio
xle emit gnd coil l=0.162n lena=60 lenb=60 width=20

* load tank and notch branch
xlp coll vdd coil l=1.34n
xl1 coll notch coil l=3.0n
.ends hoatwin
