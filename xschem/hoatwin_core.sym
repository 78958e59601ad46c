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
L 4 -140 -40 -120 -40 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 0 -120 0 {}
L 4 -30 80 -30 60 {}
L 4 140 -20 120 -20 {}
L 4 140 0 120 0 {}
L 4 140 20 120 20 {}
L 4 0 -80 0 -60 {}
L 4 30 80 30 60 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=rfin dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=tank dir=inout}
B 5 -142.5 -2.5 -137.5 2.5 {name=gate dir=inout}
B 5 -32.5 77.5 -27.5 82.5 {name=emit dir=inout}
B 5 137.5 -22.5 142.5 -17.5 {name=coll dir=inout}
B 5 137.5 -2.5 142.5 2.5 {name=notch dir=inout}
B 5 137.5 17.5 142.5 22.5 {name=rfout dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 27.5 77.5 32.5 82.5 {name=gnd dir=inout}
B 5 -142.5 17.5 -137.5 22.5 {name=iref dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=en dir=in}
T {rfin} -115 -46 0 0 0.2 0.2 {}
T {tank} -115 -26 0 0 0.2 0.2 {}
T {gate} -115 -6 0 0 0.2 0.2 {}
T {emit} -30 44 0 0 0.2 0.2 {hcenter=true}
T {coll} 115 -26 0 1 0.2 0.2 {}
T {notch} 115 -6 0 1 0.2 0.2 {}
T {rfout} 115 14 0 1 0.2 0.2 {}
T {vdd} 0 -56 0 0 0.2 0.2 {hcenter=true}
T {gnd} 30 44 0 0 0.2 0.2 {hcenter=true}
T {iref} -115 14 0 0 0.2 0.2 {}
T {en} -115 34 0 0 0.2 0.2 {}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} -120 -80 0 0 0.2 0.2 {}
