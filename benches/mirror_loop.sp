* hoatwin bias mirror loop, return ratio through the iref port
.include ../ip/coil.spice
.include ../ip/hoatwin.spice

* the ac test current rides on the 250 uA reference, so the dc point is that of every other bench.
* iref is the loop's own node, so shorting it kills the loop and blackman's relation reduces to
* z_cl = z_dead/(1 + t), with z_dead the port impedance while the qref transconductance is dead.
* hoatwin.loop builds y_dead from the rb branch current and the node capacitance read at 10 GHz,
* where t has died away, and bounds how far the parts it leaves out can move the margin.
* a copy held at ac ground at the qref collectors read 2.5 to 6 degrees less, because the hold drops
* the feedforward through the qref collector-base capacitance. with that capacitance taken out of
* both, the two agreed within 0.15 degrees at every corner, on the schematic and the extraction.

vdd vdd 0 {vdd}
iref vdd iref dc 250u ac 1
xdut p1 p2 vdd 0 iref en hoatwin

* en held high through its driver's output resistance
ven en_drive 0 {vdd}
ren en_drive en 1k

* ports, 50 ohm to ground
rport1 p1 0 50
rport2 p2 0 50

* copy of rb, set to its terminal voltages, gives the rb value at this corner
.param rb_width=1u rb_length=7.6u
vrb_top rb_top 0 0.79
vrb_bottom rb_bottom 0 0.78
xrb_copy rb_top rb_bottom 0 rppd w={rb_width} l={rb_length}

.control
optran 1 1 1 0 10u 0
op
if $sim_status <> 0
  echo "error: no dc operating point, no figures printed"
  quit 1
end

alter vrb_top dc = v(iref)
alter vrb_bottom dc = v(xdut.xcore.base)
op
if $sim_status <> 0
  echo "error: no operating point with the rb copy set, no figures printed"
  quit 1
end
let rb_ohm = (v(rb_top) - v(rb_bottom))/(-i(vrb_top))
set rb_value = "$&rb_ohm"
print rb_ohm

* the twin is 20 rb segments. twice its conductance covers the twin into a dead qref, the qref
* output conductance and the mim loss near the crossover.
let left_out = 2/(20*rb_ohm)
set left_out_value = "$&left_out"
echo "left_out_siemens = $left_out_value" > mirror_loop_left_out.txt

ac dec 50 1k 10g
let rb_current = (v(iref) - v(xdut.xcore.base))/$rb_value
wrdata mirror_loop.txt v(iref) rb_current
.endc
.end
