v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference diode, ten 1 uA fingers
of W=11 L=4: L=4 halves the
channel-length error of M7 and
the tail, W=11 keeps vbp where
the L=8 comparator sources expect it} -60 -515 0 0 0.2 0.2 {}
T {5 kohm poly, with the mirror
gates it filters the vbp line} 240 -485 0 0 0.2 0.2 {}
T {input tail,
20 fingers = 20 uA} 540 -515 0 0 0.2 0.2 {}
T {vbn leg, 10 uA in L=8 fingers
like the comparator sources} 840 -515 0 0 0.2 0.2 {}
T {vbn diode, W=16 L=8
like the comparator diodes} 840 -255 0 0 0.2 0.2 {}
T {estimated
wire load} -40 5 0 0 0.2 0.2 {}
T {estimated
wire load} 160 5 0 0 0.2 0.2 {}
T {estimated
wire load} 360 5 0 0 0.2 0.2 {}
T {the kit has no metal wire capacitance model,
so wire loads are plain capacitors to vss} 0 70 0 0 0.3 0.3 {}
N 20 -570 20 -540 {lab=ibias}
N -50 -600 -20 -600 {lab=ibias}
N 20 -660 20 -630 {lab=vdd}
N 20 -600 130 -600 {lab=vdd}
N 300 -540 300 -510 {lab=ibias}
N 300 -630 300 -600 {lab=vbp}
N 250 -570 280 -570 {lab=vdd}
N 620 -570 620 -540 {lab=tail}
N 550 -600 580 -600 {lab=vbp}
N 620 -660 620 -630 {lab=vdd}
N 620 -600 730 -600 {lab=vdd}
N 920 -570 920 -540 {lab=vbn}
N 850 -600 880 -600 {lab=vbp}
N 920 -660 920 -630 {lab=vdd}
N 920 -600 1030 -600 {lab=vdd}
N 920 -400 920 -370 {lab=vbn}
N 850 -340 880 -340 {lab=vbn}
N 920 -310 920 -280 {lab=vss}
N 920 -340 1030 -340 {lab=vss}
N 0 -140 0 -110 {lab=vbp}
N 0 -50 0 -20 {lab=vss}
N 200 -140 200 -110 {lab=vbn}
N 200 -50 200 -20 {lab=vss}
N 400 -140 400 -110 {lab=tail}
N 400 -50 400 -20 {lab=vss}
C {devices/lab_pin.sym} 20 -540 0 1 {name=p1 lab=ibias}
C {devices/lab_pin.sym} -50 -600 0 0 {name=p2 lab=ibias}
C {devices/lab_pin.sym} 20 -660 0 1 {name=p3 lab=vdd}
C {devices/lab_pin.sym} 130 -600 0 1 {name=p4 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -600 0 0 {name=MPD
L=4
W=110
nf=10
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
C {devices/lab_pin.sym} 300 -510 0 1 {name=p5 lab=ibias}
C {devices/lab_pin.sym} 300 -630 0 1 {name=p6 lab=vbp}
C {devices/lab_pin.sym} 250 -570 0 0 {name=p7 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 300 -570 0 0 {name=RF
W=0.35
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 -540 0 1 {name=p8 lab=tail}
C {devices/lab_pin.sym} 550 -600 0 0 {name=p9 lab=vbp}
C {devices/lab_pin.sym} 620 -660 0 1 {name=p10 lab=vdd}
C {devices/lab_pin.sym} 730 -600 0 1 {name=p11 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -600 0 0 {name=MPT
L=4
W=220
nf=20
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
C {devices/lab_pin.sym} 920 -540 0 1 {name=p12 lab=vbn}
C {devices/lab_pin.sym} 850 -600 0 0 {name=p13 lab=vbp}
C {devices/lab_pin.sym} 920 -660 0 1 {name=p14 lab=vdd}
C {devices/lab_pin.sym} 1030 -600 0 1 {name=p15 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -600 0 0 {name=MPN
L=8
W=200
nf=10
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
C {devices/lab_pin.sym} 920 -400 0 1 {name=p16 lab=vbn}
C {devices/lab_pin.sym} 850 -340 0 0 {name=p17 lab=vbn}
C {devices/lab_pin.sym} 920 -280 0 1 {name=p18 lab=vss}
C {devices/lab_pin.sym} 1030 -340 0 1 {name=p19 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -340 0 0 {name=MND
L=8
W=16
nf=2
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
C {devices/lab_pin.sym} 0 -140 0 1 {name=p20 lab=vbp}
C {devices/lab_pin.sym} 0 -20 0 1 {name=p21 lab=vss}
C {devices/capa.sym} 0 -80 0 0 {name=CWvbp
m=1
value=50f
}
C {devices/lab_pin.sym} 200 -140 0 1 {name=p22 lab=vbn}
C {devices/lab_pin.sym} 200 -20 0 1 {name=p23 lab=vss}
C {devices/capa.sym} 200 -80 0 0 {name=CWvbn
m=1
value=20f
}
C {devices/lab_pin.sym} 400 -140 0 1 {name=p24 lab=tail}
C {devices/lab_pin.sym} 400 -20 0 1 {name=p25 lab=vss}
C {devices/capa.sym} 400 -80 0 0 {name=CWtail
m=1
value=10f
}
C {devices/iopin.sym} -320 -640 0 0 {name=p26 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} -320 -600 0 0 {name=p27 lab=vss sim_pinnumber=2}
C {devices/ipin.sym} -320 -560 0 0 {name=p28 lab=ibias sim_pinnumber=3}
C {devices/opin.sym} 1320 -640 0 0 {name=p29 lab=vbp sim_pinnumber=4}
C {devices/opin.sym} 1320 -600 0 0 {name=p30 lab=vbn sim_pinnumber=5}
C {devices/opin.sym} 1320 -560 0 0 {name=p31 lab=tail sim_pinnumber=6}
