v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pull-up, 190 times the replica MRR
with 1/190 of its degeneration, so the
comparator's currents set its slope and
limit. L=1 keeps its gate capacitance,
the boost loop's dominant pole, small} 560 195 0 0 0.2 0.2 {}
T {estimated
wire load} 840 368 0 0 0.2 0.2 {}
T {the kit has no metal wire capacitance model,
so wire loads are plain capacitors to vss} 0 680 0 0 0.3 0.3 {}
N -40 0 240 0 {lab=vdd}
N 240 0 440 0 {lab=vdd}
N 440 0 540 0 {lab=vdd}
N 440 0 440 30 {lab=vdd}
N 440 90 440 150 {lab=sap}
N 400 60 420 60 {lab=vss}
N 440 90 700 90 {lab=sap}
N 700 150 700 170 {lab=vss}
N 440 180 540 180 {lab=vdd}
N 540 0 540 180 {lab=vdd}
N 80 180 240 180 {lab=up_n}
N 240 180 400 180 {lab=up_n}
N -40 640 240 640 {lab=vss}
N 240 640 440 640 {lab=vss}
N 440 640 540 640 {lab=vss}
N 540 640 780 640 {lab=vss}
N 440 460 540 460 {lab=vss}
N 540 460 540 640 {lab=vss}
N 80 460 240 460 {lab=dn}
N 240 460 400 460 {lab=dn}
N 440 210 440 320 {lab=out}
N 440 320 440 430 {lab=out}
N 440 320 780 320 {lab=out}
N 780 320 900 320 {lab=out}
N 780 320 780 350 {lab=out}
N 780 410 780 640 {lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 180 0 0 {name=MAP
L=1
W=194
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
C {devices/iopin.sym} -40 0 0 1 {name=p11 lab=vdd sim_pinnumber=1}
C {devices/ipin.sym} 80 180 0 0 {name=p13 lab=up_n sim_pinnumber=3}
C {devices/iopin.sym} -40 640 0 1 {name=p12 lab=vss sim_pinnumber=2}
C {devices/ipin.sym} 80 460 0 0 {name=p14 lab=dn sim_pinnumber=4}
C {devices/capa.sym} 780 380 0 0 {name=CWout
m=1
value=30f
}
C {devices/opin.sym} 900 320 0 0 {name=p15 lab=out sim_pinnumber=5}
C {sky130_fd_pr/res_high_po.sym} 440 60 0 0 {name=RAP
W=10
L=10.45
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 60 0 0 {name=l1 lab=vss}
C {devices/capa.sym} 700 120 0 0 {name=CWsap
m=1
value=10f
}
C {devices/lab_pin.sym} 700 170 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 460 0 0 {name=MAN
L=1
W=96
nf=16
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
N 440 490 440 505 {lab=ean}
N 440 505 440 520 {lab=ean}
C {sky130_fd_pr/res_high_po.sym} 440 550 0 0 {name=RSN
W=5.73
L=1
model=res_high_po
spiceprefix=X
mult=1}
N 400 550 420 550 {lab=vss}
C {devices/lab_pin.sym} 400 550 0 0 {name=l1 lab=vss}
N 440 580 440 640 {lab=vss}
N 300 505 440 505 {lab=ean}
C {devices/capa.sym} 300 535 0 0 {name=CWean
m=1
value=10f
}
N 300 565 300 640 {lab=vss}
T {pull-down, 537 times the W/L of the
replica MFD; RSN, 1/537 of its RDD,
holds the ratio over the corners} 560 445 0 0 0.2 0.2 {}
