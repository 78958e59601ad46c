* rf stages of the receiver's i and q mixers at mixout, a bench part and never part of the ip
* vlo sits 2.45 V up so that the transconductor's collector stays above its base at the blocker peak
* at slow_cold, and its vce stays under the card's 1.6 V at fast_hot (2.5 V gave 1.57 V there)
.subckt hoatwin_mixer_load mixout gnd
.param vlo=2.45 vmix=2.5 iref_mix=1m

* bench supply and lo level of the mixers
vmix vmix gnd {vmix}
vlo lo gnd {vlo}

* route from mixout to the two mixers
croute mixout gnd 50f

* i mixer: replica with its 1.0 mA reference, 5 kohm feed, degenerated transconductor, switching pair
iref_i vmix rep_i {iref_mix}
xqrep_i rep_i rep_i repe_i gnd npn13G2 nx=2
xrrep_i repe_i gnd gnd rppd w=2u l=3.6u
xrfeed_i rep_i mixout gnd rppd w=1u l=19.2u
xqgm_i coll_i mixout emit_i gnd npn13G2 nx=2
xrdeg_i emit_i gnd gnd rppd w=2u l=3.6u
vsense_i tail_i coll_i 0
xqsw_ip vmix lo tail_i gnd npn13G2 nx=2
xqsw_in vmix lo tail_i gnd npn13G2 nx=2

* q mixer, the same
iref_q vmix rep_q {iref_mix}
xqrep_q rep_q rep_q repe_q gnd npn13G2 nx=2
xrrep_q repe_q gnd gnd rppd w=2u l=3.6u
xrfeed_q rep_q mixout gnd rppd w=1u l=19.2u
xqgm_q coll_q mixout emit_q gnd npn13G2 nx=2
xrdeg_q emit_q gnd gnd rppd w=2u l=3.6u
vsense_q tail_q coll_q 0
xqsw_qp vmix lo tail_q gnd npn13G2 nx=2
xqsw_qn vmix lo tail_q gnd npn13G2 nx=2
.ends hoatwin_mixer_load
