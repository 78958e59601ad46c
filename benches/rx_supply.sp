* hoatwin_rx with the mixer load: idle supply power and the buffer's headroom, from a transient
.include ../ip/coil.spice
.include ../ip/hoatwin.spice
.include ../ip/hoatwin_rx.spice
.include mixer_load.spice

* vdd also feeds iref and ibuf. the mixers have their own supply inside the bench load.
* the buffer's follower has its collector at fcoll and its emitter at femit, labelled nets of the cell
vdd vdd 0 {vdd}
iref vdd iref 250u
ibuf vdd ibuf 100u
xdut rfin mixout vdd 0 iref ibuf en hoatwin_rx
xmix mixout 0 hoatwin_mixer_load
rsource rfin 0 50

* en held high through its driver's output resistance
ven en_drive 0 {vdd}
ren en_drive en 1k

.options method=gear reltol=1e-4

.control
save v(vdd) i(vdd) v(xdut.xbuffer.fcoll) v(xdut.xbuffer.femit)

* from the operating point, 20 ns with no signal: an operating point that fell back to a
* transient one and left nodes unsettled shows here as drift
tran 20p 20n 0 20p
if $sim_status <> 0
  echo "error: the idle transient failed"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata rx_supply.txt v(vdd) i(vdd) v(xdut.xbuffer.fcoll) v(xdut.xbuffer.femit)
.endc
.end
