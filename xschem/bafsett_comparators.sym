v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
L 4 100 -100 100 100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout sim_pinnumber=2}
B 5 -122.5 -62.5 -117.5 -57.5 {name=vbp dir=in sim_pinnumber=3}
B 5 -122.5 -22.5 -117.5 -17.5 {name=vbn dir=in sim_pinnumber=4}
B 5 -122.5 17.5 -117.5 22.5 {name=in dir=in sim_pinnumber=5}
B 5 -122.5 57.5 -117.5 62.5 {name=sense dir=in sim_pinnumber=6}
B 5 117.5 -62.5 122.5 -57.5 {name=up_n dir=out sim_pinnumber=7}
B 5 117.5 -22.5 122.5 -17.5 {name=dn dir=out sim_pinnumber=8}
T {@symname} -100 -125 0 0 0.25 0.25 {}
T {@name} 95 -125 0 1 0.2 0.2 {}
T {vdd} 5 -95 0 0 0.2 0.2 {}
T {vss} 5 75 0 0 0.2 0.2 {}
T {vbp} -95 -66 0 0 0.2 0.2 {}
T {vbn} -95 -26 0 0 0.2 0.2 {}
T {in} -95 14 0 0 0.2 0.2 {}
T {sense} -95 54 0 0 0.2 0.2 {}
T {up_n} 95 -66 0 1 0.2 0.2 {}
T {dn} 95 -26 0 1 0.2 0.2 {}
