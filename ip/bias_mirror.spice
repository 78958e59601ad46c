* current mirror for q1, ratio 20
.subckt hoatwin_mirror iref base gnd enb bref

* reference device, same emitter density as q1
xqref_1 iref bref erefa gnd npn13G2 nx=1
xqref_2 iref bref erefa gnd npn13G2 nx=1
xqref_3 iref bref erefb gnd npn13G2 nx=1
xqref_4 iref bref erefb gnd npn13G2 nx=1

* one rsil for each qref pair, 11.8 ohm at 27 C, 40 times the dc resistance of le, its leads and
* its core trace (0.295 ohm at 0.2156 nH). the coil model's loss scales with l, so these must be
* resized whenever le or its leads change. the emitter via stacks are left out on both sides,
* because each qref unit has a quarter of a q1 unit's vias for a quarter of its current
xrdeg_a erefa gnd gnd rsil w=2u l=2.09u
xrdeg_b erefb gnd gnd rsil w=2u l=2.09u

* base feed from the bypassed mirror node, one 2.02 kohm unit
xrb iref base gnd rppd w=1u l=7.6u

* twin of rb, 20 units, drops the same ib*r in the qref base
xrtwin_01 iref tw01 gnd rppd w=1u l=7.6u
xrtwin_02 tw01 tw02 gnd rppd w=1u l=7.6u
xrtwin_03 tw02 tw03 gnd rppd w=1u l=7.6u
xrtwin_04 tw03 tw04 gnd rppd w=1u l=7.6u
xrtwin_05 tw04 tw05 gnd rppd w=1u l=7.6u
xrtwin_06 tw05 tw06 gnd rppd w=1u l=7.6u
xrtwin_07 tw06 tw07 gnd rppd w=1u l=7.6u
xrtwin_08 tw07 tw08 gnd rppd w=1u l=7.6u
xrtwin_09 tw08 tw09 gnd rppd w=1u l=7.6u
xrtwin_10 tw09 tw10 gnd rppd w=1u l=7.6u
xrtwin_11 tw10 tw11 gnd rppd w=1u l=7.6u
xrtwin_12 tw11 tw12 gnd rppd w=1u l=7.6u
xrtwin_13 tw12 tw13 gnd rppd w=1u l=7.6u
xrtwin_14 tw13 tw14 gnd rppd w=1u l=7.6u
xrtwin_15 tw14 tw15 gnd rppd w=1u l=7.6u
xrtwin_16 tw15 tw16 gnd rppd w=1u l=7.6u
xrtwin_17 tw16 tw17 gnd rppd w=1u l=7.6u
xrtwin_18 tw17 tw18 gnd rppd w=1u l=7.6u
xrtwin_19 tw18 tw19 gnd rppd w=1u l=7.6u
xrtwin_20 tw19 bref gnd rppd w=1u l=7.6u

* mirror node bypass, 22 pF in units under the 8 pF limit of the cmim pcell.
* the twin and the qref inputs put a second pole near 100 MHz, and 22 pF keeps the diode loop
* at 70 degrees of phase margin or more (fast_cold)
xcbyp_1 iref gnd cap_cmim w=70u l=70u
xcbyp_2 iref gnd cap_cmim w=70u l=70u
xcbyp_3 iref gnd cap_cmim w=70u l=70u

* mirror clamp, holds iref and so every q1 base at gnd while en is low. 1.2 kohm at tt empties the
* bypass in tens of nanoseconds, and its drain adds under 0.1% to the 22 pF
xclamp iref enb gnd gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends hoatwin_mirror
