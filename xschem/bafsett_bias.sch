v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference diode, W/L = 20 at 10 uA:
moderate inversion, so the tail keeps
its saturation margin at the top of
the input range; L=2 like M7 and the tail} -300 -680 0 0 0.2 0.2 {}
T {5 kohm poly, with the mirror
gates it filters the vbp line} 60 -475 0 0 0.2 0.2 {}
T {input tail,
10 uA, the diode's size} 980 -620 0 0 0.2 0.2 {}
T {vbn leg,
2 uA} 560 -545 0 0 0.2 0.2 {}
T {vbn diode,
2 uA} 680 -375 0 0 0.2 0.2 {}
T {estimated
wire load} 395 -500 0 0 0.2 0.2 {}
T {estimated
wire load} 915 -360 0 0 0.2 0.2 {}
T {estimated
wire load} 1195 -420 0 0 0.2 0.2 {}
T {the kit has no metal wire capacitance model,
so wire loads are plain capacitors to vss} 0 -220 0 0 0.3 0.3 {}
N 20 -700 20 -630 {lab=vdd}
N 20 -600 140 -600 {lab=vdd}
N 140 -700 140 -600 {lab=vdd}
N 20 -570 20 -540 {lab=ibias}
N 20 -540 20 -500 {lab=ibias}
N -60 -540 20 -540 {lab=ibias}
N -60 -600 -60 -540 {lab=ibias}
N -60 -600 -20 -600 {lab=ibias}
N -320 -500 20 -500 {lab=ibias}
N 20 -500 240 -500 {lab=ibias}
N 200 -530 220 -530 {lab=vdd}
N 200 -700 200 -530 {lab=vdd}
N 240 -600 240 -560 {lab=vbp}
N 240 -600 300 -600 {lab=vbp}
N 300 -600 380 -600 {lab=vbp}
N 380 -600 500 -600 {lab=vbp}
N 540 -700 540 -630 {lab=vdd}
N 540 -600 660 -600 {lab=vdd}
N 660 -700 660 -600 {lab=vdd}
N 540 -570 540 -460 {lab=vbn}
N 540 -460 540 -420 {lab=vbn}
N 540 -420 540 -390 {lab=vbn}
N 460 -420 540 -420 {lab=vbn}
N 460 -420 460 -360 {lab=vbn}
N 460 -360 500 -360 {lab=vbn}
N 540 -330 540 -260 {lab=vss}
N 540 -360 660 -360 {lab=vss}
N 660 -360 660 -260 {lab=vss}
N 540 -460 900 -460 {lab=vbn}
N 900 -460 1060 -460 {lab=vbn}
N 840 -700 840 -630 {lab=vdd}
N 840 -600 960 -600 {lab=vdd}
N 960 -700 960 -600 {lab=vdd}
N 840 -570 840 -520 {lab=tail}
N 840 -520 1180 -520 {lab=tail}
N 1180 -520 1300 -520 {lab=tail}
N 760 -600 800 -600 {lab=vbp}
N -320 -700 20 -700 {lab=vdd}
N 20 -700 140 -700 {lab=vdd}
N 140 -700 200 -700 {lab=vdd}
N 200 -700 540 -700 {lab=vdd}
N 540 -700 660 -700 {lab=vdd}
N 660 -700 840 -700 {lab=vdd}
N 840 -700 960 -700 {lab=vdd}
N -320 -260 380 -260 {lab=vss}
N 380 -260 540 -260 {lab=vss}
N 540 -260 660 -260 {lab=vss}
N 660 -260 900 -260 {lab=vss}
N 900 -260 1180 -260 {lab=vss}
N 380 -600 380 -570 {lab=vbp}
N 380 -510 380 -260 {lab=vss}
N 900 -460 900 -430 {lab=vbn}
N 900 -370 900 -260 {lab=vss}
N 1180 -520 1180 -490 {lab=tail}
N 1180 -430 1180 -260 {lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -600 0 0 {name=MPD
L=2
W=40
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
C {sky130_fd_pr/res_high_po.sym} 240 -530 0 0 {name=RF
W=0.35
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 820 -600 0 0 {name=MPT
L=2
W=40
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 -600 0 0 {name=MPN
L=2
W=8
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 -360 0 0 {name=MND
L=8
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
C {devices/capa.sym} 380 -540 0 0 {name=CWvbp
m=1
value=50f
}
C {devices/capa.sym} 900 -400 0 0 {name=CWvbn
m=1
value=20f
}
C {devices/capa.sym} 1180 -460 0 0 {name=CWtail
m=1
value=10f
}
C {devices/iopin.sym} -320 -700 0 1 {name=p26 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} -320 -260 0 1 {name=p27 lab=vss sim_pinnumber=2}
C {devices/ipin.sym} -320 -500 0 0 {name=p28 lab=ibias sim_pinnumber=3}
C {devices/opin.sym} 1300 -660 0 0 {name=p29 lab=vbp sim_pinnumber=4}
C {devices/opin.sym} 1060 -460 0 0 {name=p30 lab=vbn sim_pinnumber=5}
C {devices/opin.sym} 1300 -520 0 0 {name=p31 lab=tail sim_pinnumber=6}
C {devices/lab_wire.sym} 300 -600 0 0 {name=p32 lab=vbp}
C {devices/lab_pin.sym} 760 -600 0 0 {name=p33 lab=vbp}
