* extracted core with one part of each kind, for the model fit tests
.subckt hoatwin_core rfin tank gate emit coll notch rfout vdd gnd iref en
Cw0 base emit 4.7e-14
Cw1 base gnd 1.1e-13
Cw2 coll notch 7.6e-16
Cw3 base net_1 2.0e-15
Cw4 gnd net_2 5.0e-16
Rfloat0 net_2 0 1e15
X0 rfin tank cap_cmim l=34.65u w=34.65u
X1 gate base cap_cmim l=46.9u w=46.9u
X2 base emit cap_cmim l=9.99u w=9.99u
X3 coll vdd cap_cmim l=19.59u w=19.59u
X4 notch vdd cap_cmim l=19.41u w=19.41u
X5 coll rfout cap_cmim l=44.7u w=44.7u
X6 vdd gnd cap_cmim l=66.6u w=66.6u
X7 vdd gnd cap_cmim l=66.6u w=66.6u
X8 iref gnd cap_cmim l=70u w=70u
X9 vb2 gnd cap_cmim l=40.8u w=40.8u
X10 iref base gnd rppd l=7.6u w=1u b=0
X11 iref tw1 gnd rppd l=7.6u w=1u b=0
X12 tw1 bref gnd rppd l=7.6u w=1u b=0
X13 dtop t1 gnd rppd l=2.1u w=2u b=0
X14 t1 vb2 gnd rppd l=2.1u w=2u b=0
X15 vb2 dbot gnd rppd l=2.1u w=2u b=0
X16 erefa gnd gnd rsil l=2.09u w=2u
X17 mid base emit gnd npn13g2 nx=4
X18 coll vb2 mid gnd npn13g2 nx=4
X19 iref bref erefa gnd npn13g2 nx=1
X20 net_9 en vdd vdd sg13_hv_pmos l=0.45u w=8u ad=2.72p as=2.72p pd=16.68u ps=16.68u
X21 net_9 en gnd gnd sg13_hv_nmos l=0.45u w=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
X22 dtop net_9 vdd vdd sg13_hv_pmos l=0.45u w=120u ng=8 ad=22.8p as=27.3p pd=123u ps=153.6u
X23 dbot en gnd gnd sg13_hv_nmos l=0.45u w=10u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
X24 iref net_9 gnd gnd sg13_hv_nmos l=0.45u w=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
X25 vdd s1 gnd rhigh l=68u w=0.5u b=0
X26 s1 vb2 gnd rhigh l=68u w=0.5u b=0
X27 vb2 gnd gnd rhigh l=68u w=0.5u b=0
.ends hoatwin_core
