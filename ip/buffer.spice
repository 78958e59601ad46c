* output buffer for the mixer load, on its own drawn cell
.subckt hoatwin_buffer rfout mixout vdd gnd ibuf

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

* reference bypass, 2 pF, keeps ibuf's noise and the emitter swing off the tail bias
xcbias ibuf gnd cap_cmim w=36.5u l=36.5u

* output coupling, 2 pF against about 0.12 pF of mixer load. bottom plate on the follower side
xcmix mixout femit cap_cmim w=36.5u l=36.5u

* local decoupling where the termination and the follower return, 10 pF
xcdec_1 vdd gnd cap_cmim w=57.7u l=57.7u
xcdec_2 vdd gnd cap_cmim w=57.7u l=57.7u
.ends hoatwin_buffer
