* admittance into hoatwin_buffer at rfout, mixer load attached
.include mixer_load.spice

vdd vdd 0 {vdd}
ibuf vdd ibuf 100u
xbuffer rfout mixout vdd 0 ibuf en hoatwin_buffer
xmix mixout 0 hoatwin_mixer_load

* en held high through its driver's output resistance
ven en_drive 0 {vdd}
ren en_drive en 1k

* probe source at rfout through an ideal dc block, so rfout keeps the dc level that the
* termination gives it, as on hoatwin_rx where cout blocks the core's collector
vprobe drive 0 dc 0 ac 1
cprobe drive rfout 1

.control
optran 1 1 1 0 10u 0
op
if $sim_status <> 0
  echo "error: no dc operating point, no figures printed"
  quit 1
end

* 10 MHz steps from 0.1 to 20 GHz
ac lin 1991 0.1g 20g
wrdata buffer_input.txt v(rfout) i(vprobe)
.endc
.end
