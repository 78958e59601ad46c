* hoatwin_buffer operating point, rfout fed from vdd through 50 ohm
.include mixer_load.spice

vdd vdd 0 {vdd}
ibuf vdd ibuf 100u
xdut rfout mixout vdd 0 ibuf en hoatwin_buffer

* en held high through its driver's output resistance
ven en_drive 0 {vdd}
ren en_drive en 1k

* the core's cout blocks dc, so the source sits at vdd and only the termination sets rfout
vdrive drive 0 {vdd}
rdrive drive rfout 50

* the mixers bias their own inputs behind cmix
xmix mixout 0 hoatwin_mixer_load

.control
* ngspice falls back to a transient op after gmin and source stepping fail,
* and reports the unsettled state as converged. switch that off and stop on failure.
optran 1 1 1 0 10u 0
op
if $sim_status <> 0
  echo "error: no dc operating point, no figures printed"
  quit 1
end

* the follower collector sits on fcoll, below vdd by the sense pair's drop
let vce_follower = v(xdut.fcoll) - v(xdut.femit)
let vce_tail = v(xdut.femit)
let headroom = vce_follower
if vce_tail < vce_follower
  let headroom = vce_tail
end

* vdd feeds the sense pair, the termination and the ibuf source, and vdrive the rest of the
* follower base current. the follower current is the tail current
let tail_ma = (-i(vdd) - i(vdrive) - @ibuf[dc])*1e3
let rfout_offset_mv = (v(rfout) - v(vdd))*1e3

print vce_follower vce_tail headroom tail_ma rfout_offset_mv
.endc
.end
