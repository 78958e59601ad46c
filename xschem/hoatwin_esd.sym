v {xschem version=3.4.7 file_version=1.2
* written by xschem/symbols.py, pins in the port order of ip/ and named as in the lef
}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -60 120 -60 {}
L 4 120 -60 120 60 {}
L 4 -120 60 120 60 {}
L 4 -120 -60 -120 60 {}
L 4 -140 0 -120 0 {}
L 4 0 -80 0 -60 {}
L 4 0 80 0 60 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=rfin dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=gnd dir=inout}
T {rfin} -115 -6 0 0 0.2 0.2 {}
T {vdd} 0 -56 0 0 0.2 0.2 {hcenter=true}
T {gnd} 0 44 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} -120 -80 0 0 0.2 0.2 {}
