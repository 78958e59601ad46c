* hoatwin operating point, 50 ohm ports
.include ../ip/coil.spice
.include ../ip/hoatwin.spice

vdd vdd 0 {vdd}
iref vdd iref 250u
xdut p1 p2 vdd 0 iref en hoatwin

* en held high through its driver's output resistance
ven en_drive 0 {vdd}
ren en_drive en 1k

* ports, 50 ohm to ground at dc
rport1 p1 0 50
rport2 p2 0 50

* one q1 unit and one q2 unit outside the dut, held at the core's terminal voltages.
* the devices inside the core lose their names in the extraction, so small-signal figures come from these.
vq1_collector q1_collector 0 0.6
vq1_base q1_base 0 0.78
vq1_emitter q1_emitter 0 0
xq1_unit q1_collector q1_base q1_emitter 0 npn13G2 nx=4
vq2_collector q2_collector 0 1.8
vq2_base q2_base 0 1.38
vq2_emitter q2_emitter 0 0.6
xq2_unit q2_collector q2_base q2_emitter 0 npn13G2 nx=4

* copy of cbe, sized as xcbe in the input network, so the mim corner follows
.param cbe_width=9.99u cbe_length=9.99u
xcbe_copy q1_base q1_emitter cap_cmim w={cbe_width} l={cbe_length}

.control
* ngspice falls back to a transient op after gmin and source stepping fail,
* and reports the unsettled state as converged. switch that off and stop on failure.
optran 1 1 1 0 10u 0
op
if $sim_status <> 0
  echo "error: no dc operating point, no figures printed"
  quit 1
end

* units to the core's terminal voltages
alter vq1_collector dc = v(xdut.xcore.mid)
alter vq1_base dc = v(xdut.xcore.base)
alter vq1_emitter dc = v(xdut.emit)
alter vq2_collector dc = v(xdut.coll)
alter vq2_base dc = v(xdut.xcore.vb2)
alter vq2_emitter dc = v(xdut.xcore.mid)
op
if $sim_status <> 0
  echo "error: no operating point with the units set, no figures printed"
  quit 1
end

* terminal voltages of q1 and q2
let vbe_q1 = v(xdut.xcore.base) - v(xdut.emit)
let vce_q1 = v(xdut.xcore.mid) - v(xdut.emit)
let vcb_q1 = v(xdut.xcore.mid) - v(xdut.xcore.base)
let vbe_q2 = v(xdut.xcore.vb2) - v(xdut.xcore.mid)
let vce_q2 = v(xdut.coll) - v(xdut.xcore.mid)
let vcb_q2 = v(xdut.coll) - v(xdut.xcore.vb2)
let vb2 = v(xdut.xcore.vb2)

* group size from coil currents
* le carries the q1 emitters alone (qref returns through its own rsil, cbe has no dc), and lp the
* q2 collectors alone (l1 ends on c1). the leads carry the whole coil current, lcoil only part of it.
* scaling by these counts rather than by 20 and 10 keeps ic1, gm1 and gm2 exact under mismatch,
* where each unit draws its own area. the overlap capacitances do not follow that draw, so cmu1
* can then be a few percent off.
let q1_units = i(l.xdut.xle.llead_a)/i(vq1_emitter)
let q2_units = i(l.xdut.xlp.llead_b)/i(vq2_collector)

* q1 group, each unit as the q1 unit
let ic1 = -q1_units*i(vq1_collector)
let gm1 = q1_units*@q.xq1_unit.qnpn13g2[gm]
let cpi1 = q1_units*(@q.xq1_unit.qnpn13g2[cbe] + @q.xq1_unit.qnpn13g2[cbex] + @xq1_unit:npn13g2_nx_vbic[cbeo])
let cmu1 = q1_units*(@q.xq1_unit.qnpn13g2[cbc] + @q.xq1_unit.qnpn13g2[cbcx] + @q.xq1_unit.qnpn13g2[cbep] + @xq1_unit:npn13g2_nx_vbic[cbco])
let gm2 = q2_units*@q.xq2_unit.qnpn13g2[gm]
let cpi_total = cpi1 + @c.xcbe_copy.c1[capacitance]

* cmu1 sees the gain of about -gm1/gm2 from base to mid
let miller = 1 + gm1/gm2

let ic1_ma = ic1*1e3
let ic1_ratio = ic1/@iref[dc]
let ft_eff_ghz = gm1/(2*pi*cpi_total)*1e-9
let ft_eff_miller_ghz = gm1/(2*pi*(cpi_total + miller*cmu1))*1e-9
let cpi_total_ff = cpi_total*1e15
let cmu1_ff = cmu1*1e15

print vbe_q1 vce_q1 vcb_q1
print vbe_q2 vce_q2 vcb_q2
print vb2 ic1_ma ic1_ratio ft_eff_ghz ft_eff_miller_ghz
print q1_units q2_units miller cpi_total_ff cmu1_ff
.endc
.end
