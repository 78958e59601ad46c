* hoatwin_rx with the mixer load: hbt junction voltages with en low under a 0 dBm tone at rfin, then through the wake
.include ../ip/coil.spice
.include ../ip/hoatwin.spice
.include ../ip/hoatwin_rx.spice
.include mixer_load.spice

vdd vdd 0 {vdd}
xdut rfin mixout vdd 0 iref ibuf en hoatwin_rx
xmix mixout 0 hoatwin_mixer_load

* en from its driver through 1 kohm, rising over 1 ns at the wake
.param wake=150n edge=1n bias_edge=5n
ven en_drive 0 pwl(0 0 {wake} 0 {wake+edge} {vdd})
ren en_drive en 1k

* the bias generator turns iref and ibuf on with en
iref vdd iref pwl(0 0 {wake} 0 {wake+bias_edge} 250u)
ibuf vdd ibuf pwl(0 0 {wake} 0 {wake+bias_edge} 100u)

* one tone at a time, 2.44 GHz while vselect is at 1 and 5.25 GHz at 0. an emf amplitude of
* 0.6325 V offers 0 dBm to a 50 ohm input. the transmitter stops before en rises, as it does at the end of
* its burst, so the tone ramps up over 5 ns from the operating point and down over 5 ns to tone_stop
.param ramp=5n tone_stop=145n emf_amp=0.632455532
vselect select 0 1
btone emf 0 v = {emf_amp}*max(min(min(time/{ramp}, 1), ({tone_stop} - time)/{ramp}), 0)
+ *(v(select)*sin(6.283185307179586*2.44e9*time) + (1 - v(select))*sin(6.283185307179586*5.25e9*time))
rsource emf rfin 50

.options method=gear reltol=1e-4

.control
* nets labelled in the drawn cells' top cells. qref's emitters return through 11.8 ohm, so they are
* taken at gnd, a few mv at most from where they are
save v(emf) v(en) v(xdut.xlna.xcore.base) v(xdut.xlna.emit) v(xdut.xlna.xcore.mid) v(xdut.xlna.coll)
+ v(xdut.xlna.xcore.vb2) v(iref) v(xdut.xlna.xcore.bref) v(xdut.buffer_rfout) v(xdut.xbuffer.fcoll)
+ v(xdut.xbuffer.femit) v(xdut.xbuffer.tbase) v(ibuf) v(vdd)
set wr_singlescale
set wr_vecnames

* gear damps the 5.25 GHz tank unless the step stays at 4 ps or less
tran 4p 300n 0 4p
if $sim_status <> 0
  echo "error: the 2.44 GHz transient failed"
  quit 1
end
wrdata off_state_2g44.txt v(emf) v(en) v(xdut.xlna.xcore.base) v(xdut.xlna.emit) v(xdut.xlna.xcore.mid)
+ v(xdut.xlna.coll) v(xdut.xlna.xcore.vb2) v(iref) v(xdut.xlna.xcore.bref) v(xdut.buffer_rfout)
+ v(xdut.xbuffer.fcoll) v(xdut.xbuffer.femit) v(xdut.xbuffer.tbase) v(ibuf) v(vdd)

alter vselect dc = 0
tran 4p 300n 0 4p
if $sim_status <> 0
  echo "error: the 5.25 GHz transient failed"
  quit 1
end
wrdata off_state_5g25.txt v(emf) v(en) v(xdut.xlna.xcore.base) v(xdut.xlna.emit) v(xdut.xlna.xcore.mid)
+ v(xdut.xlna.coll) v(xdut.xlna.xcore.vb2) v(iref) v(xdut.xlna.xcore.bref) v(xdut.buffer_rfout)
+ v(xdut.xbuffer.fcoll) v(xdut.xbuffer.femit) v(xdut.xbuffer.tbase) v(ibuf) v(vdd)
.endc
.end
