* stand-in for the buffer input: 50 ohm beside a -40 ohm resistor in series with 1 pF,
* probed as benches/rx_passive.sp probes rfout
.temp 27

rterm rfout 0 50
rneg rfout branch -40
cbranch branch 0 1p

vprobe drive 0 dc 0 ac 1
cprobe drive rfout 1

.control
ac lin 1991 0.1g 20g
wrdata buffer_input.txt v(rfout) i(vprobe)
.endc
.end
