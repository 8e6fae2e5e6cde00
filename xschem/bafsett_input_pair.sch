v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {512 um2 each against random offset;
W/L=32 keeps moderate inversion for
headroom at 2.9 V input (slow, cold);
n-well tied to the tail} -260 -560 0 0 0.2 0.2 {}
T {matches M1} 360 -545 0 0 0.2 0.2 {}
T {256 um2 against random offset;
W/L=16 holds vgs near 0.9 V (fs, 105 C)
for the pair's drain margin at 0.2 V} -340 -345 0 0 0.2 0.2 {}
T {matches M3} 360 -320 0 0 0.2 0.2 {}
N 20 -680 20 -630 {lab=tail}
N 20 -600 140 -600 {lab=tail}
N 140 -680 140 -600 {lab=tail}
N 340 -680 340 -630 {lab=tail}
N 340 -600 460 -600 {lab=tail}
N 460 -680 460 -600 {lab=tail}
N -320 -680 20 -680 {lab=tail}
N 20 -680 140 -680 {lab=tail}
N 140 -680 340 -680 {lab=tail}
N 340 -680 460 -680 {lab=tail}
N -320 -600 -20 -600 {lab=inn}
N 240 -600 300 -600 {lab=inp}
N 20 -570 20 -420 {lab=#net1}
N 20 -420 20 -390 {lab=#net1}
N 340 -570 340 -480 {lab=o1}
N 340 -480 340 -390 {lab=o1}
N 20 -420 100 -420 {lab=#net1}
N 100 -420 100 -360 {lab=#net1}
N 60 -360 100 -360 {lab=#net1}
N 100 -360 300 -360 {lab=#net1}
N 20 -330 20 -260 {lab=vss}
N -100 -360 20 -360 {lab=vss}
N -100 -360 -100 -260 {lab=vss}
N 340 -330 340 -260 {lab=vss}
N 340 -360 460 -360 {lab=vss}
N 460 -360 460 -260 {lab=vss}
N -320 -260 -100 -260 {lab=vss}
N -100 -260 20 -260 {lab=vss}
N 20 -260 340 -260 {lab=vss}
N 340 -260 460 -260 {lab=vss}
N 340 -480 600 -480 {lab=o1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -600 0 0 {name=M1
L=4
W=128
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 -600 0 0 {name=M2
L=4
W=128
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 40 -360 0 1 {name=M3
L=4
W=64
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 -360 0 0 {name=M4
L=4
W=64
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/iopin.sym} -320 -760 0 1 {name=p21 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} -320 -260 0 1 {name=p22 lab=vss sim_pinnumber=2}
C {devices/ipin.sym} -320 -680 0 0 {name=p23 lab=tail sim_pinnumber=3}
C {devices/ipin.sym} 240 -600 0 0 {name=p24 lab=inp sim_pinnumber=4}
C {devices/ipin.sym} -320 -600 0 0 {name=p25 lab=inn sim_pinnumber=5}
C {devices/opin.sym} 600 -480 0 0 {name=p26 lab=o1 sim_pinnumber=6}
