* two-ports with closed-form answers, ports a and b

* unmatched tee, series 27 and 82 ohm, shunt 150 ohm
.subckt tee a b
ra a m 27
rc m 0 150
rb m b 82
.ends tee

* divider, 68 ohm series, 33 ohm to ground at port b
.subckt divider a b
rseries a b 68
rshunt b 0 33
.ends divider

* matched 50 ohm tee pad, 2:1 in voltage
.subckt pad a b
ra a m {50/3}
rc m 0 {200/3}
rb m b {50/3}
.ends pad

* lossless series capacitor
.subckt series_cap a b
c1 a b 1p
.ends series_cap

* lowpass lc section with a trace of coil loss
.subckt lc a b
l1 a m 2n
rloss m b 0.01
c1 b 0 1p
.ends lc

* unilateral-ish gain stage with resistive feedback, so s21 and s12 differ
.subckt amplifier a b
rin a 0 100
rfeedback a b 1k
gforward b 0 a 0 40m
rout b 0 200
.ends amplifier

* the matched pad behind a lossless 1 nH series coil
.subckt coil_pad a b
l1 a m 1n
xpad m b pad
.ends coil_pad
