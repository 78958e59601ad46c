* hoatwin_core, extracted by Magic
.subckt hoatwin_core rfin tank gate emit coll notch rfout vdd gnd iref en
.ends
