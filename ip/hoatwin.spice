* hoatwin top level, drawn core and its five coils
* ltrace and rtrace are the core's own rf traces to each coil, from layout/core.py --report
.subckt hoatwin rfin rfout vdd gnd iref en
xcore rfin tank gate emit coll notch rfout vdd gnd iref en hoatwin_core

* esd diodes at the pin
xesd rfin vdd gnd hoatwin_esd

* input tank, parallel with cg at 3.6 GHz
xlg rfin tank coil l=1.316n ltrace=7.08p rtrace=22.0m

* input series coil, sets the two reactance zeros
xls tank gate coil l=2.30n ltrace=103p rtrace=1.06

* emitter degeneration, short wide leads because the dc drop reaches the mirror ratio
xle emit gnd coil l=0.2156n lena=60 lenb=60 width=20 ltrace=5.23p rtrace=3.27m

* load tank and notch branch
xlp coll vdd coil l=1.523n ltrace=111p rtrace=0.445
xl1 coll notch coil l=3.639n
.ends hoatwin
