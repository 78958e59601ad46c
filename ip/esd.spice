* esd diodes at the rf input, on their own drawn cell
.subckt hoatwin_esd rfin vdd gnd

* rfin to gnd, the kit's smallest 2 kv diode, about 33 fF at 0 V
xdvss vdd rfin gnd diodevss_2kv

* rfin to vdd, about 20 fF with the supply across it
xdvdd vdd rfin gnd diodevdd_2kv
.ends hoatwin_esd
