* enable inverter, one in each drawn cell, gives enb to the power-down switches
.subckt hoatwin_enable en enb vdd gnd

* the strong pull-up puts the threshold near 1 V, above the bottom switch's, so as en falls the divider's
* top opens first and the tap is not pulled towards vdd
xmp enb en vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmn enb en gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends hoatwin_enable
