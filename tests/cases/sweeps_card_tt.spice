* hoatwin_core model at corner tt, written by hoatwin.model from the transistor core
.model hoatwin_core_fit hoatwin_core
+ g1=0.179
+ g3=43.0
.subckt hoatwin_core rfin tank gate emit coll notch rfout vdd gnd iref en
ncore rfin tank gate emit coll notch rfout vdd gnd iref en hoatwin_core_fit
.ends hoatwin_core
