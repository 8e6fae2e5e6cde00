v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {512 um2 each against random offset;
W/L=32 keeps moderate inversion for
headroom at 2.9 V input (slow, cold);
n-well tied to the tail} -60 -515 0 0 0.2 0.2 {}
T {matches M1} 280 -515 0 0 0.2 0.2 {}
T {256 um2 against random offset;
W/L=16 holds vgs near 0.9 V (fs, 105 C)
for the pair's drain margin at 0.2 V} -60 -255 0 0 0.2 0.2 {}
T {matches M3} 280 -255 0 0 0.2 0.2 {}
N 20 -570 20 -540 {lab=d1}
N -50 -600 -20 -600 {lab=inn}
N 20 -660 20 -630 {lab=tail}
N 20 -600 130 -600 {lab=tail}
N 360 -570 360 -540 {lab=o1}
N 290 -600 320 -600 {lab=inp}
N 360 -660 360 -630 {lab=tail}
N 360 -600 470 -600 {lab=tail}
N 20 -400 20 -370 {lab=d1}
N -50 -340 -20 -340 {lab=d1}
N 20 -310 20 -280 {lab=vss}
N 20 -340 130 -340 {lab=vss}
N 360 -400 360 -370 {lab=o1}
N 290 -340 320 -340 {lab=d1}
N 360 -310 360 -280 {lab=vss}
N 360 -340 470 -340 {lab=vss}
C {devices/lab_pin.sym} 20 -540 0 1 {name=p1 lab=d1}
C {devices/lab_pin.sym} -50 -600 0 0 {name=p2 lab=inn}
C {devices/lab_pin.sym} 20 -660 0 1 {name=p3 lab=tail}
C {devices/lab_pin.sym} 130 -600 0 1 {name=p4 lab=tail}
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
C {devices/lab_pin.sym} 360 -540 0 1 {name=p5 lab=o1}
C {devices/lab_pin.sym} 290 -600 0 0 {name=p6 lab=inp}
C {devices/lab_pin.sym} 360 -660 0 1 {name=p7 lab=tail}
C {devices/lab_pin.sym} 470 -600 0 1 {name=p8 lab=tail}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 -600 0 0 {name=M2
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
C {devices/lab_pin.sym} 20 -400 0 1 {name=p9 lab=d1}
C {devices/lab_pin.sym} -50 -340 0 0 {name=p10 lab=d1}
C {devices/lab_pin.sym} 20 -280 0 1 {name=p11 lab=vss}
C {devices/lab_pin.sym} 130 -340 0 1 {name=p12 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -340 0 0 {name=M3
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
C {devices/lab_pin.sym} 360 -400 0 1 {name=p13 lab=o1}
C {devices/lab_pin.sym} 290 -340 0 0 {name=p14 lab=d1}
C {devices/lab_pin.sym} 360 -280 0 1 {name=p15 lab=vss}
C {devices/lab_pin.sym} 470 -340 0 1 {name=p16 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 340 -340 0 0 {name=M4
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
C {devices/iopin.sym} -320 -640 0 0 {name=p21 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} -320 -600 0 0 {name=p22 lab=vss sim_pinnumber=2}
C {devices/ipin.sym} -320 -560 0 0 {name=p23 lab=tail sim_pinnumber=3}
C {devices/ipin.sym} -320 -520 0 0 {name=p24 lab=inp sim_pinnumber=4}
C {devices/ipin.sym} -320 -480 0 0 {name=p25 lab=inn sim_pinnumber=5}
C {devices/opin.sym} 760 -640 0 0 {name=p26 lab=o1 sim_pinnumber=6}
