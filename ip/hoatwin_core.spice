* hoatwin drawn core, all on-core parts of the five blocks
.subckt hoatwin_core rfin tank gate emit coll notch rfout vdd gnd iref

xinput rfin tank gate base emit hoatwin_input
xcascode base emit vb2 coll mid gnd hoatwin_cascode
xmirror iref base gnd hoatwin_mirror
xcbias vdd vb2 gnd hoatwin_cbias
xload coll notch rfout vdd gnd hoatwin_load

* estimated wire loads, 0.1 fF/um and at least 20 fF on a coil terminal
* they go when the layout lands, because the extraction replaces them
xcw_rfin rfin gnd cparasitic c=30f
xcw_tank tank gnd cparasitic c=20f
xcw_gate gate gnd cparasitic c=20f
xcw_base base gnd cparasitic c=10f
xcw_emit emit gnd cparasitic c=20f
xcw_coll coll gnd cparasitic c=20f
xcw_notch notch gnd cparasitic c=20f
xcw_rfout rfout gnd cparasitic c=30f
xcw_vb2 vb2 gnd cparasitic c=10f
xcw_mid mid gnd cparasitic c=5f
.ends hoatwin_core
