* hoatwin_rx noise figure at the mixer input, noiseless 50 ohm source
.include ../ip/coil.spice
.include ../ip/hoatwin.spice
.include ../ip/hoatwin_rx.spice
.include mixer_load.spice

vdd vdd 0 {vdd}
iref vdd iref 250u
ibuf vdd ibuf 100u
xdut p1 mixout vdd 0 iref ibuf en hoatwin_rx

* en held high through its driver's output resistance
ven en_drive 0 {vdd}
ren en_drive en 1k

* the mixer devices stay noisy: ngspice's vbic has no noise switch per instance to rely on, so
* their noise is included in the nf (a small part, printed as nf_*_no_mixer_db without it)
xmix mixout 0 hoatwin_mixer_load

vport1 e1 0 dc 0 ac 1
rport1 e1 p1 50 noisy=0

* ascii raw files, because the osdi generator names hold spaces that wrdata headers cannot carry
.control
set filetype=ascii
noise v(mixout) vport1 lin 9 2.40g 2.48g 1
setplot previous
write noise_low.raw all
noise v(mixout) vport1 lin 21 5.15g 5.35g 1
setplot previous
write noise_high.raw all
.endc
.end
