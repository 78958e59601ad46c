* hoatwin_rx with the mixer load: gain to the mixer input, s11 at rfin, notch and reverse isolation
.include ../ip/coil.spice
.include ../ip/hoatwin.spice
.include ../ip/hoatwin_rx.spice
.include mixer_load.spice

vdd vdd 0 {vdd}
iref vdd iref 250u
ibuf vdd ibuf 100u
xdut p1 mixout vdd 0 iref ibuf en hoatwin_rx
xmix mixout 0 hoatwin_mixer_load

* en held high through its driver's output resistance
ven en_drive 0 {vdd}
ren en_drive en 1k

* port 1 at rfin, 1 V emf behind 50 ohm
vport1 e1 0 dc 0 ac 1
rport1 e1 p1 50

* port 2 at mixout, for the reverse run only: open (1 tohm) in the forward run, then 50 ohm.
* an ideal dc block keeps the mixers' own bias, so the operating point is the same in both runs
vport2 e2 0 dc 0 ac 0
rport2 e2 p2 1e12
cblock p2 mixout 1

.control
* ngspice falls back to a transient op after gmin and source stepping fail,
* and reports the unsettled state as converged. switch that off and stop on failure.
optran 1 1 1 0 10u 0
op
if $sim_status <> 0
  echo "error: no dc operating point, no figures printed"
  quit 1
end

* 5 MHz steps, so both band centres, the band edges, 3, 3.845 and 4.5 GHz are grid points
ac lin 591 2.4g 5.35g
wrdata rx_forward.txt v(p1) v(mixout)

* wide sweep for the datasheet's gain plot, 10 MHz steps
ac lin 991 0.1g 10g
wrdata rx_wide.txt v(p1) v(mixout)

alter vport1 ac = 0
alter vport2 ac = 1
alter rport2 = 50
ac lin 591 2.4g 5.35g
wrdata rx_reverse.txt v(p1) v(p2)
.endc
.end
