v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {split 10 uA tail,
L=8 fingers} -60 -1015 0 0 0.2 0.2 {}
T {split 10 uA tail,
L=8 fingers} 300 -1015 0 0 0.2 0.2 {}
T {24 kohm poly between the
sources, low so that the offset
currents stand well clear of
fold mismatch at the edge} 140 -755 0 0 0.2 0.2 {}
T {comparator pair, PMOS for
inputs down to 0.2 V, area
for the edge spread} -60 -495 0 0 0.2 0.2 {}
T {comparator pair, PMOS for
inputs down to 0.2 V, area
for the edge spread} 300 -495 0 0 0.2 0.2 {}
T {W/L=12 diode, low vgs keeps
the pair saturated at 0.2 V} -60 -235 0 0 0.2 0.2 {}
T {W/L=12 diode, low vgs keeps
the pair saturated at 0.2 V} 300 -235 0 0 0.2 0.2 {}
T {split 10 uA tail,
L=8 fingers} 1800 -1015 0 0 0.2 0.2 {}
T {split 10 uA tail,
L=8 fingers} 1440 -1015 0 0 0.2 0.2 {}
T {24 kohm poly between the
sources, low so that the offset
currents stand well clear of
fold mismatch at the edge} 1640 -755 0 0 0.2 0.2 {}
T {comparator pair, PMOS for
inputs down to 0.2 V, area
for the edge spread} 1800 -495 0 0 0.2 0.2 {}
T {comparator pair, PMOS for
inputs down to 0.2 V, area
for the edge spread} 1440 -495 0 0 0.2 0.2 {}
T {W/L=12 diode, low vgs keeps
the pair saturated at 0.2 V} 1800 -235 0 0 0.2 0.2 {}
T {W/L=12 diode, low vgs keeps
the pair saturated at 0.2 V} 1440 -235 0 0 0.2 0.2 {}
T {rising pull-down, half of MNrB
to save supply current} 660 -235 0 0 0.2 0.2 {}
T {1.5 uA standing push, most of
the rising offset, holds up_n at
vdd while the pair is starved} 660 -1015 0 0 0.2 0.2 {}
T {aux gate diode, 1/64 of the
auxiliary PMOS, boost near 1.4 mS} 1020 -1015 0 0 0.2 0.2 {}
T {fold: half of the
in-side current} 2160 -235 0 0 0.2 0.2 {}
T {fold: diode that mirrors it
up to dn, L=16 to match at
half current} 2160 -1015 0 0 0.2 0.2 {}
T {fold: drives the falling
side's current into dn} 2520 -1015 0 0 0.2 0.2 {}
T {1.5 uA standing pull, most of
the falling offset, holds dn at
vss while the pair is starved} 2520 -235 0 0 0.2 0.2 {}
T {aux gate diode, 1/40
of the auxiliary NMOS} 2880 -235 0 0 0.2 0.2 {}
T {estimated
wire load} -40 25 0 0 0.2 0.2 {}
T {estimated
wire load} 160 25 0 0 0.2 0.2 {}
T {estimated
wire load} 360 25 0 0 0.2 0.2 {}
T {estimated
wire load} 560 25 0 0 0.2 0.2 {}
T {estimated
wire load} 760 25 0 0 0.2 0.2 {}
T {estimated
wire load} 960 25 0 0 0.2 0.2 {}
T {estimated
wire load} 1160 25 0 0 0.2 0.2 {}
T {estimated
wire load} 1360 25 0 0 0.2 0.2 {}
T {estimated
wire load} 1560 25 0 0 0.2 0.2 {}
T {estimated
wire load} 1760 25 0 0 0.2 0.2 {}
T {estimated
wire load} 1960 25 0 0 0.2 0.2 {}
T {the kit has no metal wire capacitance model,
so wire loads are plain capacitors to vss} 0 90 0 0 0.3 0.3 {}
N 20 -1070 20 -1040 {lab=sra}
N -50 -1100 -20 -1100 {lab=vbp}
N 20 -1160 20 -1130 {lab=vdd}
N 20 -1100 130 -1100 {lab=vdd}
N 380 -1070 380 -1040 {lab=srb}
N 310 -1100 340 -1100 {lab=vbp}
N 380 -1160 380 -1130 {lab=vdd}
N 380 -1100 490 -1100 {lab=vdd}
N 200 -810 200 -780 {lab=sra}
N 200 -900 200 -870 {lab=srb}
N 150 -840 180 -840 {lab=vdd}
N 20 -550 20 -520 {lab=dra}
N -50 -580 -20 -580 {lab=in}
N 20 -640 20 -610 {lab=sra}
N 20 -580 130 -580 {lab=sra}
N 380 -550 380 -520 {lab=drb}
N 310 -580 340 -580 {lab=sense}
N 380 -640 380 -610 {lab=srb}
N 380 -580 490 -580 {lab=srb}
N 20 -380 20 -350 {lab=dra}
N -50 -320 -20 -320 {lab=dra}
N 20 -290 20 -260 {lab=vss}
N 20 -320 130 -320 {lab=vss}
N 380 -380 380 -350 {lab=drb}
N 310 -320 340 -320 {lab=drb}
N 380 -290 380 -260 {lab=vss}
N 380 -320 490 -320 {lab=vss}
N 1880 -1070 1880 -1040 {lab=sfa}
N 1810 -1100 1840 -1100 {lab=vbp}
N 1880 -1160 1880 -1130 {lab=vdd}
N 1880 -1100 1990 -1100 {lab=vdd}
N 1520 -1070 1520 -1040 {lab=sfb}
N 1450 -1100 1480 -1100 {lab=vbp}
N 1520 -1160 1520 -1130 {lab=vdd}
N 1520 -1100 1630 -1100 {lab=vdd}
N 1700 -810 1700 -780 {lab=sfa}
N 1700 -900 1700 -870 {lab=sfb}
N 1650 -840 1680 -840 {lab=vdd}
N 1880 -550 1880 -520 {lab=dfa}
N 1810 -580 1840 -580 {lab=in}
N 1880 -640 1880 -610 {lab=sfa}
N 1880 -580 1990 -580 {lab=sfa}
N 1520 -550 1520 -520 {lab=dfb}
N 1450 -580 1480 -580 {lab=sense}
N 1520 -640 1520 -610 {lab=sfb}
N 1520 -580 1630 -580 {lab=sfb}
N 1880 -380 1880 -350 {lab=dfa}
N 1810 -320 1840 -320 {lab=dfa}
N 1880 -290 1880 -260 {lab=vss}
N 1880 -320 1990 -320 {lab=vss}
N 1520 -380 1520 -350 {lab=dfb}
N 1450 -320 1480 -320 {lab=dfb}
N 1520 -290 1520 -260 {lab=vss}
N 1520 -320 1630 -320 {lab=vss}
N 740 -380 740 -350 {lab=up_n}
N 670 -320 700 -320 {lab=drb}
N 740 -290 740 -260 {lab=vss}
N 740 -320 850 -320 {lab=vss}
N 740 -1070 740 -1040 {lab=up_n}
N 670 -1100 700 -1100 {lab=vbp}
N 740 -1160 740 -1130 {lab=vdd}
N 740 -1100 850 -1100 {lab=vdd}
N 1100 -1070 1100 -1040 {lab=up_n}
N 1030 -1100 1060 -1100 {lab=up_n}
N 1100 -1160 1100 -1130 {lab=vdd}
N 1100 -1100 1210 -1100 {lab=vdd}
N 2240 -380 2240 -350 {lab=dfm}
N 2170 -320 2200 -320 {lab=dfa}
N 2240 -290 2240 -260 {lab=vss}
N 2240 -320 2350 -320 {lab=vss}
N 2240 -1070 2240 -1040 {lab=dfm}
N 2170 -1100 2200 -1100 {lab=dfm}
N 2240 -1160 2240 -1130 {lab=vdd}
N 2240 -1100 2350 -1100 {lab=vdd}
N 2600 -1070 2600 -1040 {lab=dn}
N 2530 -1100 2560 -1100 {lab=dfm}
N 2600 -1160 2600 -1130 {lab=vdd}
N 2600 -1100 2710 -1100 {lab=vdd}
N 2600 -380 2600 -350 {lab=dn}
N 2530 -320 2560 -320 {lab=vbn}
N 2600 -290 2600 -260 {lab=vss}
N 2600 -320 2710 -320 {lab=vss}
N 2960 -380 2960 -350 {lab=dn}
N 2890 -320 2920 -320 {lab=dn}
N 2960 -290 2960 -260 {lab=vss}
N 2960 -320 3070 -320 {lab=vss}
N 0 -120 0 -90 {lab=up_n}
N 0 -30 0 0 {lab=vss}
N 200 -120 200 -90 {lab=dn}
N 200 -30 200 0 {lab=vss}
N 400 -120 400 -90 {lab=sra}
N 400 -30 400 0 {lab=vss}
N 600 -120 600 -90 {lab=srb}
N 600 -30 600 0 {lab=vss}
N 800 -120 800 -90 {lab=sfa}
N 800 -30 800 0 {lab=vss}
N 1000 -120 1000 -90 {lab=sfb}
N 1000 -30 1000 0 {lab=vss}
N 1200 -120 1200 -90 {lab=dra}
N 1200 -30 1200 0 {lab=vss}
N 1400 -120 1400 -90 {lab=drb}
N 1400 -30 1400 0 {lab=vss}
N 1600 -120 1600 -90 {lab=dfa}
N 1600 -30 1600 0 {lab=vss}
N 1800 -120 1800 -90 {lab=dfb}
N 1800 -30 1800 0 {lab=vss}
N 2000 -120 2000 -90 {lab=dfm}
N 2000 -30 2000 0 {lab=vss}
C {devices/lab_pin.sym} 20 -1040 0 1 {name=p1 lab=sra}
C {devices/lab_pin.sym} -50 -1100 0 0 {name=p2 lab=vbp}
C {devices/lab_pin.sym} 20 -1160 0 1 {name=p3 lab=vdd}
C {devices/lab_pin.sym} 130 -1100 0 1 {name=p4 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -1100 0 0 {name=MTrA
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
C {devices/lab_pin.sym} 380 -1040 0 1 {name=p5 lab=srb}
C {devices/lab_pin.sym} 310 -1100 0 0 {name=p6 lab=vbp}
C {devices/lab_pin.sym} 380 -1160 0 1 {name=p7 lab=vdd}
C {devices/lab_pin.sym} 490 -1100 0 1 {name=p8 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 -1100 0 0 {name=MTrB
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
C {devices/lab_pin.sym} 200 -780 0 1 {name=p9 lab=sra}
C {devices/lab_pin.sym} 200 -900 0 1 {name=p10 lab=srb}
C {devices/lab_pin.sym} 150 -840 0 0 {name=p11 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 200 -840 0 0 {name=RSr
W=0.35
L=24
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 20 -520 0 1 {name=p12 lab=dra}
C {devices/lab_pin.sym} -50 -580 0 0 {name=p13 lab=in}
C {devices/lab_pin.sym} 20 -640 0 1 {name=p14 lab=sra}
C {devices/lab_pin.sym} 130 -580 0 1 {name=p15 lab=sra}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -580 0 0 {name=MrA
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -520 0 1 {name=p16 lab=drb}
C {devices/lab_pin.sym} 310 -580 0 0 {name=p17 lab=sense}
C {devices/lab_pin.sym} 380 -640 0 1 {name=p18 lab=srb}
C {devices/lab_pin.sym} 490 -580 0 1 {name=p19 lab=srb}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 -580 0 0 {name=MrB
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -380 0 1 {name=p20 lab=dra}
C {devices/lab_pin.sym} -50 -320 0 0 {name=p21 lab=dra}
C {devices/lab_pin.sym} 20 -260 0 1 {name=p22 lab=vss}
C {devices/lab_pin.sym} 130 -320 0 1 {name=p23 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -320 0 0 {name=MNrA
L=8
W=96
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
C {devices/lab_pin.sym} 380 -380 0 1 {name=p24 lab=drb}
C {devices/lab_pin.sym} 310 -320 0 0 {name=p25 lab=drb}
C {devices/lab_pin.sym} 380 -260 0 1 {name=p26 lab=vss}
C {devices/lab_pin.sym} 490 -320 0 1 {name=p27 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 -320 0 0 {name=MNrB
L=8
W=96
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
C {devices/lab_pin.sym} 1880 -1040 0 1 {name=p28 lab=sfa}
C {devices/lab_pin.sym} 1810 -1100 0 0 {name=p29 lab=vbp}
C {devices/lab_pin.sym} 1880 -1160 0 1 {name=p30 lab=vdd}
C {devices/lab_pin.sym} 1990 -1100 0 1 {name=p31 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1860 -1100 0 0 {name=MTfA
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
C {devices/lab_pin.sym} 1520 -1040 0 1 {name=p32 lab=sfb}
C {devices/lab_pin.sym} 1450 -1100 0 0 {name=p33 lab=vbp}
C {devices/lab_pin.sym} 1520 -1160 0 1 {name=p34 lab=vdd}
C {devices/lab_pin.sym} 1630 -1100 0 1 {name=p35 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -1100 0 0 {name=MTfB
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
C {devices/lab_pin.sym} 1700 -780 0 1 {name=p36 lab=sfa}
C {devices/lab_pin.sym} 1700 -900 0 1 {name=p37 lab=sfb}
C {devices/lab_pin.sym} 1650 -840 0 0 {name=p38 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1700 -840 0 0 {name=RSf
W=0.35
L=24
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1880 -520 0 1 {name=p39 lab=dfa}
C {devices/lab_pin.sym} 1810 -580 0 0 {name=p40 lab=in}
C {devices/lab_pin.sym} 1880 -640 0 1 {name=p41 lab=sfa}
C {devices/lab_pin.sym} 1990 -580 0 1 {name=p42 lab=sfa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1860 -580 0 0 {name=MfA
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -520 0 1 {name=p43 lab=dfb}
C {devices/lab_pin.sym} 1450 -580 0 0 {name=p44 lab=sense}
C {devices/lab_pin.sym} 1520 -640 0 1 {name=p45 lab=sfb}
C {devices/lab_pin.sym} 1630 -580 0 1 {name=p46 lab=sfb}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -580 0 0 {name=MfB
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 -380 0 1 {name=p47 lab=dfa}
C {devices/lab_pin.sym} 1810 -320 0 0 {name=p48 lab=dfa}
C {devices/lab_pin.sym} 1880 -260 0 1 {name=p49 lab=vss}
C {devices/lab_pin.sym} 1990 -320 0 1 {name=p50 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1860 -320 0 0 {name=MNfA
L=8
W=96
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
C {devices/lab_pin.sym} 1520 -380 0 1 {name=p51 lab=dfb}
C {devices/lab_pin.sym} 1450 -320 0 0 {name=p52 lab=dfb}
C {devices/lab_pin.sym} 1520 -260 0 1 {name=p53 lab=vss}
C {devices/lab_pin.sym} 1630 -320 0 1 {name=p54 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -320 0 0 {name=MNfB
L=8
W=96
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
C {devices/lab_pin.sym} 740 -380 0 1 {name=p55 lab=up_n}
C {devices/lab_pin.sym} 670 -320 0 0 {name=p56 lab=drb}
C {devices/lab_pin.sym} 740 -260 0 1 {name=p57 lab=vss}
C {devices/lab_pin.sym} 850 -320 0 1 {name=p58 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 -320 0 0 {name=MRO
L=8
W=48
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
C {devices/lab_pin.sym} 740 -1040 0 1 {name=p59 lab=up_n}
C {devices/lab_pin.sym} 670 -1100 0 0 {name=p60 lab=vbp}
C {devices/lab_pin.sym} 740 -1160 0 1 {name=p61 lab=vdd}
C {devices/lab_pin.sym} 850 -1100 0 1 {name=p62 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 -1100 0 0 {name=MRS
L=8
W=36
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
C {devices/lab_pin.sym} 1100 -1040 0 1 {name=p63 lab=up_n}
C {devices/lab_pin.sym} 1030 -1100 0 0 {name=p64 lab=up_n}
C {devices/lab_pin.sym} 1100 -1160 0 1 {name=p65 lab=vdd}
C {devices/lab_pin.sym} 1210 -1100 0 1 {name=p66 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 -1100 0 0 {name=MRD
L=0.5
W=1.25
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
C {devices/lab_pin.sym} 2240 -380 0 1 {name=p67 lab=dfm}
C {devices/lab_pin.sym} 2170 -320 0 0 {name=p68 lab=dfa}
C {devices/lab_pin.sym} 2240 -260 0 1 {name=p69 lab=vss}
C {devices/lab_pin.sym} 2350 -320 0 1 {name=p70 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2220 -320 0 0 {name=MFM
L=8
W=48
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
C {devices/lab_pin.sym} 2240 -1040 0 1 {name=p71 lab=dfm}
C {devices/lab_pin.sym} 2170 -1100 0 0 {name=p72 lab=dfm}
C {devices/lab_pin.sym} 2240 -1160 0 1 {name=p73 lab=vdd}
C {devices/lab_pin.sym} 2350 -1100 0 1 {name=p74 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2220 -1100 0 0 {name=MFP
L=16
W=20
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
C {devices/lab_pin.sym} 2600 -1040 0 1 {name=p75 lab=dn}
C {devices/lab_pin.sym} 2530 -1100 0 0 {name=p76 lab=dfm}
C {devices/lab_pin.sym} 2600 -1160 0 1 {name=p77 lab=vdd}
C {devices/lab_pin.sym} 2710 -1100 0 1 {name=p78 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2580 -1100 0 0 {name=MFO
L=16
W=20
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
C {devices/lab_pin.sym} 2600 -380 0 1 {name=p79 lab=dn}
C {devices/lab_pin.sym} 2530 -320 0 0 {name=p80 lab=vbn}
C {devices/lab_pin.sym} 2600 -260 0 1 {name=p81 lab=vss}
C {devices/lab_pin.sym} 2710 -320 0 1 {name=p82 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2580 -320 0 0 {name=MFS
L=8
W=2.6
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
C {devices/lab_pin.sym} 2960 -380 0 1 {name=p83 lab=dn}
C {devices/lab_pin.sym} 2890 -320 0 0 {name=p84 lab=dn}
C {devices/lab_pin.sym} 2960 -260 0 1 {name=p85 lab=vss}
C {devices/lab_pin.sym} 3070 -320 0 1 {name=p86 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2940 -320 0 0 {name=MFD
L=0.5
W=0.5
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
C {devices/lab_pin.sym} 0 -120 0 1 {name=p87 lab=up_n}
C {devices/lab_pin.sym} 0 0 0 1 {name=p88 lab=vss}
C {devices/capa.sym} 0 -60 0 0 {name=CWup_n
m=1
value=30f
}
C {devices/lab_pin.sym} 200 -120 0 1 {name=p89 lab=dn}
C {devices/lab_pin.sym} 200 0 0 1 {name=p90 lab=vss}
C {devices/capa.sym} 200 -60 0 0 {name=CWdn
m=1
value=30f
}
C {devices/lab_pin.sym} 400 -120 0 1 {name=p91 lab=sra}
C {devices/lab_pin.sym} 400 0 0 1 {name=p92 lab=vss}
C {devices/capa.sym} 400 -60 0 0 {name=CWsra
m=1
value=5f
}
C {devices/lab_pin.sym} 600 -120 0 1 {name=p93 lab=srb}
C {devices/lab_pin.sym} 600 0 0 1 {name=p94 lab=vss}
C {devices/capa.sym} 600 -60 0 0 {name=CWsrb
m=1
value=5f
}
C {devices/lab_pin.sym} 800 -120 0 1 {name=p95 lab=sfa}
C {devices/lab_pin.sym} 800 0 0 1 {name=p96 lab=vss}
C {devices/capa.sym} 800 -60 0 0 {name=CWsfa
m=1
value=5f
}
C {devices/lab_pin.sym} 1000 -120 0 1 {name=p97 lab=sfb}
C {devices/lab_pin.sym} 1000 0 0 1 {name=p98 lab=vss}
C {devices/capa.sym} 1000 -60 0 0 {name=CWsfb
m=1
value=5f
}
C {devices/lab_pin.sym} 1200 -120 0 1 {name=p99 lab=dra}
C {devices/lab_pin.sym} 1200 0 0 1 {name=p100 lab=vss}
C {devices/capa.sym} 1200 -60 0 0 {name=CWdra
m=1
value=10f
}
C {devices/lab_pin.sym} 1400 -120 0 1 {name=p101 lab=drb}
C {devices/lab_pin.sym} 1400 0 0 1 {name=p102 lab=vss}
C {devices/capa.sym} 1400 -60 0 0 {name=CWdrb
m=1
value=10f
}
C {devices/lab_pin.sym} 1600 -120 0 1 {name=p103 lab=dfa}
C {devices/lab_pin.sym} 1600 0 0 1 {name=p104 lab=vss}
C {devices/capa.sym} 1600 -60 0 0 {name=CWdfa
m=1
value=10f
}
C {devices/lab_pin.sym} 1800 -120 0 1 {name=p105 lab=dfb}
C {devices/lab_pin.sym} 1800 0 0 1 {name=p106 lab=vss}
C {devices/capa.sym} 1800 -60 0 0 {name=CWdfb
m=1
value=10f
}
C {devices/lab_pin.sym} 2000 -120 0 1 {name=p107 lab=dfm}
C {devices/lab_pin.sym} 2000 0 0 1 {name=p108 lab=vss}
C {devices/capa.sym} 2000 -60 0 0 {name=CWdfm
m=1
value=10f
}
C {devices/iopin.sym} -320 -1140 0 0 {name=p109 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} -320 -1100 0 0 {name=p110 lab=vss sim_pinnumber=2}
C {devices/ipin.sym} -320 -1060 0 0 {name=p111 lab=vbp sim_pinnumber=3}
C {devices/ipin.sym} -320 -1020 0 0 {name=p112 lab=vbn sim_pinnumber=4}
C {devices/ipin.sym} -320 -980 0 0 {name=p113 lab=in sim_pinnumber=5}
C {devices/ipin.sym} -320 -940 0 0 {name=p114 lab=sense sim_pinnumber=6}
C {devices/opin.sym} 3360 -1140 0 0 {name=p115 lab=up_n sim_pinnumber=7}
C {devices/opin.sym} 3360 -1100 0 0 {name=p116 lab=dn sim_pinnumber=8}
N 740 -730 740 -760 {lab=drm}
N 740 -670 740 -640 {lab=vss}
N 670 -700 700 -700 {lab=dra}
N 740 -700 850 -700 {lab=vss}
C {devices/lab_pin.sym} 740 -760 0 1 {name=q901 lab=drm}
C {devices/lab_pin.sym} 740 -640 0 1 {name=q902 lab=vss}
C {devices/lab_pin.sym} 670 -700 0 0 {name=q903 lab=dra}
C {devices/lab_pin.sym} 850 -700 0 1 {name=q904 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 -700 0 0 {name=MRM
L=8
W=48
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
T {fold: half of the
in-side current} 660 -615 0 0 0.2 0.2 {}
N 1100 -730 1100 -760 {lab=vdd}
N 1100 -670 1100 -640 {lab=drm}
N 1030 -700 1060 -700 {lab=drm}
N 1100 -700 1210 -700 {lab=vdd}
C {devices/lab_pin.sym} 1100 -760 0 1 {name=q905 lab=vdd}
C {devices/lab_pin.sym} 1100 -640 0 1 {name=q906 lab=drm}
C {devices/lab_pin.sym} 1030 -700 0 0 {name=q907 lab=drm}
C {devices/lab_pin.sym} 1210 -700 0 1 {name=q908 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 -700 0 0 {name=MRP
L=16
W=20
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
T {fold: diode for the push
mirror, L=16 to match at
half current} 1020 -615 0 0 0.2 0.2 {}
N 1460 -730 1460 -760 {lab=vdd}
N 1460 -670 1460 -640 {lab=up_n}
N 1390 -700 1420 -700 {lab=drm}
N 1460 -700 1570 -700 {lab=vdd}
C {devices/lab_pin.sym} 1460 -760 0 1 {name=q909 lab=vdd}
C {devices/lab_pin.sym} 1460 -640 0 1 {name=q910 lab=up_n}
C {devices/lab_pin.sym} 1390 -700 0 0 {name=q911 lab=drm}
C {devices/lab_pin.sym} 1570 -700 0 1 {name=q912 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 -700 0 0 {name=MRQ
L=16
W=24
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
T {push 1.2 times the folded
current, so the dead zone
scales with the tail} 1380 -615 0 0 0.2 0.2 {}
N 2600 -730 2600 -760 {lab=dn}
N 2600 -670 2600 -640 {lab=vss}
N 2530 -700 2560 -700 {lab=dfb}
N 2600 -700 2710 -700 {lab=vss}
C {devices/lab_pin.sym} 2600 -760 0 1 {name=q913 lab=dn}
C {devices/lab_pin.sym} 2600 -640 0 1 {name=q914 lab=vss}
C {devices/lab_pin.sym} 2530 -700 0 0 {name=q915 lab=dfb}
C {devices/lab_pin.sym} 2710 -700 0 1 {name=q916 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2580 -700 0 0 {name=MFQ
L=8
W=62.4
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
T {pull 0.65 times the sense-side
current, 1.3 times the fold, the
extra 0.1 offsets the fold
channel-length modulation} 2520 -615 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 -120 0 1 {name=q990 lab=drm}
C {devices/lab_pin.sym} 2200 0 0 1 {name=q991 lab=vss}
C {devices/capa.sym} 2200 -60 0 0 {name=CWdrm
m=1
value=10f
}
N 2200 -120 2200 -90 {lab=drm}
N 2200 -30 2200 0 {lab=vss}
