v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 -100 60 100 60 {}
L 4 -100 -60 -100 60 {}
L 4 100 -60 100 60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 100 -20 120 -20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout sim_pinnumber=2}
B 5 -122.5 -22.5 -117.5 -17.5 {name=up_n dir=in sim_pinnumber=3}
B 5 -122.5 17.5 -117.5 22.5 {name=dn dir=in sim_pinnumber=4}
B 5 117.5 -22.5 122.5 -17.5 {name=out dir=out sim_pinnumber=5}
T {@symname} -100 -85 0 0 0.25 0.25 {}
T {@name} 95 -85 0 1 0.2 0.2 {}
T {vdd} 5 -55 0 0 0.2 0.2 {}
T {vss} 5 35 0 0 0.2 0.2 {}
T {up_n} -95 -26 0 0 0.2 0.2 {}
T {dn} -95 14 0 0 0.2 0.2 {}
T {out} 95 -26 0 1 0.2 0.2 {}
