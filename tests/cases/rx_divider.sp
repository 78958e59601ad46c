* resistive stand-in for the receiver: 100 ohm series from rfin to mixout, 50 ohm at mixout,
* driven as benches/rx_ac.sp drives hoatwin_rx
.temp 27

rseries p1 mixout 100
rshunt mixout 0 50

vport1 e1 0 dc 0 ac 1
rport1 e1 p1 50
vport2 e2 0 dc 0 ac 0
rport2 e2 p2 1e12
cblock p2 mixout 1

.control
ac lin 591 2.4g 5.35g
wrdata rx_forward.txt v(p1) v(mixout)
alter vport1 ac = 0
alter vport2 ac = 1
alter rport2 = 50
ac lin 591 2.4g 5.35g
wrdata rx_reverse.txt v(p1) v(p2)
.endc
.end
