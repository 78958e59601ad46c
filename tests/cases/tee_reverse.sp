* unmatched tee, port b on port 1, 105 C
.include networks.spice
.temp 105

xnet p2 p1 tee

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
alter vport1 ac = 1
alter vport2 ac = 0
set filetype=ascii
noise v(p2) vport1 lin 9 2.40g 2.48g 1
setplot previous
write noise_low.raw all
noise v(p2) vport1 lin 21 5.15g 5.35g 1
setplot previous
write noise_high.raw all
.endc
.end
