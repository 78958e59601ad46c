* hoatwin_rx with the mixer load: standby supply current with en low and the references off, from a transient
.include ../ip/coil.spice
.include ../ip/hoatwin.spice
.include ../ip/hoatwin_rx.spice
.include mixer_load.spice

* the bias generator is off with en, and the mixers have their own supply inside the bench load
vdd vdd 0 {vdd}
iref vdd iref 0
ibuf vdd ibuf 0
xdut rfin mixout vdd 0 iref ibuf en hoatwin_rx
xmix mixout 0 hoatwin_mixer_load
rsource rfin 0 50

* en held low through its driver's output resistance
ven en_drive 0 0
ren en_drive en 1k

.options method=gear reltol=1e-4

.control
* ngspice falls back to a transient op after gmin and source stepping fail,
* and reports the unsettled state as converged. switch that off and stop on failure.
optran 1 1 1 0 10u 0
op
if $sim_status <> 0
  echo "error: no dc operating point with en low, no figures printed"
  quit 1
end

save v(vdd) i(vdd)
tran 1n 500n 0 1n
if $sim_status <> 0
  echo "error: the standby transient failed"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata standby.txt v(vdd) i(vdd)
.endc
.end
