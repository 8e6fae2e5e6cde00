v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {24 kohm poly between the
sources, low so that the offset
currents stand well clear of
fold mismatch at the edge} 440 255 0 0 0.2 0.2 {}
T {split 10 uA tail,
L=8 fingers} 520 105 0 0 0.2 0.2 {}
T {comparator pair, PMOS for
inputs down to 0.2 V, area
for the edge spread} 520 425 0 0 0.2 0.2 {}
T {W/L=12 diode, low vgs keeps
the pair saturated at 0.2 V} 520 745 0 0 0.2 0.2 {}
T {split 10 uA tail,
L=8 fingers} 920 105 0 0 0.2 0.2 {}
T {comparator pair, PMOS for
inputs down to 0.2 V, area
for the edge spread} 920 425 0 0 0.2 0.2 {}
T {W/L=12 diode, low vgs keeps
the pair saturated at 0.2 V} 920 745 0 0 0.2 0.2 {}
T {estimated
wire load} 300 318 0 0 0.2 0.2 {}
T {estimated
wire load} 1020 318 0 0 0.2 0.2 {}
T {estimated
wire load} 660 608 0 0 0.2 0.2 {}
T {estimated
wire load} 1460 568 0 0 0.2 0.2 {}
T {fold: diode for the push
mirror, L=16 to match at
half current} 1220 205 0 0 0.2 0.2 {}
T {fold: half of the
in-side current} 1320 745 0 0 0.2 0.2 {}
T {estimated
wire load} 1340 378 0 0 0.2 0.2 {}
T {push 1.2 times the folded
current, so the dead zone
scales with the tail} 1720 105 0 0 0.2 0.2 {}
T {rising pull-down, half of MNrB
to save supply current} 1720 745 0 0 0.2 0.2 {}
T {estimated
wire load} 2800 308 0 0 0.2 0.2 {}
T {1.5 uA standing push, most of
the rising offset, holds up_n at
vdd while the pair is starved} 2160 105 0 0 0.2 0.2 {}
T {aux gate diode, 1/64 of the
auxiliary PMOS, boost near 1.4 mS} 2560 105 0 0 0.2 0.2 {}
T {24 kohm poly between the
sources, low so that the offset
currents stand well clear of
fold mismatch at the edge} 440 1295 0 0 0.2 0.2 {}
T {split 10 uA tail,
L=8 fingers} 520 1145 0 0 0.2 0.2 {}
T {comparator pair, PMOS for
inputs down to 0.2 V, area
for the edge spread} 520 1465 0 0 0.2 0.2 {}
T {W/L=12 diode, low vgs keeps
the pair saturated at 0.2 V} 520 1785 0 0 0.2 0.2 {}
T {split 10 uA tail,
L=8 fingers} 920 1145 0 0 0.2 0.2 {}
T {comparator pair, PMOS for
inputs down to 0.2 V, area
for the edge spread} 920 1465 0 0 0.2 0.2 {}
T {W/L=12 diode, low vgs keeps
the pair saturated at 0.2 V} 920 1785 0 0 0.2 0.2 {}
T {estimated
wire load} 300 1358 0 0 0.2 0.2 {}
T {estimated
wire load} 1020 1358 0 0 0.2 0.2 {}
T {estimated
wire load} 660 1648 0 0 0.2 0.2 {}
T {estimated
wire load} 1460 1608 0 0 0.2 0.2 {}
T {fold: diode that mirrors it
up to dn, L=16 to match at
half current} 1220 1245 0 0 0.2 0.2 {}
T {fold: half of the
in-side current} 1320 1785 0 0 0.2 0.2 {}
T {estimated
wire load} 1340 1418 0 0 0.2 0.2 {}
T {fold: drives the falling
side's current into dn} 1720 1145 0 0 0.2 0.2 {}
T {pull 0.65 times the sense-side
current, 1.3 times the fold, the
extra 0.1 offsets the fold
channel-length modulation} 1720 1785 0 0 0.2 0.2 {}
T {estimated
wire load} 2800 1708 0 0 0.2 0.2 {}
T {1.5 uA standing pull, most of
the falling offset, holds dn at
vss while the pair is starved} 2160 1785 0 0 0.2 0.2 {}
T {aux gate diode, 1/40
of the auxiliary NMOS} 2560 1785 0 0 0.2 0.2 {}
T {the kit has no metal wire capacitance model,
so wire loads are plain capacitors to vss} 0 1980 0 0 0.3 0.3 {}
N 400 0 400 90 {lab=vdd}
N 400 120 500 120 {lab=vdd}
N 500 0 500 120 {lab=vdd}
N 800 0 800 90 {lab=vdd}
N 800 120 900 120 {lab=vdd}
N 900 0 900 120 {lab=vdd}
N 400 150 400 230 {lab=#net1}
N 400 230 400 270 {lab=#net1}
N 400 270 400 380 {lab=#net1}
N 400 380 400 410 {lab=#net1}
N 400 440 500 440 {lab=#net1}
N 500 380 500 440 {lab=#net1}
N 400 380 500 380 {lab=#net1}
N 400 470 400 560 {lab=#net2}
N 400 560 400 680 {lab=#net2}
N 400 680 400 730 {lab=#net2}
N 400 790 400 880 {lab=vss}
N 400 760 500 760 {lab=vss}
N 500 760 500 880 {lab=vss}
N 340 760 360 760 {lab=#net2}
N 340 680 340 760 {lab=#net2}
N 340 680 400 680 {lab=#net2}
N 800 150 800 230 {lab=#net3}
N 800 230 800 270 {lab=#net3}
N 800 270 800 380 {lab=#net3}
N 800 380 800 410 {lab=#net3}
N 800 440 900 440 {lab=#net3}
N 900 380 900 440 {lab=#net3}
N 800 380 900 380 {lab=#net3}
N 800 470 800 520 {lab=#net4}
N 800 520 800 680 {lab=#net4}
N 800 680 800 730 {lab=#net4}
N 800 790 800 880 {lab=vss}
N 800 760 900 760 {lab=vss}
N 900 760 900 880 {lab=vss}
N 740 760 760 760 {lab=#net4}
N 740 680 740 760 {lab=#net4}
N 740 680 800 680 {lab=#net4}
N 400 230 630 230 {lab=#net1}
N 690 230 800 230 {lab=#net3}
N 660 0 660 210 {lab=vdd}
N 240 270 400 270 {lab=#net1}
N 240 270 240 300 {lab=#net1}
N 240 360 240 380 {lab=vss}
N 800 270 960 270 {lab=#net3}
N 960 270 960 300 {lab=#net3}
N 960 360 960 380 {lab=vss}
N 400 560 600 560 {lab=#net2}
N 600 560 1140 560 {lab=#net2}
N 1140 560 1140 760 {lab=#net2}
N 1140 760 1160 760 {lab=#net2}
N 800 520 1400 520 {lab=#net4}
N 1400 520 1540 520 {lab=#net4}
N 1540 520 1540 760 {lab=#net4}
N 1540 760 1560 760 {lab=#net4}
N 600 560 600 590 {lab=#net2}
N 600 650 600 670 {lab=vss}
N 1400 520 1400 550 {lab=#net4}
N 1400 610 1400 630 {lab=vss}
N 1200 0 1200 90 {lab=vdd}
N 1100 120 1200 120 {lab=vdd}
N 1100 0 1100 120 {lab=vdd}
N 1200 150 1200 190 {lab=#net5}
N 1200 190 1200 330 {lab=#net5}
N 1200 330 1200 730 {lab=#net5}
N 1200 790 1200 880 {lab=vss}
N 1200 760 1300 760 {lab=vss}
N 1300 760 1300 880 {lab=vss}
N 1240 120 1260 120 {lab=#net5}
N 1260 120 1560 120 {lab=#net5}
N 1260 120 1260 190 {lab=#net5}
N 1200 190 1260 190 {lab=#net5}
N 1200 330 1280 330 {lab=#net5}
N 1280 330 1280 360 {lab=#net5}
N 1280 420 1280 440 {lab=vss}
N 1600 0 1600 90 {lab=vdd}
N 1600 120 1700 120 {lab=vdd}
N 1700 0 1700 120 {lab=vdd}
N 1600 150 1600 260 {lab=up_n}
N 1600 260 1600 730 {lab=up_n}
N 1600 790 1600 880 {lab=vss}
N 1600 760 1700 760 {lab=vss}
N 1700 760 1700 880 {lab=vss}
N 2040 0 2040 90 {lab=vdd}
N 2040 120 2140 120 {lab=vdd}
N 2140 0 2140 120 {lab=vdd}
N 2440 0 2440 90 {lab=vdd}
N 2440 120 2540 120 {lab=vdd}
N 2540 0 2540 120 {lab=vdd}
N 1980 120 2000 120 {lab=vbp}
N 2380 120 2400 120 {lab=up_n}
N 2380 120 2380 200 {lab=up_n}
N 2380 200 2440 200 {lab=up_n}
N 1600 260 2040 260 {lab=up_n}
N 2040 260 2440 260 {lab=up_n}
N 2440 260 2740 260 {lab=up_n}
N 2740 260 2840 260 {lab=up_n}
N 2040 150 2040 260 {lab=up_n}
N 2440 150 2440 200 {lab=up_n}
N 2440 200 2440 260 {lab=up_n}
N 2740 260 2740 290 {lab=up_n}
N 2740 350 2740 370 {lab=vss}
N 400 1040 400 1130 {lab=vdd}
N 400 1160 500 1160 {lab=vdd}
N 500 1040 500 1160 {lab=vdd}
N 800 1040 800 1130 {lab=vdd}
N 800 1160 900 1160 {lab=vdd}
N 900 1040 900 1160 {lab=vdd}
N 400 1190 400 1270 {lab=#net6}
N 400 1270 400 1310 {lab=#net6}
N 400 1310 400 1420 {lab=#net6}
N 400 1420 400 1450 {lab=#net6}
N 400 1480 500 1480 {lab=#net6}
N 500 1420 500 1480 {lab=#net6}
N 400 1420 500 1420 {lab=#net6}
N 400 1510 400 1600 {lab=#net7}
N 400 1600 400 1720 {lab=#net7}
N 400 1720 400 1770 {lab=#net7}
N 400 1830 400 1920 {lab=vss}
N 400 1800 500 1800 {lab=vss}
N 500 1800 500 1920 {lab=vss}
N 340 1800 360 1800 {lab=#net7}
N 340 1720 340 1800 {lab=#net7}
N 340 1720 400 1720 {lab=#net7}
N 800 1190 800 1270 {lab=#net8}
N 800 1270 800 1310 {lab=#net8}
N 800 1310 800 1420 {lab=#net8}
N 800 1420 800 1450 {lab=#net8}
N 800 1480 900 1480 {lab=#net8}
N 900 1420 900 1480 {lab=#net8}
N 800 1420 900 1420 {lab=#net8}
N 800 1510 800 1560 {lab=#net9}
N 800 1560 800 1720 {lab=#net9}
N 800 1720 800 1770 {lab=#net9}
N 800 1830 800 1920 {lab=vss}
N 800 1800 900 1800 {lab=vss}
N 900 1800 900 1920 {lab=vss}
N 740 1800 760 1800 {lab=#net9}
N 740 1720 740 1800 {lab=#net9}
N 740 1720 800 1720 {lab=#net9}
N 400 1270 630 1270 {lab=#net6}
N 690 1270 800 1270 {lab=#net8}
N 660 1040 660 1250 {lab=vdd}
N 240 1310 400 1310 {lab=#net6}
N 240 1310 240 1340 {lab=#net6}
N 240 1400 240 1420 {lab=vss}
N 800 1310 960 1310 {lab=#net8}
N 960 1310 960 1340 {lab=#net8}
N 960 1400 960 1420 {lab=vss}
N 400 1600 600 1600 {lab=#net7}
N 600 1600 1140 1600 {lab=#net7}
N 1140 1600 1140 1800 {lab=#net7}
N 1140 1800 1160 1800 {lab=#net7}
N 800 1560 1400 1560 {lab=#net9}
N 1400 1560 1540 1560 {lab=#net9}
N 1540 1560 1540 1800 {lab=#net9}
N 1540 1800 1560 1800 {lab=#net9}
N 600 1600 600 1630 {lab=#net7}
N 600 1690 600 1710 {lab=vss}
N 1400 1560 1400 1590 {lab=#net9}
N 1400 1650 1400 1670 {lab=vss}
N 1200 1040 1200 1130 {lab=vdd}
N 1100 1160 1200 1160 {lab=vdd}
N 1100 1040 1100 1160 {lab=vdd}
N 1200 1190 1200 1230 {lab=#net10}
N 1200 1230 1200 1370 {lab=#net10}
N 1200 1370 1200 1770 {lab=#net10}
N 1200 1830 1200 1920 {lab=vss}
N 1200 1800 1300 1800 {lab=vss}
N 1300 1800 1300 1920 {lab=vss}
N 1240 1160 1260 1160 {lab=#net10}
N 1260 1160 1560 1160 {lab=#net10}
N 1260 1160 1260 1230 {lab=#net10}
N 1200 1230 1260 1230 {lab=#net10}
N 1200 1370 1280 1370 {lab=#net10}
N 1280 1370 1280 1400 {lab=#net10}
N 1280 1460 1280 1480 {lab=vss}
N 1600 1040 1600 1130 {lab=vdd}
N 1600 1160 1700 1160 {lab=vdd}
N 1700 1040 1700 1160 {lab=vdd}
N 1600 1190 1600 1660 {lab=dn}
N 1600 1660 1600 1770 {lab=dn}
N 1600 1830 1600 1920 {lab=vss}
N 1600 1800 1700 1800 {lab=vss}
N 1700 1800 1700 1920 {lab=vss}
N 2040 1830 2040 1920 {lab=vss}
N 2040 1800 2140 1800 {lab=vss}
N 2140 1800 2140 1920 {lab=vss}
N 2440 1830 2440 1920 {lab=vss}
N 2440 1800 2540 1800 {lab=vss}
N 2540 1800 2540 1920 {lab=vss}
N 1980 1800 2000 1800 {lab=vbn}
N 2380 1800 2400 1800 {lab=dn}
N 2380 1720 2380 1800 {lab=dn}
N 2380 1720 2440 1720 {lab=dn}
N 1600 1660 2040 1660 {lab=dn}
N 2040 1660 2440 1660 {lab=dn}
N 2440 1660 2740 1660 {lab=dn}
N 2740 1660 2840 1660 {lab=dn}
N 2040 1660 2040 1770 {lab=dn}
N 2440 1720 2440 1770 {lab=dn}
N 2440 1660 2440 1720 {lab=dn}
N 2740 1660 2740 1690 {lab=dn}
N 2740 1750 2740 1770 {lab=vss}
N 200 120 360 120 {lab=vbp}
N 200 440 360 440 {lab=in}
N 740 440 760 440 {lab=sense}
N 740 120 760 120 {lab=vbp}
N 340 1160 360 1160 {lab=vbp}
N 740 1160 760 1160 {lab=vbp}
N 340 1480 360 1480 {lab=in}
N 740 1480 760 1480 {lab=sense}
N -40 0 0 0 {lab=vdd}
N 0 0 400 0 {lab=vdd}
N 400 0 500 0 {lab=vdd}
N 500 0 660 0 {lab=vdd}
N 660 0 800 0 {lab=vdd}
N 800 0 900 0 {lab=vdd}
N 900 0 1100 0 {lab=vdd}
N 1100 0 1200 0 {lab=vdd}
N 1200 0 1600 0 {lab=vdd}
N 1600 0 1700 0 {lab=vdd}
N 1700 0 2040 0 {lab=vdd}
N 2040 0 2140 0 {lab=vdd}
N 2140 0 2440 0 {lab=vdd}
N 2440 0 2540 0 {lab=vdd}
N 0 0 0 1040 {lab=vdd}
N 0 1040 400 1040 {lab=vdd}
N 400 1040 500 1040 {lab=vdd}
N 500 1040 660 1040 {lab=vdd}
N 660 1040 800 1040 {lab=vdd}
N 800 1040 900 1040 {lab=vdd}
N 900 1040 1100 1040 {lab=vdd}
N 1100 1040 1200 1040 {lab=vdd}
N 1200 1040 1600 1040 {lab=vdd}
N 1600 1040 1700 1040 {lab=vdd}
N 400 880 500 880 {lab=vss}
N 500 880 800 880 {lab=vss}
N 800 880 900 880 {lab=vss}
N 900 880 1200 880 {lab=vss}
N 1200 880 1300 880 {lab=vss}
N 1300 880 1600 880 {lab=vss}
N 1600 880 1700 880 {lab=vss}
N 1700 880 2960 880 {lab=vss}
N 2960 880 2960 1920 {lab=vss}
N -40 1920 400 1920 {lab=vss}
N 400 1920 500 1920 {lab=vss}
N 500 1920 800 1920 {lab=vss}
N 800 1920 900 1920 {lab=vss}
N 900 1920 1200 1920 {lab=vss}
N 1200 1920 1300 1920 {lab=vss}
N 1300 1920 1600 1920 {lab=vss}
N 1600 1920 1700 1920 {lab=vss}
N 1700 1920 2040 1920 {lab=vss}
N 2040 1920 2140 1920 {lab=vss}
N 2140 1920 2440 1920 {lab=vss}
N 2440 1920 2540 1920 {lab=vss}
N 2540 1920 2960 1920 {lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 120 0 0 {name=MTrA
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 120 0 0 {name=MTrB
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 440 0 0 {name=MrA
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 440 0 0 {name=MrB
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 760 0 0 {name=MNrA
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 760 0 0 {name=MNrB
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
C {sky130_fd_pr/res_high_po.sym} 660 230 1 0 {name=RSr
W=0.35
L=24
model=res_high_po
spiceprefix=X
mult=1}
C {devices/capa.sym} 240 330 0 0 {name=CWsra
m=1
value=5f
}
C {devices/lab_pin.sym} 240 380 0 1 {name=p1 lab=vss}
C {devices/capa.sym} 960 330 0 0 {name=CWsrb
m=1
value=5f
}
C {devices/lab_pin.sym} 960 380 0 1 {name=p2 lab=vss}
C {devices/capa.sym} 600 620 0 0 {name=CWdra
m=1
value=10f
}
C {devices/lab_pin.sym} 600 670 0 1 {name=p3 lab=vss}
C {devices/capa.sym} 1400 580 0 0 {name=CWdrb
m=1
value=10f
}
C {devices/lab_pin.sym} 1400 630 0 1 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1220 120 0 1 {name=MRP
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1180 760 0 0 {name=MRM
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1580 120 0 0 {name=MRQ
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1580 760 0 0 {name=MRO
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
C {devices/capa.sym} 1280 390 0 0 {name=CWdrm
m=1
value=10f
}
C {devices/lab_pin.sym} 1280 440 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2020 120 0 0 {name=MRS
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2420 120 0 0 {name=MRD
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
C {devices/lab_pin.sym} 1980 120 0 0 {name=p6 lab=vbp}
C {devices/capa.sym} 2740 320 0 0 {name=CWup_n
m=1
value=30f
}
C {devices/lab_pin.sym} 2740 370 0 1 {name=p7 lab=vss}
C {devices/opin.sym} 2840 260 0 0 {name=p115 lab=up_n sim_pinnumber=7}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 1160 0 0 {name=MTfA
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 1160 0 0 {name=MTfB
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 1480 0 0 {name=MfA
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 1480 0 0 {name=MfB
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 1800 0 0 {name=MNfA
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 1800 0 0 {name=MNfB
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
C {sky130_fd_pr/res_high_po.sym} 660 1270 1 0 {name=RSf
W=0.35
L=24
model=res_high_po
spiceprefix=X
mult=1}
C {devices/capa.sym} 240 1370 0 0 {name=CWsfa
m=1
value=5f
}
C {devices/lab_pin.sym} 240 1420 0 1 {name=p8 lab=vss}
C {devices/capa.sym} 960 1370 0 0 {name=CWsfb
m=1
value=5f
}
C {devices/lab_pin.sym} 960 1420 0 1 {name=p9 lab=vss}
C {devices/capa.sym} 600 1660 0 0 {name=CWdfa
m=1
value=10f
}
C {devices/lab_pin.sym} 600 1710 0 1 {name=p10 lab=vss}
C {devices/capa.sym} 1400 1620 0 0 {name=CWdfb
m=1
value=10f
}
C {devices/lab_pin.sym} 1400 1670 0 1 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1220 1160 0 1 {name=MFP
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1180 1800 0 0 {name=MFM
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1580 1160 0 0 {name=MFO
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1580 1800 0 0 {name=MFQ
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
C {devices/capa.sym} 1280 1430 0 0 {name=CWdfm
m=1
value=10f
}
C {devices/lab_pin.sym} 1280 1480 0 1 {name=p12 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2020 1800 0 0 {name=MFS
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2420 1800 0 0 {name=MFD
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
C {devices/lab_pin.sym} 1980 1800 0 0 {name=p13 lab=vbn}
C {devices/capa.sym} 2740 1720 0 0 {name=CWdn
m=1
value=30f
}
C {devices/lab_pin.sym} 2740 1770 0 1 {name=p14 lab=vss}
C {devices/opin.sym} 2840 1660 0 0 {name=p116 lab=dn sim_pinnumber=8}
C {devices/ipin.sym} 200 120 0 0 {name=p111 lab=vbp sim_pinnumber=3}
C {devices/ipin.sym} 200 440 0 0 {name=p113 lab=in sim_pinnumber=5}
C {devices/lab_pin.sym} 740 440 0 0 {name=p15 lab=sense}
C {devices/lab_pin.sym} 740 120 0 0 {name=p16 lab=vbp}
C {devices/ipin.sym} 200 520 0 0 {name=p114 lab=sense sim_pinnumber=6}
C {devices/ipin.sym} 200 580 0 0 {name=p112 lab=vbn sim_pinnumber=4}
C {devices/lab_pin.sym} 340 1160 0 0 {name=p17 lab=vbp}
C {devices/lab_pin.sym} 740 1160 0 0 {name=p18 lab=vbp}
C {devices/lab_pin.sym} 340 1480 0 0 {name=p19 lab=in}
C {devices/lab_pin.sym} 740 1480 0 0 {name=p20 lab=sense}
C {devices/iopin.sym} -40 0 0 1 {name=p109 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} -40 1920 0 1 {name=p110 lab=vss sim_pinnumber=2}
