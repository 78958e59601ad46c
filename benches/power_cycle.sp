* hoatwin_rx with the mixer load: wake and sleep of the bias as en rises and falls, references stepped with it
.include ../ip/coil.spice
.include ../ip/hoatwin.spice
.include ../ip/hoatwin_rx.spice
.include mixer_load.spice

vdd vdd 0 {vdd}
xdut rfin mixout vdd 0 iref ibuf en hoatwin_rx
xmix mixout 0 hoatwin_mixer_load
rsource rfin 0 50

* en from its driver through 1 kohm with 1 ns edges, rising at wake and falling at sleep
.param wake=50n sleep=1.25u edge=1n bias_edge=5n
ven en_drive 0 pwl(0 0 {wake} 0 {wake+edge} {vdd} {sleep} {vdd} {sleep+edge} 0)
ren en_drive en 1k

* the bias generator, fed from vdd, turns iref and ibuf on and off with en
iref vdd iref pwl(0 0 {wake} 0 {wake+bias_edge} 250u {sleep} 250u {sleep+bias_edge} 0)
ibuf vdd ibuf pwl(0 0 {wake} 0 {wake+bias_edge} 100u {sleep} 100u {sleep+bias_edge} 0)

.options method=gear reltol=1e-4

.control
optran 1 1 1 0 10u 0
op
if $sim_status <> 0
  echo "error: no dc operating point with en low, no figures printed"
  quit 1
end

* ic1 from the le coil and the buffer's tail from the drop across its sense pair to fcoll, because the
* extraction renumbers the devices
save v(vdd) i(vdd) v(en) i(l.xdut.xlna.xle.llead_a) v(xdut.xlna.xcore.vb2) v(xdut.xbuffer.fcoll)

* the bias settles over tens of nanoseconds, so 1 ns steps do
tran 1n 2.45u 0 1n
if $sim_status <> 0
  echo "error: the power cycle transient failed"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata power_cycle.txt v(vdd) i(vdd) v(en) i(l.xdut.xlna.xle.llead_a) v(xdut.xlna.xcore.vb2) v(xdut.xbuffer.fcoll)
.endc
.end
