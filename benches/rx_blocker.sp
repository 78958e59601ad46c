* hoatwin_rx with the mixer load: 2.44 GHz probe at -40 dBm beside a -15 dBm blocker at 5.25 GHz
.include ../ip/coil.spice
.include ../ip/hoatwin.spice
.include ../ip/hoatwin_rx.spice
.include mixer_load.spice

vdd vdd 0 {vdd}
iref vdd iref 250u
ibuf vdd ibuf 100u
xdut rfin mixout vdd 0 iref ibuf en hoatwin_rx
xmix mixout 0 hoatwin_mixer_load

* en held high through its driver's output resistance
ven en_drive 0 {vdd}
ren en_drive en 1k

* emf amplitudes offer -40 dBm (probe) and -15 dBm (blocker) to a 50 ohm input, both ramped
* over 5 ns from the operating point. the blocker's amplitude is the dc level of vblocker, so the
* reference run, the probe alone, sets it to 0
.param ramp=5n probe_amp=6.324555320e-3 blocker_amp=0.1124682681
vblocker blocker_amp 0 {blocker_amp}
btones emf 0 v = min(time/{ramp}, 1)*({probe_amp}*sin(6.283185307179586*2.44e9*time)
+ + v(blocker_amp)*sin(6.283185307179586*5.25e9*time))
rsource emf rfin 50

.options method=gear reltol=1e-4

.control
save v(emf) v(mixout) v(xmix.coll_i) v(xmix.emit_i) v(xdut.xbuffer.fcoll) v(xdut.xbuffer.femit)
+ i(v.xmix.vsense_i) i(v.xmix.vsense_q)

* gear damps the 5.25 GHz tank unless the step stays at 4 ps or less.
* with the blocker: 25 ns to settle after the ramp, then 100 ns, whole periods of both tones.
* a window 10 ns later moves both figures by under 0.001 dB at every corner
tran 4p 130n 0 4p
if $sim_status <> 0
  echo "error: the blocker transient failed"
  quit 1
end
let icoll = i(v.xmix.vsense_i) + i(v.xmix.vsense_q)
let vce_mixer = v(xmix.coll_i) - v(xmix.emit_i)
let vbc_mixer = v(mixout) - v(xmix.coll_i)
let vce_follower = v(xdut.xbuffer.fcoll) - v(xdut.xbuffer.femit)
let vce_tail = v(xdut.xbuffer.femit)
set wr_singlescale
set wr_vecnames
wrdata rx_blocker.txt v(emf) v(mixout) icoll vce_mixer vbc_mixer vce_follower vce_tail

* the probe alone: 5 ns to settle after the ramp, then 25 ns, whole periods of 2.44 GHz
alter vblocker dc = 0
tran 4p 35n 0 4p
if $sim_status <> 0
  echo "error: the probe transient failed"
  quit 1
end
let icoll = i(v.xmix.vsense_i) + i(v.xmix.vsense_q)
wrdata rx_probe.txt v(emf) v(mixout) icoll
.endc
.end
