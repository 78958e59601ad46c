* hoatwin model, small signal
.include run.spice
* run.spice also loads the compiled model

* the model holds no bias, so vdd is an ac ground and iref takes no reference current
vdd vdd 0 0
imirror 0 iref dc 0 ac {mirror_drive}
xdut p1 p2 vdd 0 iref en hoatwin
vport1 e1 0 dc 0 ac {port_drive}
rport1 e1 p1 50
rport2 p2 0 50

* en has no signal behaviour in the model, so it rests on vdd's ac ground
ren en vdd 1k

.control
ac lin $&points $&start $&stop
if $sim_status <> 0
  echo "error: ac run of the model failed"
  quit 1
end
wrdata ac.txt $probe
.endc
.end
