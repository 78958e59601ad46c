* dual-resonance load, on-core part
.subckt hoatwin_load coll notch rfout vdd gnd

* parallel tank capacitor, with lp and the q2 output capacitance
xcp coll vdd cap_cmim w=25.8u l=25.8u

* notch branch capacitor, with l1 at 3.6 GHz
xc1 notch vdd cap_cmim w=23.2u l=23.2u

* output dc block
xcout coll rfout cap_cmim w=44.6u l=44.6u

* supply decoupling where lp and c1 return, so supply wiring does not detune the load
xcdec_1 vdd gnd cap_cmim w=81.6u l=81.6u
xcdec_2 vdd gnd cap_cmim w=81.6u l=81.6u
xcdec_3 vdd gnd cap_cmim w=81.6u l=81.6u
xcdec_4 vdd gnd cap_cmim w=81.6u l=81.6u
.ends hoatwin_load
