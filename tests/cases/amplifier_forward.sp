* gain stage, input on port 1
.include networks.spice
.temp 27

xnet p1 p2 amplifier

vport1 e1 0 dc 0 ac 1
rport1 e1 p1 50 noisy=0
vport2 e2 0 dc 0 ac 0
rport2 e2 p2 50 noisy=0

.control
ac lin 1991 0.1g 20g
wrdata port1.txt v(p1) v(p2)
alter vport1 ac = 0
alter vport2 ac = 1
ac lin 1991 0.1g 20g
wrdata port2.txt v(p1) v(p2)
.endc
.end
