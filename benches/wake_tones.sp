* hoatwin_rx with the mixer load: 2.44 and 5.25 GHz tones at -30 dBm each through a whole wake
.include ../ip/coil.spice
.include ../ip/hoatwin.spice
.include ../ip/hoatwin_rx.spice
.include mixer_load.spice

vdd vdd 0 {vdd}
xdut rfin mixout vdd 0 iref ibuf en hoatwin_rx
xmix mixout 0 hoatwin_mixer_load

* en from its driver through 1 kohm, rising over 1 ns at the wake
.param wake=50n edge=1n bias_edge=5n
ven en_drive 0 pwl(0 0 {wake} 0 {wake+edge} {vdd})
ren en_drive en 1k

* the bias generator turns iref and ibuf on with en
iref vdd iref pwl(0 0 {wake} 0 {wake+bias_edge} 250u)
ibuf vdd ibuf pwl(0 0 {wake} 0 {wake+bias_edge} 100u)

* each emf amplitude of 20 mV offers -30 dBm to a 50 ohm input, both ramped over 5 ns from the operating point
.param ramp=5n emf_amp=0.02
btones emf 0 v = {emf_amp}*min(time/{ramp}, 1)
+ *(sin(6.283185307179586*2.44e9*time) + sin(6.283185307179586*5.25e9*time))
rsource emf rfin 50

.options method=gear reltol=1e-4

.control
save v(emf) v(mixout) v(en) v(vdd)

* gear damps the 5.25 GHz tank unless the step stays at 4 ps or less
tran 4p 650n 0 4p
if $sim_status <> 0
  echo "error: the wake transient failed"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata wake_tones.txt v(emf) v(mixout) v(en) v(vdd)
.endc
.end
