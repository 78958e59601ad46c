* hoatwin concurrent two-tone transient, 2.44 and 5.25 GHz at -30 dBm each
.include ../ip/coil.spice
.include ../ip/hoatwin.spice

vdd vdd 0 {vdd}
iref vdd iref 250u
xdut rfin rfout vdd 0 iref en hoatwin

* en held high through its driver's output resistance
ven en_drive 0 {vdd}
ren en_drive en 1k

* tones start at 20 ns and ramp up over 5 ns
* each emf amplitude is 20 mV, so each tone offers -30 dBm to a 50 ohm input
.param tone_start=20n ramp=5n emf_amp=0.02
btones emf 0 v = {emf_amp}*min(max((time-{tone_start})/{ramp}, 0), 1)
+ *(sin(6.283185307179586*2.44e9*(time-{tone_start})) + sin(6.283185307179586*5.25e9*(time-{tone_start})))
rsource emf rfin 50
rload rfout 0 50

.options method=gear reltol=1e-4

.control
save v(emf) v(rfout) v(vdd) i(vdd)

* gear damps the 5.25 GHz tank unless the step stays at 4 ps or less
tran 4p 176n 0 4p
set wr_singlescale
set wr_vecnames
wrdata tones.txt v(emf) v(rfout) v(vdd) i(vdd)
.endc
.end
