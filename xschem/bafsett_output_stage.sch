v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {W/L sixteen times M4, so
(W/L)4/(W/L)6 = I_tail/(2 I7);
L=2 keeps the gate load on o1 small} 1900 -655 0 0 0.2 0.2 {}
T {class-A source,
160 fingers = 160 uA} 1900 -915 0 0 0.2 0.2 {}
T {2.9 pF MIM Miller capacitor,
unity gain near 5 MHz} 1600 -625 0 0 0.2 0.2 {}
T {about 3 kohm nulling resistor,
above 1/gm6 at a fifth of its current} 1600 -365 0 0 0.2 0.2 {}
T {low-clamp replica source} -60 -915 0 0 0.2 0.2 {}
T {low-clamp replica} -60 -655 0 0 0.2 0.2 {}
T {low-clamp replica: M4's size
at 2 uA, the density of M6
at a fifth of I7} -60 -395 0 0 0.2 0.2 {}
T {low clamp on o1,
a copy of MLR} 240 -655 0 0 0.2 0.2 {}
T {high-clamp reference source} 620 -915 0 0 0.2 0.2 {}
T {high-clamp reference at about
three times the density
of M6 at I7} 920 -655 0 0 0.2 0.2 {}
T {high-clamp reference diode} 620 -655 0 0 0.2 0.2 {}
T {high-clamp reference sink} 620 -395 0 0 0.2 0.2 {}
T {high clamp on o1, a copy of MHP;
bounds M6 while the boost
lifts the pin} 1220 -655 0 0 0.2 0.2 {}
T {estimated
wire load} 1160 -135 0 0 0.2 0.2 {}
T {estimated
wire load} 1360 -135 0 0 0.2 0.2 {}
T {estimated
wire load} 1560 -135 0 0 0.2 0.2 {}
T {the kit has no metal wire capacitance model,
so wire loads are plain capacitors to vss} 1160 -70 0 0 0.3 0.3 {}
N 1980 -800 1980 -770 {lab=out}
N 1910 -740 1940 -740 {lab=o1}
N 1980 -710 1980 -680 {lab=vss}
N 1980 -740 2090 -740 {lab=vss}
N 1980 -970 1980 -940 {lab=out}
N 1910 -1000 1940 -1000 {lab=vbp}
N 1980 -1060 1980 -1030 {lab=vdd}
N 1980 -1000 2090 -1000 {lab=vdd}
N 1660 -770 1660 -740 {lab=o1}
N 1660 -680 1660 -650 {lab=cz}
N 1660 -420 1660 -390 {lab=cz}
N 1660 -510 1660 -480 {lab=out}
N 1610 -450 1640 -450 {lab=vss}
N 20 -970 20 -940 {lab=vgl}
N -50 -1000 -20 -1000 {lab=vbp}
N 20 -1060 20 -1030 {lab=vdd}
N 20 -1000 130 -1000 {lab=vdd}
N 20 -800 20 -770 {lab=vgl}
N -50 -740 -20 -740 {lab=vgl}
N 20 -710 20 -680 {lab=vr6}
N 20 -740 130 -740 {lab=vss}
N 20 -540 20 -510 {lab=vr6}
N -50 -480 -20 -480 {lab=vr6}
N 20 -450 20 -420 {lab=vss}
N 20 -480 130 -480 {lab=vss}
N 320 -800 320 -770 {lab=vdd}
N 250 -740 280 -740 {lab=vgl}
N 320 -710 320 -680 {lab=o1}
N 320 -740 430 -740 {lab=vss}
N 700 -970 700 -940 {lab=vha}
N 630 -1000 660 -1000 {lab=vbp}
N 700 -1060 700 -1030 {lab=vdd}
N 700 -1000 810 -1000 {lab=vdd}
N 1000 -800 1000 -770 {lab=vha}
N 930 -740 960 -740 {lab=vha}
N 1000 -710 1000 -680 {lab=vss}
N 1000 -740 1110 -740 {lab=vss}
N 700 -710 700 -680 {lab=vgh}
N 630 -740 660 -740 {lab=vgh}
N 700 -800 700 -770 {lab=vha}
N 700 -740 810 -740 {lab=vha}
N 700 -540 700 -510 {lab=vgh}
N 630 -480 660 -480 {lab=vbn}
N 700 -450 700 -420 {lab=vss}
N 700 -480 810 -480 {lab=vss}
N 1300 -710 1300 -680 {lab=vss}
N 1230 -740 1260 -740 {lab=vgh}
N 1300 -800 1300 -770 {lab=o1}
N 1300 -740 1410 -740 {lab=o1}
N 1200 -280 1200 -250 {lab=out}
N 1200 -190 1200 -160 {lab=vss}
N 1400 -280 1400 -250 {lab=o1}
N 1400 -190 1400 -160 {lab=vss}
N 1600 -280 1600 -250 {lab=cz}
N 1600 -190 1600 -160 {lab=vss}
C {devices/lab_pin.sym} 1980 -800 0 1 {name=p1 lab=out}
C {devices/lab_pin.sym} 1910 -740 0 0 {name=p2 lab=o1}
C {devices/lab_pin.sym} 1980 -680 0 1 {name=p3 lab=vss}
C {devices/lab_pin.sym} 2090 -740 0 1 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1960 -740 0 0 {name=M6
L=2
W=512
nf=32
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
C {devices/lab_pin.sym} 1980 -940 0 1 {name=p5 lab=out}
C {devices/lab_pin.sym} 1910 -1000 0 0 {name=p6 lab=vbp}
C {devices/lab_pin.sym} 1980 -1060 0 1 {name=p7 lab=vdd}
C {devices/lab_pin.sym} 2090 -1000 0 1 {name=p8 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1960 -1000 0 0 {name=M7
L=2
W=640
nf=160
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
C {devices/lab_pin.sym} 1660 -770 0 1 {name=p9 lab=o1}
C {devices/lab_pin.sym} 1660 -650 0 1 {name=p10 lab=cz}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 -710 0 0 {name=CC model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -390 0 1 {name=p11 lab=cz}
C {devices/lab_pin.sym} 1660 -510 0 1 {name=p12 lab=out}
C {devices/lab_pin.sym} 1610 -450 0 0 {name=p13 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1660 -450 0 0 {name=RZ
W=0.35
L=3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 20 -940 0 1 {name=p14 lab=vgl}
C {devices/lab_pin.sym} -50 -1000 0 0 {name=p15 lab=vbp}
C {devices/lab_pin.sym} 20 -1060 0 1 {name=p16 lab=vdd}
C {devices/lab_pin.sym} 130 -1000 0 1 {name=p17 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -1000 0 0 {name=MLS
L=2
W=8
nf=2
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
C {devices/lab_pin.sym} 20 -800 0 1 {name=p18 lab=vgl}
C {devices/lab_pin.sym} -50 -740 0 0 {name=p19 lab=vgl}
C {devices/lab_pin.sym} 20 -680 0 1 {name=p20 lab=vr6}
C {devices/lab_pin.sym} 130 -740 0 1 {name=p21 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -740 0 0 {name=MLR
L=1
W=4
nf=1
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
C {devices/lab_pin.sym} 20 -540 0 1 {name=p22 lab=vr6}
C {devices/lab_pin.sym} -50 -480 0 0 {name=p23 lab=vr6}
C {devices/lab_pin.sym} 20 -420 0 1 {name=p24 lab=vss}
C {devices/lab_pin.sym} 130 -480 0 1 {name=p25 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -480 0 0 {name=MR6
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
C {devices/lab_pin.sym} 320 -800 0 1 {name=p26 lab=vdd}
C {devices/lab_pin.sym} 250 -740 0 0 {name=p27 lab=vgl}
C {devices/lab_pin.sym} 320 -680 0 1 {name=p28 lab=o1}
C {devices/lab_pin.sym} 430 -740 0 1 {name=p29 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -740 0 0 {name=MLC
L=1
W=4
nf=1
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
C {devices/lab_pin.sym} 700 -940 0 1 {name=p30 lab=vha}
C {devices/lab_pin.sym} 630 -1000 0 0 {name=p31 lab=vbp}
C {devices/lab_pin.sym} 700 -1060 0 1 {name=p32 lab=vdd}
C {devices/lab_pin.sym} 810 -1000 0 1 {name=p33 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 -1000 0 0 {name=MHS
L=2
W=16
nf=4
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
C {devices/lab_pin.sym} 1000 -800 0 1 {name=p34 lab=vha}
C {devices/lab_pin.sym} 930 -740 0 0 {name=p35 lab=vha}
C {devices/lab_pin.sym} 1000 -680 0 1 {name=p36 lab=vss}
C {devices/lab_pin.sym} 1110 -740 0 1 {name=p37 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 -740 0 0 {name=MHR
L=4
W=4
nf=1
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
C {devices/lab_pin.sym} 700 -680 0 1 {name=p38 lab=vgh}
C {devices/lab_pin.sym} 630 -740 0 0 {name=p39 lab=vgh}
C {devices/lab_pin.sym} 700 -800 0 1 {name=p40 lab=vha}
C {devices/lab_pin.sym} 810 -740 0 1 {name=p41 lab=vha}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 -740 0 0 {name=MHP
L=1
W=4
nf=1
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
C {devices/lab_pin.sym} 700 -540 0 1 {name=p42 lab=vgh}
C {devices/lab_pin.sym} 630 -480 0 0 {name=p43 lab=vbn}
C {devices/lab_pin.sym} 700 -420 0 1 {name=p44 lab=vss}
C {devices/lab_pin.sym} 810 -480 0 1 {name=p45 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 -480 0 0 {name=MHN
L=8
W=3.2
nf=1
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
C {devices/lab_pin.sym} 1300 -680 0 1 {name=p46 lab=vss}
C {devices/lab_pin.sym} 1230 -740 0 0 {name=p47 lab=vgh}
C {devices/lab_pin.sym} 1300 -800 0 1 {name=p48 lab=o1}
C {devices/lab_pin.sym} 1410 -740 0 1 {name=p49 lab=o1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 -740 0 0 {name=MHC
L=1
W=4
nf=1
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
C {devices/lab_pin.sym} 1200 -280 0 1 {name=p50 lab=out}
C {devices/lab_pin.sym} 1200 -160 0 1 {name=p51 lab=vss}
C {devices/capa.sym} 1200 -220 0 0 {name=CWout
m=1
value=50f
}
C {devices/lab_pin.sym} 1400 -280 0 1 {name=p52 lab=o1}
C {devices/lab_pin.sym} 1400 -160 0 1 {name=p53 lab=vss}
C {devices/capa.sym} 1400 -220 0 0 {name=CWo1
m=1
value=10f
}
C {devices/lab_pin.sym} 1600 -280 0 1 {name=p54 lab=cz}
C {devices/lab_pin.sym} 1600 -160 0 1 {name=p55 lab=vss}
C {devices/capa.sym} 1600 -220 0 0 {name=CWcz
m=1
value=5f
}
C {devices/iopin.sym} -320 -1040 0 0 {name=p56 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} -320 -1000 0 0 {name=p57 lab=vss sim_pinnumber=2}
C {devices/ipin.sym} -320 -960 0 0 {name=p58 lab=vbp sim_pinnumber=3}
C {devices/ipin.sym} -320 -920 0 0 {name=p59 lab=vbn sim_pinnumber=4}
C {devices/iopin.sym} -320 -880 0 0 {name=p60 lab=o1 sim_pinnumber=5}
C {devices/opin.sym} 2380 -1040 0 0 {name=p61 lab=out sim_pinnumber=6}
