* hoatwin operating point, 50 ohm ports
.include ../ip/coil.spice
.include ../ip/hoatwin.spice

vdd vdd 0 {vdd}
iref vdd iref 250u
xdut p1 p2 vdd 0 iref hoatwin

* ports, 50 ohm to ground at dc
rport1 p1 0 50
rport2 p2 0 50

.control
* ngspice falls back to a transient op after gmin and source stepping fail,
* and reports the unsettled state as converged. switch that off and stop on failure.
optran 1 1 1 0 10u 0
op
if $sim_status <> 0
  echo "error: no dc operating point, no figures printed"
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

* q1 group, every instance
let ic1 = 0
let gm1 = 0
let cpi1 = 0
foreach n 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20
  let ic1 = ic1 + @q.xdut.xcore.xcascode.xq1_{$n}.qnpn13g2[ic]
  let gm1 = gm1 + @q.xdut.xcore.xcascode.xq1_{$n}.qnpn13g2[gm]
  let cpi1 = cpi1 + @q.xdut.xcore.xcascode.xq1_{$n}.qnpn13g2[cbe]
  let cpi1 = cpi1 + @q.xdut.xcore.xcascode.xq1_{$n}.qnpn13g2[cbex]
  let cpi1 = cpi1 + @xdut.xcore.xcascode.xq1_{$n}:npn13g2_nx_vbic[cbeo]
end

* added cbe, read from the instance so that its tuning and the mim corner follow
let cpi_total = cpi1 + @c.xdut.xcore.xinput.xcbe.c1[capacitance]

let ic1_ma = ic1*1e3
let ic1_ratio = ic1/@iref[dc]
let ft_eff_ghz = gm1/(2*pi*cpi_total)*1e-9

print vbe_q1 vce_q1 vcb_q1
print vbe_q2 vce_q2 vcb_q2
print vb2 ic1_ma ic1_ratio ft_eff_ghz
.endc
.end
