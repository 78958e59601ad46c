* hoatwin noise figure, noiseless 50 ohm ports
.include ../ip/coil.spice
.include ../ip/hoatwin.spice

* supply feed, as in the sparam bench
.param lfeed=1p rfeed=1m
vdd supply 0 {vdd}
lfeed supply feed {lfeed}
rfeed feed vdd {rfeed}
iref vdd iref 250u
xdut p1 p2 vdd 0 iref en hoatwin

* en held high through its driver's output resistance
ven en_drive 0 {vdd}
ren en_drive en 1k

* port 1 emf behind 50 ohm, port 2 load, both noiseless
vport1 e1 0 dc 0 ac 1
rport1 e1 p1 50 noisy=0
rport2 p2 0 50 noisy=0

* ascii raw files, because the osdi generator names hold spaces that wrdata headers cannot carry
.control
set filetype=ascii
noise v(p2) vport1 lin 9 2.40g 2.48g 1
setplot previous
write noise_low.raw all
noise v(p2) vport1 lin 21 5.15g 5.35g 1
setplot previous
write noise_high.raw all
.endc
.end
