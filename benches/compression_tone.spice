* hoatwin_rx with the mixer load under one in-band tone stepped from -40 to -5 dBm, body of the
* compression decks, which set freq (the tone) and lo (1 for low gain) before including it
.include ../ip/coil.spice
.include ../ip/hoatwin.spice
.include ../ip/hoatwin_rx.spice
.include mixer_load.spice

vdd vdd 0 {vdd}
iref vdd iref 250u
ibuf vdd ibuf 100u
xdut rfin mixout vdd 0 iref ibuf en gain_lo hoatwin_rx
xmix mixout 0 hoatwin_mixer_load

* en and gain_lo held through their drivers' output resistance
ven en_drive 0 {vdd}
ren en_drive en 1k
vgain gain_drive 0 {lo*vdd}
rgain gain_drive gain_lo 1k

* emf amplitudes offering -40, -30, -25, -20, -17.5, -15, -12.5, -10, -7.5 and -5 dBm to 50 ohm, each
* held 12 ns after a 0.5 ns step, the first after a 3 ns ramp from the operating point
.param dwell=12n step=0.5n
.func emf_amp(dbm) {sqrt(0.4*pwr(10, dbm/10))}
vamp amp 0 pwl(0 0 3n {emf_amp(-40)}
+ {dwell} {emf_amp(-40)} {dwell+step} {emf_amp(-30)}
+ {2*dwell} {emf_amp(-30)} {2*dwell+step} {emf_amp(-25)}
+ {3*dwell} {emf_amp(-25)} {3*dwell+step} {emf_amp(-20)}
+ {4*dwell} {emf_amp(-20)} {4*dwell+step} {emf_amp(-17.5)}
+ {5*dwell} {emf_amp(-17.5)} {5*dwell+step} {emf_amp(-15)}
+ {6*dwell} {emf_amp(-15)} {6*dwell+step} {emf_amp(-12.5)}
+ {7*dwell} {emf_amp(-12.5)} {7*dwell+step} {emf_amp(-10)}
+ {8*dwell} {emf_amp(-10)} {8*dwell+step} {emf_amp(-7.5)}
+ {9*dwell} {emf_amp(-7.5)} {9*dwell+step} {emf_amp(-5)})
btone emf 0 v = v(amp)*sin(6.283185307179586*{freq}*time)
rsource emf rfin 50

.options method=gear reltol=1e-4

.control
save v(emf) v(xdut.rfout) v(mixout) i(l.xdut.xlna.xle.llead_a)

* gear damps the 5.25 GHz tank unless the step stays at 4 ps or less
tran 4p 120n 0 4p
if $sim_status <> 0
  echo "error: the compression transient failed"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata compression.txt v(emf) v(xdut.rfout) v(mixout) i(l.xdut.xlna.xle.llead_a)
.endc
