* hoatwin, 2 kV human-body-model discharge into rfin of the powered ip, both polarities
.include ../ip/coil.spice
.include ../ip/hoatwin.spice

* powered chip: a 1.8 V regulator with 1 uF of board decoupling at the package pin, the bond wire
* (1 nH, 0.2 ohm) to vdd, and the chip's vdd pad cell with its rc-triggered clamp from vdd to gnd.
* the clamp current is read through vclamp
vsupply supply 0 {vdd}
rregulator supply board 1
cboard board 0 1u
lbond board bond 1n
rbond bond vdd 0.2
iref vdd iref 250u
xdut rfin rfout vdd 0 iref en hoatwin

* en held high from the chip's supply through its driver's output resistance
ren vdd en 1k
vclamp vdd vdd_pad 0
xpad vdd_pad 0 hbm_vdd_pad
rload rfout 0 50

* tester: 100 pF at the test voltage into 7.5 uH and 1.5 kohm, which give a current rise of about
* 10 ns and a decay of 150 ns. the charged capacitor is an uncharged one behind a voltage step, which
* needs no relay
.param hbm_volts=2000
vstep charge 0 pwl(0 0 2n 0 2.5n {hbm_volts})
cstore charge store 100p
lhbm store hbm_out 7.5u
rhbm hbm_out rfin 1.5k

.options method=gear reltol=1e-4

.control
save v(rfin) v(vdd) v(xdut.xcore.base) v(xdut.xcore.mid) v(xdut.emit) i(lhbm) i(vclamp)
save @d.xdut.xesd.xdvdd.diodevdd_2kv[id] @d.xdut.xesd.xdvss.diodevss_2kv[id]

* positive zap
tran 20p 600n 0 50p
let vbe = v(xdut.xcore.base) - v(xdut.emit)
let vbc = v(xdut.xcore.base) - v(xdut.xcore.mid)
let vce = v(xdut.xcore.mid) - v(xdut.emit)
meas tran pos_rfin_peak_v max v(rfin)
meas tran pos_vdd_peak_v max v(vdd)
meas tran pos_zap_peak_a max i(lhbm)
meas tran pos_clamp_peak_a max i(vclamp)
meas tran pos_dvdd_peak_a max @d.xdut.xesd.xdvdd.diodevdd_2kv[id]
meas tran pos_dvss_peak_a min @d.xdut.xesd.xdvss.diodevss_2kv[id]
meas tran pos_q1_vbe_max_v max vbe
meas tran pos_q1_vbe_min_v min vbe
meas tran pos_q1_vbc_max_v max vbc
meas tran pos_q1_vbc_min_v min vbc
meas tran pos_q1_vce_max_v max vce
meas tran pos_q1_vce_min_v min vce

* negative zap
alterparam hbm_volts = -2000
reset
* reset drops the device vectors from the save list
save v(rfin) v(vdd) v(xdut.xcore.base) v(xdut.xcore.mid) v(xdut.emit) i(lhbm) i(vclamp)
save @d.xdut.xesd.xdvdd.diodevdd_2kv[id] @d.xdut.xesd.xdvss.diodevss_2kv[id]
tran 20p 600n 0 50p
let vbe = v(xdut.xcore.base) - v(xdut.emit)
let vbc = v(xdut.xcore.base) - v(xdut.xcore.mid)
let vce = v(xdut.xcore.mid) - v(xdut.emit)
meas tran neg_rfin_peak_v min v(rfin)
meas tran neg_vdd_peak_v max v(vdd)
meas tran neg_zap_peak_a min i(lhbm)
meas tran neg_clamp_peak_a max i(vclamp)
meas tran neg_dvdd_peak_a min @d.xdut.xesd.xdvdd.diodevdd_2kv[id]
meas tran neg_dvss_peak_a max @d.xdut.xesd.xdvss.diodevss_2kv[id]
meas tran neg_q1_vbe_max_v max vbe
meas tran neg_q1_vbe_min_v min vbe
meas tran neg_q1_vbc_max_v max vbc
meas tran neg_q1_vbc_min_v min vbc
meas tran neg_q1_vce_max_v max vce
meas tran neg_q1_vce_min_v min vce
.endc
.end
