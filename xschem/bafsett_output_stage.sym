v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 120 100 120 {}
L 4 -100 -80 -100 120 {}
L 4 100 -80 100 120 {}
L 4 0 -100 0 -80 {}
L 4 0 120 0 140 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 -120 80 -100 80 {}
L 4 100 -40 120 -40 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout sim_pinnumber=2}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vbp dir=in sim_pinnumber=3}
B 5 -122.5 -2.5 -117.5 2.5 {name=vbn dir=in sim_pinnumber=4}
B 5 -122.5 37.5 -117.5 42.5 {name=o1 dir=inout sim_pinnumber=5}
B 5 -122.5 77.5 -117.5 82.5 {name=up_n dir=in sim_pinnumber=6}
B 5 117.5 -42.5 122.5 -37.5 {name=out dir=out sim_pinnumber=7}
T {@symname} -100 -105 0 0 0.25 0.25 {}
T {@name} 95 -105 0 1 0.2 0.2 {}
T {vdd} 5 -75 0 0 0.2 0.2 {}
T {vss} 5 95 0 0 0.2 0.2 {}
T {vbp} -95 -46 0 0 0.2 0.2 {}
T {vbn} -95 -6 0 0 0.2 0.2 {}
T {o1} -95 34 0 0 0.2 0.2 {}
T {up_n} -95 74 0 0 0.2 0.2 {}
T {out} 95 -46 0 1 0.2 0.2 {}
