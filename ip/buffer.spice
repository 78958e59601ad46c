* output buffer for the mixer load, on its own drawn cell
.subckt hoatwin_buffer rfout mixout vdd gnd ibuf en

* 50 ohm termination of rfout, six 300 ohm segments in parallel. it returns to vdd, which is
* ac ground through cdec, so rfout sits at vdd and biases the follower base with no divider
xrterm_1 rfout vdd gnd rppd w=2u l=2.05u
xrterm_2 rfout vdd gnd rppd w=2u l=2.05u
xrterm_3 rfout vdd gnd rppd w=2u l=2.05u
xrterm_4 rfout vdd gnd rppd w=2u l=2.05u
xrterm_5 rfout vdd gnd rppd w=2u l=2.05u
xrterm_6 rfout vdd gnd rppd w=2u l=2.05u

* follower, 1 mA at 0.25 mA per emitter. its collector returns through the pull-down sense
* resistor, so vce is one vbe less 0.15 V, 0.6 V or more idle
xqfollow fcoll rfout femit gnd npn13G2 nx=4

* active pull-down. the mixer load takes about 1 mA at the 5.25 GHz blocker's peak, as much as the
* tail, so the follower alone ran out of current on falling edges. 150 ohm senses its current at fcoll
* and 1 pF drives the tail bases with it, a loop gain of about 6
xrcoll_1 vdd fcoll gnd rppd w=2u l=2.05u
xrcoll_2 vdd fcoll gnd rppd w=2u l=2.05u
xcpull fcoll tbase cap_cmim w=25.8u l=25.8u

* tail mirror, ratio 10 from a 100 uA ibuf, one emitter density in every unit.
* one 300 ohm segment isolates the tail bases from the bypassed ibuf node, so the pull-down drives them
xqbref ibuf ibuf gnd gnd npn13G2 nx=1
xrbase ibuf tbase gnd rppd w=2u l=2.05u
xqtail_01 femit tbase gnd gnd npn13G2 nx=1
xqtail_02 femit tbase gnd gnd npn13G2 nx=1
xqtail_03 femit tbase gnd gnd npn13G2 nx=1
xqtail_04 femit tbase gnd gnd npn13G2 nx=1
xqtail_05 femit tbase gnd gnd npn13G2 nx=1
xqtail_06 femit tbase gnd gnd npn13G2 nx=1
xqtail_07 femit tbase gnd gnd npn13G2 nx=1
xqtail_08 femit tbase gnd gnd npn13G2 nx=1
xqtail_09 femit tbase gnd gnd npn13G2 nx=1
xqtail_10 femit tbase gnd gnd npn13G2 nx=1

* power-down. the clamp holds ibuf, and through rbase the tail bases, at gnd while en is low
xenable en enb vdd gnd hoatwin_enable
xclamp ibuf enb gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* standby sink on femit. with the tail off the follower base stays at vdd through the termination,
* and femit would sit one leakage-level vbe under it, putting up to 1.89 V less about 0.25 V on the
* tail at fast_hot, over vce_max. 0.3 uA through 4 mohm holds femit a full vbe down, so the follower
* and the tail share vdd. it takes 0.03% of the tail current when on
xrsink_01 femit k01 gnd rhigh w=0.5u l=68u
xrsink_02 k01 k02 gnd rhigh w=0.5u l=68u
xrsink_03 k02 k03 gnd rhigh w=0.5u l=68u
xrsink_04 k03 k04 gnd rhigh w=0.5u l=68u
xrsink_05 k04 k05 gnd rhigh w=0.5u l=68u
xrsink_06 k05 k06 gnd rhigh w=0.5u l=68u
xrsink_07 k06 k07 gnd rhigh w=0.5u l=68u
xrsink_08 k07 k08 gnd rhigh w=0.5u l=68u
xrsink_09 k08 k09 gnd rhigh w=0.5u l=68u
xrsink_10 k09 k10 gnd rhigh w=0.5u l=68u
xrsink_11 k10 k11 gnd rhigh w=0.5u l=68u
xrsink_12 k11 k12 gnd rhigh w=0.5u l=68u
xrsink_13 k12 k13 gnd rhigh w=0.5u l=68u
xrsink_14 k13 k14 gnd rhigh w=0.5u l=68u
xrsink_15 k14 k15 gnd rhigh w=0.5u l=68u
xrsink_16 k15 k16 gnd rhigh w=0.5u l=68u
xrsink_17 k16 k17 gnd rhigh w=0.5u l=68u
xrsink_18 k17 k18 gnd rhigh w=0.5u l=68u
xrsink_19 k18 k19 gnd rhigh w=0.5u l=68u
xrsink_20 k19 gnd gnd rhigh w=0.5u l=68u

* reference bypass, 2 pF, keeps ibuf's noise and the emitter swing off the tail bias
xcbias ibuf gnd cap_cmim w=36.5u l=36.5u

* output coupling, 2 pF against about 0.12 pF of mixer load. bottom plate on the follower side
xcmix mixout femit cap_cmim w=36.5u l=36.5u

* local decoupling where the termination and the follower return, 10 pF
xcdec_1 vdd gnd cap_cmim w=57.7u l=57.7u
xcdec_2 vdd gnd cap_cmim w=57.7u l=57.7u
.ends hoatwin_buffer
