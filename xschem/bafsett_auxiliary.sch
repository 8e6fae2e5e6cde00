v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pull-up, 64 times MRD, sized for the
line current plus M6's clamped current} -60 -515 0 0 0.2 0.2 {}
T {pull-down, 40 times MFD} -60 -255 0 0 0.2 0.2 {}
T {1.5 pF on each gate: the boost ramps
over about 0.1 us, so the pin's lift couples
little into o1 through CC; twice this holds
the pull-up on too long after the edge} 160 -515 0 0 0.2 0.2 {}
T {estimated
wire load} 300 -255 0 0 0.2 0.2 {}
T {the kit has no metal wire capacitance model,
so wire loads are plain capacitors to vss} -60 -190 0 0 0.3 0.3 {}
N 20 -570 20 -540 {lab=out}
N -50 -600 -20 -600 {lab=up_n}
N 20 -660 20 -630 {lab=vdd}
N 20 -600 130 -600 {lab=vdd}
N 20 -400 20 -370 {lab=out}
N -50 -340 -20 -340 {lab=dn}
N 20 -310 20 -280 {lab=vss}
N 20 -340 130 -340 {lab=vss}
N 340 -400 340 -370 {lab=out}
N 200 -660 200 -630 {lab=vdd}
N 200 -570 200 -540 {lab=up_n}
N 200 -400 200 -370 {lab=dn}
N 200 -310 200 -280 {lab=vss}
N 340 -310 340 -280 {lab=vss}
C {devices/lab_pin.sym} 20 -540 0 1 {name=p1 lab=out}
C {devices/lab_pin.sym} -50 -600 0 0 {name=p2 lab=up_n}
C {devices/lab_pin.sym} 20 -660 0 1 {name=p3 lab=vdd}
C {devices/lab_pin.sym} 130 -600 0 1 {name=p4 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -600 0 0 {name=MAP
L=0.5
W=80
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
C {devices/lab_pin.sym} 20 -400 0 1 {name=p5 lab=out}
C {devices/lab_pin.sym} -50 -340 0 0 {name=p6 lab=dn}
C {devices/lab_pin.sym} 20 -280 0 1 {name=p7 lab=vss}
C {devices/lab_pin.sym} 130 -340 0 1 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -340 0 0 {name=MAN
L=0.5
W=20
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
C {devices/lab_pin.sym} 340 -400 0 1 {name=p9 lab=out}
C {devices/lab_pin.sym} 340 -280 0 1 {name=p10 lab=vss}
C {devices/capa.sym} 340 -340 0 0 {name=CWout
m=1
value=30f
}
C {devices/lab_pin.sym} 200 -660 0 1 {name=p16 lab=vdd}
C {devices/lab_pin.sym} 200 -540 0 1 {name=p17 lab=up_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -600 0 0 {name=CU model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -400 0 1 {name=p18 lab=dn}
C {devices/lab_pin.sym} 200 -280 0 1 {name=p19 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -340 0 0 {name=CD model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/iopin.sym} -320 -640 0 0 {name=p11 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} -320 -600 0 0 {name=p12 lab=vss sim_pinnumber=2}
C {devices/ipin.sym} -320 -560 0 0 {name=p13 lab=up_n sim_pinnumber=3}
C {devices/ipin.sym} -320 -520 0 0 {name=p14 lab=dn sim_pinnumber=4}
C {devices/opin.sym} 420 -640 0 0 {name=p15 lab=out sim_pinnumber=5}
