* hoatwin drawn core, all on-core parts of the five blocks
.subckt hoatwin_core rfin tank gate emit coll notch rfout vdd gnd iref en

xinput rfin tank gate base emit hoatwin_input
xcascode base emit vb2 coll mid gnd hoatwin_cascode
xmirror iref base gnd enb bref hoatwin_mirror
xcbias vdd vb2 gnd en enb hoatwin_cbias
xload coll notch rfout vdd gnd hoatwin_load
xenable en enb vdd gnd hoatwin_enable

.ends hoatwin_core
