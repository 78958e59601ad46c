* cascode base divider, 29 equal rppd segments, 8.9 kohm
.subckt hoatwin_cbias vdd vb2 gnd en enb

* the tap at 22 of 29 (0.759 vdd) centres vb2 between the q1 vce floor at slow devices, -40 C, 1.71 V
* and the q2 vce floor at fast devices, 105 C, 1.71 V, which are 43 mV apart in vb2

* top, 7 segments
xrtop_1 dtop t1 gnd rppd w=2u l=2.1u
xrtop_2 t1 t2 gnd rppd w=2u l=2.1u
xrtop_3 t2 t3 gnd rppd w=2u l=2.1u
xrtop_4 t3 t4 gnd rppd w=2u l=2.1u
xrtop_5 t4 t5 gnd rppd w=2u l=2.1u
xrtop_6 t5 t6 gnd rppd w=2u l=2.1u
xrtop_7 t6 vb2 gnd rppd w=2u l=2.1u

* bottom, 22 segments
xrbot_01 vb2 b01 gnd rppd w=2u l=2.1u
xrbot_02 b01 b02 gnd rppd w=2u l=2.1u
xrbot_03 b02 b03 gnd rppd w=2u l=2.1u
xrbot_04 b03 b04 gnd rppd w=2u l=2.1u
xrbot_05 b04 b05 gnd rppd w=2u l=2.1u
xrbot_06 b05 b06 gnd rppd w=2u l=2.1u
xrbot_07 b06 b07 gnd rppd w=2u l=2.1u
xrbot_08 b07 b08 gnd rppd w=2u l=2.1u
xrbot_09 b08 b09 gnd rppd w=2u l=2.1u
xrbot_10 b09 b10 gnd rppd w=2u l=2.1u
xrbot_11 b10 b11 gnd rppd w=2u l=2.1u
xrbot_12 b11 b12 gnd rppd w=2u l=2.1u
xrbot_13 b12 b13 gnd rppd w=2u l=2.1u
xrbot_14 b13 b14 gnd rppd w=2u l=2.1u
xrbot_15 b14 b15 gnd rppd w=2u l=2.1u
xrbot_16 b15 b16 gnd rppd w=2u l=2.1u
xrbot_17 b16 b17 gnd rppd w=2u l=2.1u
xrbot_18 b17 b18 gnd rppd w=2u l=2.1u
xrbot_19 b18 b19 gnd rppd w=2u l=2.1u
xrbot_20 b19 b20 gnd rppd w=2u l=2.1u
xrbot_21 b20 b21 gnd rppd w=2u l=2.1u
xrbot_22 b21 dbot gnd rppd w=2u l=2.1u

* switches at both ends of the divider, open while en is low. each adds to its end in the ratio
* of the segment counts (77 and 237 ohm at tt, 7 to 22), so the tap stays at 22 of 29
xswtop dtop enb vdd vdd sg13_hv_pmos w=120u l=0.45u ng=8 as=27.3p ad=22.8p ps=153.6u pd=123.0u
xswbot dbot en gnd gnd sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u

* standby divider, holds vb2 at 0.7 vdd while the switches are open. with vb2 left at vdd q2 pulls
* mid up to one vbe under it and q1 takes over 1.6 V, with vb2 at gnd q2 takes all of vdd
xrstby_01 vdd s01 gnd rhigh w=0.5u l=68u
xrstby_02 s01 s02 gnd rhigh w=0.5u l=68u
xrstby_03 s02 s03 gnd rhigh w=0.5u l=68u
xrstby_04 s03 s04 gnd rhigh w=0.5u l=68u
xrstby_05 s04 s05 gnd rhigh w=0.5u l=68u
xrstby_06 s05 vb2 gnd rhigh w=0.5u l=68u
xrstby_07 vb2 s07 gnd rhigh w=0.5u l=68u
xrstby_08 s07 s08 gnd rhigh w=0.5u l=68u
xrstby_09 s08 s09 gnd rhigh w=0.5u l=68u
xrstby_10 s09 s10 gnd rhigh w=0.5u l=68u
xrstby_11 s10 s11 gnd rhigh w=0.5u l=68u
xrstby_12 s11 s12 gnd rhigh w=0.5u l=68u
xrstby_13 s12 s13 gnd rhigh w=0.5u l=68u
xrstby_14 s13 s14 gnd rhigh w=0.5u l=68u
xrstby_15 s14 s15 gnd rhigh w=0.5u l=68u
xrstby_16 s15 s16 gnd rhigh w=0.5u l=68u
xrstby_17 s16 s17 gnd rhigh w=0.5u l=68u
xrstby_18 s17 s18 gnd rhigh w=0.5u l=68u
xrstby_19 s18 s19 gnd rhigh w=0.5u l=68u
xrstby_20 s19 gnd gnd rhigh w=0.5u l=68u

* standby clamp. a tone at rfin while the ip is off makes q1 rectify up to 0.5 mA at its base peaks,
* and q2's base current for it would pull vb2 down through the standby divider over microseconds,
* to 1.8 V across q2 at slow_hot. the diode feeds that current from vdd instead. it sees 0.24 vdd
* while the ip is on, which leaves it at nanoamps
xqclamp vdd vdd vb2 gnd npn13G2 nx=1

* vb2 bypass, 5 pF in two units beside q2
xcvb2_1 vb2 gnd cap_cmim w=40.8u l=40.8u
xcvb2_2 vb2 gnd cap_cmim w=40.8u l=40.8u
.ends hoatwin_cbias
