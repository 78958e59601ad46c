* hoatwin s-parameters, 50 ohm ports driven in turn
.include ../ip/coil.spice
.include ../ip/hoatwin.spice

* supply feed, 1 nH and 0.2 ohm in the supply crossing run
.param lfeed=1p rfeed=1m
vdd supply 0 {vdd}
lfeed supply feed {lfeed}
rfeed feed vdd {rfeed}
iref vdd iref 250u
xdut p1 p2 vdd 0 iref en hoatwin

* en held high through its driver's output resistance
ven en_drive 0 {vdd}
ren en_drive en 1k

* ports, 1 V emf behind 50 ohm
vport1 e1 0 dc 0 ac 1
rport1 e1 p1 50
vport2 e2 0 dc 0 ac 0
rport2 e2 p2 50

.control
ac lin 1991 0.1g 20g
wrdata port1.txt v(p1) v(p2)
alter vport1 ac = 0
alter vport2 ac = 1
ac lin 1991 0.1g 20g
wrdata port2.txt v(p1) v(p2)
.endc
.end
