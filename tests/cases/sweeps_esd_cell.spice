.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.temp 27
.subckt hoatwin_esd rfin vdd gnd
xd1 vdd rfin gnd diodevdd_2kv
xd2 vdd rfin gnd diodevss_2kv
cw0 vdd rfin 1.38359e-14
cw1 rfin gnd 1.7788e-14
cw2 vdd gnd 3.30111e-14
.ends hoatwin_esd
