* current mirror for q1, ratio 20
.subckt hoatwin_mirror iref base gnd

* reference device, same emitter density as q1
xqref_1 iref bref eref gnd npn13G2 nx=1
xqref_2 iref bref eref gnd npn13G2 nx=1
xqref_3 iref bref eref gnd npn13G2 nx=1
xqref_4 iref bref eref gnd npn13G2 nx=1
xrdeg eref gnd gnd rsil w=4u l=3u

* base feed from the bypassed mirror node, about 2 kohm
xrb iref base gnd rppd w=1u l=7.5u

* twin of rb, 20 unit segments, drops the same ib*r in the qref base
xrtwin_01 iref tw01 gnd rppd w=1u l=7.5u
xrtwin_02 tw01 tw02 gnd rppd w=1u l=7.5u
xrtwin_03 tw02 tw03 gnd rppd w=1u l=7.5u
xrtwin_04 tw03 tw04 gnd rppd w=1u l=7.5u
xrtwin_05 tw04 tw05 gnd rppd w=1u l=7.5u
xrtwin_06 tw05 tw06 gnd rppd w=1u l=7.5u
xrtwin_07 tw06 tw07 gnd rppd w=1u l=7.5u
xrtwin_08 tw07 tw08 gnd rppd w=1u l=7.5u
xrtwin_09 tw08 tw09 gnd rppd w=1u l=7.5u
xrtwin_10 tw09 tw10 gnd rppd w=1u l=7.5u
xrtwin_11 tw10 tw11 gnd rppd w=1u l=7.5u
xrtwin_12 tw11 tw12 gnd rppd w=1u l=7.5u
xrtwin_13 tw12 tw13 gnd rppd w=1u l=7.5u
xrtwin_14 tw13 tw14 gnd rppd w=1u l=7.5u
xrtwin_15 tw14 tw15 gnd rppd w=1u l=7.5u
xrtwin_16 tw15 tw16 gnd rppd w=1u l=7.5u
xrtwin_17 tw16 tw17 gnd rppd w=1u l=7.5u
xrtwin_18 tw17 tw18 gnd rppd w=1u l=7.5u
xrtwin_19 tw18 tw19 gnd rppd w=1u l=7.5u
xrtwin_20 tw19 bref gnd rppd w=1u l=7.5u

* mirror node bypass, keeps the diode loop well damped
xcbyp1 iref gnd cap_cmim w=80u l=80u
xcbyp2 iref gnd cap_cmim w=80u l=80u
.ends hoatwin_mirror
