* hoatwin model fit, transistor core with its coils
.include run.spice

* resistor and switch copies sit at this dc, under the drop of any divider segment
.param resistor_probe = 0.05
.csparam resistor_probe = {resistor_probe}

vdd vdd 0 {vdd}
iref vdd iref 250u
imirror 0 iref dc 0 ac 0
xdut p1 p2 vdd 0 iref en hoatwin
vport1 e1 0 dc 0 ac 0
rport1 e1 p1 50
rport2 p2 0 50

* en held high through its driver's output resistance
ven en_drive 0 {vdd}
ren en_drive en 1k

* one q1 and one q2 unit outside the core, held at its terminal voltages
vq1_collector q1_collector 0 dc 0.6 ac 0
vq1_base q1_base 0 dc 0.78 ac 0
vq1_emitter q1_emitter 0 0
xq1_unit q1_collector q1_base q1_emitter 0 npn13G2 nx=4
vq2_collector q2_collector 0 dc 1.8 ac 0
vq2_base q2_base 0 dc 1.38 ac 0
vq2_emitter q2_emitter 0 0.6
xq2_unit q2_collector q2_base q2_emitter 0 npn13G2 nx=4

* one copy of each mim and resistor size of the core
.include sizes.spice

.control
optran 1 1 1 0 10u 0
op
if $sim_status <> 0
  echo "error: no dc operating point"
  quit 1
end
alter vq1_collector dc = v(xdut.xcore.mid)
alter vq1_base dc = v(xdut.xcore.base)
alter vq1_emitter dc = v(xdut.emit)
alter vq2_collector dc = v(xdut.coll)
alter vq2_base dc = v(xdut.xcore.vb2)
alter vq2_emitter dc = v(xdut.xcore.mid)
op
if $sim_status <> 0
  echo "error: no operating point with the units set"
  quit 1
end

* group sizes from the coil currents, as in the operating-point bench
let q1_units = i(l.xdut.xle.llead_a)/i(vq1_emitter)
let q2_units = i(l.xdut.xlp.llead_b)/i(vq2_collector)
let q1_gx = @q.xq1_unit.qnpn13g2[gx]
let q2_gx = @q.xq2_unit.qnpn13g2[gx]
let q1_gpi = @q.xq1_unit.qnpn13g2[gpi]
let q2_gpi = @q.xq2_unit.qnpn13g2[gpi]
let card_rbx = @xq1_unit:npn13g2_nx_vbic[rbx]
let card_re = @xq1_unit:npn13g2_nx_vbic[re]
let card_nf = @xq1_unit:npn13g2_nx_vbic[nf]
let card_xrb = @xq1_unit:npn13g2_nx_vbic[xrb]
let card_xre = @xq1_unit:npn13g2_nx_vbic[xre]
print q1_units q2_units q1_gx q2_gx q1_gpi q2_gpi card_rbx card_re card_nf card_xrb card_xre

foreach index $resistors
  let resistor_{$index} = resistor_probe/(-i(vres_{$index}))
  print resistor_{$index}
end
foreach index $switches
  let switch_{$index} = resistor_probe/(-i(vsw_{$index}))
  print switch_{$index}
end

alter vq1_base ac = 1
alter vq2_base ac = 1
foreach index $mims
  alter vmim_{$index} ac = 1
end
ac lin 991 0.1g 10g
if $sim_status <> 0
  echo "error: ac run failed"
  quit 1
end
wrdata units_base.txt i(vq1_base) i(vq1_collector) i(vq2_base) i(vq2_collector)
wrdata mims.txt $mim_currents
alter vq1_base ac = 0
alter vq2_base ac = 0
foreach index $mims
  alter vmim_{$index} ac = 0
end
alter vq1_collector ac = 1
alter vq2_collector ac = 1
ac lin 991 0.1g 10g
wrdata units_collector.txt i(vq1_base) i(vq1_collector) i(vq2_base) i(vq2_collector)
alter vq1_collector ac = 0
alter vq2_collector ac = 0

alter vport1 ac = 1
ac lin 991 0.1g 10g
wrdata s21_transistors.txt v(p2)
alter vport1 ac = 0

* the mirror is read at the two-tone spacing
alter imirror ac = 1
ac lin 1 10meg 10meg
wrdata mirror_transistors.txt v(iref)
.endc
.end
