v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {split tails, 1.1 uA each;
L=11 for matching} 440 40 0 0 0.2 0.2 {}
T {pair, PMOS for inputs
down to 0.2 V; L=2 keeps
the source poles above the
boost loop crossover} 440 330 0 0 0.2 0.2 {}
T {degeneration sets the edge
and the linear range} 470 170 0 0 0.2 0.2 {}
T {50 kohm under each mirror
side: 55 mV of degeneration
matches the mirrors and keeps
the pair 50 mV in saturation
at 0.2 V, fs, 105 C; L=1 keeps
the mirror poles above the
boost loop crossover} 440 870 0 0 0.2 0.2 {}
T {folds the in side
into MRD, x2 (RDM
is twice as wide)} 1240 780 0 0 0.2 0.2 {}
T {fold diode, 1 um fingers; 0.2 V
of degeneration in RPD and RPQ
keeps the fold's mismatch off
the edge} 1280 40 0 0 0.2 0.2 {}
T {pulls twice the
sense-side current} 1640 780 0 0 0.2 0.2 {}
T {pushes 10.5/6 of the fold:
the extra 0.75 is the rising
offset and tracks the tails;
its width keeps the least edge of
30 samples above 60 mV at ff_cold} 1640 160 0 0 0.2 0.2 {}
T {replica of the pull-up, 1/190
of MAP with 190 times its
degeneration, so the slope stays
under 5 mS at ff_cold; W=4.2, L=4
matches MAP in weak inversion.
It takes
only the excess of the pull, so
up_n sits at vdd when settled} 2160 20 0 0 0.2 0.2 {}
T {with the gate of MAP, the
dominant pole of the boost loop} 2060 420 0 0 0.2 0.2 {}
T {split tails, 1.1 uA each} 440 1080 0 0 0.2 0.2 {}
T {degeneration sets
most of the edge} 470 1210 0 0 0.2 0.2 {}
T {sense-side diode and its
mirror, degenerated alike} 840 1910 0 0 0.2 0.2 {}
T {onset: set while a copy of the
replica current exceeds about
3 uA from vbn, so only for a drive
far past the edge} 2560 300 0 0 0.2 0.2 {}
T {one finger of MAP: ends the
onset once MAP conducts} 2880 260 0 0 0.2 0.2 {}
T {about 40 uA, steered out of
up_n only while up_n is above
the gate of MOR} 3120 800 0 0 0.2 0.2 {}
T {MAP's gate level for
about 100 uA} 3440 260 0 0 0.2 0.2 {}
T {the kit has no metal wire capacitance model,\nso wire loads are plain capacitors to vss} 0 2000 0 0 0.3 0.3 {}
N 400 0 400 90 {lab=vdd}
N 400 120 480 120 {lab=vdd}
N 480 0 480 120 {lab=vdd}
N 400 150 400 370 {lab=sra}
N 400 400 460 400 {lab=sra}
N 460 330 460 400 {lab=sra}
N 400 330 460 330 {lab=sra}
N 800 0 800 90 {lab=vdd}
N 800 120 880 120 {lab=vdd}
N 880 0 880 120 {lab=vdd}
N 800 150 800 370 {lab=srb}
N 800 400 860 400 {lab=srb}
N 860 330 860 400 {lab=srb}
N 800 330 860 330 {lab=srb}
N 400 230 570 230 {lab=sra}
N 630 230 800 230 {lab=srb}
N 600 170 600 210 {lab=vss}
N 340 120 360 120 {lab=vbp}
N 740 120 760 120 {lab=vbp}
N 340 400 360 400 {lab=in}
N 740 400 760 400 {lab=sense}
N 240 270 400 270 {lab=sra}
N 240 270 240 300 {lab=sra}
N 240 360 240 380 {lab=vss}
N 960 270 800 270 {lab=srb}
N 960 270 960 300 {lab=srb}
N 960 360 960 380 {lab=vss}
N 400 430 400 710 {lab=dra}
N 400 770 400 800 {lab=ea}
N 360 830 380 830 {lab=vss}
N 400 860 400 900 {lab=vss}
N 400 740 460 740 {lab=vss}
N 460 740 460 900 {lab=vss}
N 340 740 360 740 {lab=dra}
N 340 640 340 740 {lab=dra}
N 340 640 400 640 {lab=dra}
N 800 430 800 710 {lab=drb}
N 800 770 800 800 {lab=eb}
N 760 830 780 830 {lab=vss}
N 800 860 800 900 {lab=vss}
N 800 740 860 740 {lab=vss}
N 860 740 860 900 {lab=vss}
N 740 740 760 740 {lab=drb}
N 740 640 740 740 {lab=drb}
N 740 640 800 640 {lab=drb}
N 400 560 1140 560 {lab=dra}
N 1140 560 1140 740 {lab=dra}
N 1140 740 1160 740 {lab=dra}
N 1200 770 1200 800 {lab=enm}
N 1160 830 1180 830 {lab=vss}
N 1200 860 1200 900 {lab=vss}
N 1200 740 1260 740 {lab=vss}
N 1260 740 1260 900 {lab=vss}
N 1200 0 1200 10 {lab=vdd}
N 1160 40 1180 40 {lab=vss}
N 1200 70 1200 90 {lab=epd}
N 1120 120 1200 120 {lab=vdd}
N 1120 0 1120 120 {lab=vdd}
N 1200 150 1200 710 {lab=fold}
N 1240 120 1260 120 {lab=fold}
N 1260 120 1260 190 {lab=fold}
N 1200 190 1260 190 {lab=fold}
N 1260 120 1560 120 {lab=fold}
N 800 520 1540 520 {lab=drb}
N 1540 520 1540 740 {lab=drb}
N 1540 740 1560 740 {lab=drb}
N 1980 120 2000 120 {lab=upr}
N 1980 120 1980 190 {lab=upr}
N 1980 190 2040 190 {lab=upr}
N 1600 0 1600 10 {lab=vdd}
N 1560 40 1580 40 {lab=vss}
N 1600 70 1600 90 {lab=epq}
N 1600 120 1680 120 {lab=vdd}
N 1680 0 1680 120 {lab=vdd}
N 2040 0 2040 10 {lab=vdd}
N 2040 70 2040 90 {lab=epr}
N 2000 40 2020 40 {lab=vss}
N 2040 120 2120 120 {lab=vdd}
N 2120 0 2120 120 {lab=vdd}
N 1600 150 1600 710 {lab=upr}
N 1600 770 1600 800 {lab=eno}
N 1560 830 1580 830 {lab=vss}
N 1600 860 1600 900 {lab=vss}
N 1600 740 1660 740 {lab=vss}
N 1660 740 1660 900 {lab=vss}
N 2040 150 2040 260 {lab=upr}
N 1600 260 2040 260 {lab=upr}
N 2040 260 2110 260 {lab=upr}
N 2170 260 2240 260 {lab=up_n}
N 2220 260 2220 310 {lab=up_n}
N 2220 370 2220 390 {lab=vss}
N 2140 200 2140 240 {lab=vss}
N 400 580 520 580 {lab=dra}
N 520 580 520 590 {lab=dra}
N 520 650 520 670 {lab=vss}
N 800 580 920 580 {lab=drb}
N 920 580 920 590 {lab=drb}
N 920 650 920 670 {lab=vss}
N 1200 380 1320 380 {lab=fold}
N 1320 380 1320 390 {lab=fold}
N 1320 450 1320 470 {lab=vss}
N 1600 380 1760 380 {lab=upr}
N 1760 380 1760 390 {lab=upr}
N 1760 450 1760 470 {lab=vss}
N -40 0 2160 0 {lab=vdd}
N 400 900 2600 900 {lab=vss}
N 400 1040 400 1130 {lab=vdd}
N 400 1160 480 1160 {lab=vdd}
N 480 1040 480 1160 {lab=vdd}
N 400 1190 400 1410 {lab=sfa}
N 400 1440 460 1440 {lab=sfa}
N 460 1370 460 1440 {lab=sfa}
N 400 1370 460 1370 {lab=sfa}
N 800 1040 800 1130 {lab=vdd}
N 800 1160 880 1160 {lab=vdd}
N 880 1040 880 1160 {lab=vdd}
N 800 1190 800 1410 {lab=sfb}
N 800 1440 860 1440 {lab=sfb}
N 860 1370 860 1440 {lab=sfb}
N 800 1370 860 1370 {lab=sfb}
N 400 1270 570 1270 {lab=sfa}
N 630 1270 800 1270 {lab=sfb}
N 600 1210 600 1250 {lab=vss}
N 340 1160 360 1160 {lab=vbp}
N 740 1160 760 1160 {lab=vbp}
N 340 1440 360 1440 {lab=in}
N 740 1440 760 1440 {lab=sense}
N 240 1310 400 1310 {lab=sfa}
N 240 1310 240 1340 {lab=sfa}
N 240 1400 240 1420 {lab=vss}
N 960 1310 800 1310 {lab=sfb}
N 960 1310 960 1340 {lab=sfb}
N 960 1400 960 1420 {lab=vss}
N 0 0 0 1040 {lab=vdd}
N 2600 900 2600 1940 {lab=vss}
N -40 1940 2600 1940 {lab=vss}
N 800 1470 800 1750 {lab=dfb}
N 800 1810 800 1840 {lab=efb}
N 760 1870 780 1870 {lab=vss}
N 800 1900 800 1940 {lab=vss}
N 800 1780 860 1780 {lab=vss}
N 860 1780 860 1940 {lab=vss}
N 740 1780 760 1780 {lab=dfb}
N 740 1680 740 1780 {lab=dfb}
N 740 1680 800 1680 {lab=dfb}
N 800 1620 1540 1620 {lab=dfb}
N 1540 1620 1540 1780 {lab=dfb}
N 1540 1780 1560 1780 {lab=dfb}
N 1600 1810 1600 1840 {lab=efq}
N 1560 1870 1580 1870 {lab=vss}
N 1600 1900 1600 1940 {lab=vss}
N 1600 1780 1660 1780 {lab=vss}
N 1660 1780 1660 1940 {lab=vss}
N 1980 1780 2000 1780 {lab=vbn}
N 2040 1810 2040 1940 {lab=vss}
N 2040 1780 2100 1780 {lab=vss}
N 2100 1780 2100 1940 {lab=vss}
N 800 1620 920 1620 {lab=dfb}
N 920 1620 920 1630 {lab=dfb}
N 920 1690 920 1710 {lab=vss}
N 1760 1770 1760 1790 {lab=vss}
N 2160 0 3420 0 {lab=vdd}
N 2600 900 3420 900 {lab=vss}
N 1600 600 2420 600 {lab=upr}
N 2500 0 2500 100 {lab=vdd}
N 2500 160 2500 190 {lab=eox}
N 2480 130 2460 130 {lab=vss}
N 2500 220 2540 220 {lab=vdd}
N 2540 0 2540 220 {lab=vdd}
N 2420 220 2460 220 {lab=upr}
N 2420 220 2420 600 {lab=upr}
N 2500 250 2500 710 {lab=onp}
N 2440 740 2460 740 {lab=vbn}
N 2500 770 2500 900 {lab=vss}
N 2500 740 2540 740 {lab=vss}
N 2820 0 2820 100 {lab=vdd}
N 2820 160 2820 190 {lab=eos}
N 2800 130 2780 130 {lab=vss}
N 2820 220 2860 220 {lab=vdd}
N 2860 0 2860 220 {lab=vdd}
N 2760 220 2780 220 {lab=up_n}
N 2820 250 2820 710 {lab=onq}
N 2740 740 2780 740 {lab=onq}
N 2760 680 2760 740 {lab=onq}
N 2760 680 2820 680 {lab=onq}
N 2700 740 2660 740 {lab=vss}
N 2700 770 2700 900 {lab=vss}
N 2820 770 2820 900 {lab=vss}
N 2820 740 2860 740 {lab=vss}
N 2860 740 2860 900 {lab=vss}
N 2500 500 3040 500 {lab=onp}
N 2700 500 2700 710 {lab=onp}
N 3100 300 3100 390 {lab=up_n}
N 3040 360 3100 360 {lab=up_n}
N 3040 360 3040 420 {lab=up_n}
N 3040 420 3060 420 {lab=up_n}
N 3100 420 3140 420 {lab=vss}
N 3220 420 3180 420 {lab=vss}
N 3100 450 3220 450 {lab=ont}
N 3100 450 3100 590 {lab=ont}
N 3220 0 3220 390 {lab=vdd}
N 3040 500 3040 620 {lab=onp}
N 3040 620 3060 620 {lab=onp}
N 3100 620 3140 620 {lab=vss}
N 3100 650 3100 730 {lab=onl}
N 3040 760 3060 760 {lab=vbn}
N 3100 760 3140 760 {lab=vss}
N 3100 790 3100 900 {lab=vss}
N 3400 0 3400 100 {lab=vdd}
N 3400 160 3400 190 {lab=eor}
N 3380 130 3360 130 {lab=vss}
N 3400 220 3420 220 {lab=vdd}
N 3420 0 3420 220 {lab=vdd}
N 3340 220 3360 220 {lab=onr}
N 3340 220 3340 280 {lab=onr}
N 3340 280 3400 280 {lab=onr}
N 3400 250 3400 710 {lab=onr}
N 3260 420 3400 420 {lab=onr}
N 3340 740 3360 740 {lab=vbn}
N 3400 740 3440 740 {lab=vss}
N 3400 770 3400 900 {lab=vss}
N 2600 500 2600 530 {lab=onp}
N 2600 590 2600 610 {lab=vss}
N 2820 530 2940 530 {lab=onq}
N 2940 590 2940 610 {lab=vss}
N 3100 690 3200 690 {lab=onl}
N 3200 750 3200 770 {lab=vss}
N 3160 450 3160 480 {lab=ont}
N 3160 540 3160 560 {lab=vss}
N 3400 560 3480 560 {lab=onr}
N 3480 620 3480 640 {lab=vss}
N 100 200 140 200 {lab=vbp}
N 100 260 140 260 {lab=vbn}
N 100 480 140 480 {lab=in}
N 100 540 140 540 {lab=sense}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 120 0 0 {name=MTrA
L=11
W=28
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 120 0 0 {name=MTrB
L=11
W=28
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 400 0 0 {name=MrA
L=2
W=16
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 400 0 0 {name=MrB
L=2
W=16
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
C {sky130_fd_pr/res_high_po.sym} 600 230 1 0 {name=RSr
W=0.35
L=185
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 170 0 0 {name=l1 lab=vss}
C {devices/lab_pin.sym} 340 120 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 740 120 0 0 {name=l3 lab=vbp}
C {devices/lab_pin.sym} 340 400 0 0 {name=l4 lab=in}
C {devices/lab_pin.sym} 740 400 0 0 {name=l5 lab=sense}
C {devices/capa.sym} 240 330 0 0 {name=CWsra
m=1
value=5f
}
C {devices/lab_pin.sym} 240 380 0 0 {name=l6 lab=vss}
C {devices/capa.sym} 960 330 0 0 {name=CWsrb
m=1
value=5f
}
C {devices/lab_pin.sym} 960 380 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 740 0 0 {name=MNrA
L=1
W=4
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 740 0 0 {name=MNrB
L=1
W=4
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
C {sky130_fd_pr/res_high_po.sym} 400 830 0 0 {name=RDA
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 830 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 830 0 0 {name=RDB
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 760 830 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1180 740 0 0 {name=MRM
L=1
W=8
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
C {sky130_fd_pr/res_high_po.sym} 1200 830 0 0 {name=RDM
W=0.69
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1160 830 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1220 120 0 1 {name=MRD
L=1
W=6
nf=6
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
C {sky130_fd_pr/res_high_po.sym} 1200 40 0 0 {name=RPD
W=0.35
L=90
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1160 40 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1580 120 0 0 {name=MRQ
L=1
W=10.5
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1580 740 0 0 {name=MRO
L=1
W=8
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2020 120 0 0 {name=MRR
L=4
W=4.2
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
C {sky130_fd_pr/res_high_po.sym} 1600 40 0 0 {name=RPQ
W=0.6125
L=90
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 40 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 830 0 0 {name=RDO
W=0.69
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 830 0 0 {name=l14 lab=vss}
C {devices/opin.sym} 2240 260 0 0 {name=p7up_n lab=up_n sim_pinnumber=7}
C {sky130_fd_pr/res_high_po.sym} 2140 260 1 0 {name=RGr
W=0.35
L=400
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 2040 40 0 0 {name=RPR
W=0.35
L=69.35
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 40 0 0 {name=l39 lab=vss}
C {devices/capa.sym} 2220 340 0 0 {name=CWup_n
m=1
value=30f
}
C {devices/lab_pin.sym} 2220 390 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 2140 200 0 0 {name=l15 lab=vss}
C {devices/capa.sym} 520 620 0 0 {name=CWdra
m=1
value=5f
}
C {devices/lab_pin.sym} 520 670 0 0 {name=l16 lab=vss}
C {devices/capa.sym} 920 620 0 0 {name=CWdrb
m=1
value=5f
}
C {devices/lab_pin.sym} 920 670 0 0 {name=l17 lab=vss}
C {devices/capa.sym} 1320 420 0 0 {name=CWfold
m=1
value=5f
}
C {devices/lab_pin.sym} 1320 470 0 0 {name=l18 lab=vss}
C {devices/capa.sym} 1760 420 0 0 {name=CWupr
m=1
value=5f
}
C {devices/lab_pin.sym} 1760 470 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 1160 0 0 {name=MTfA
L=11
W=28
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 1160 0 0 {name=MTfB
L=11
W=28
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 1440 0 0 {name=MfA
L=4
W=32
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 1440 0 0 {name=MfB
L=4
W=32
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
C {devices/lab_pin.sym} 600 1210 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 340 1160 0 0 {name=l21 lab=vbp}
C {devices/lab_pin.sym} 740 1160 0 0 {name=l22 lab=vbp}
C {devices/lab_pin.sym} 340 1440 0 0 {name=l23 lab=in}
C {devices/lab_pin.sym} 740 1440 0 0 {name=l24 lab=sense}
C {devices/capa.sym} 240 1370 0 0 {name=CWsfa
m=1
value=5f
}
C {devices/lab_pin.sym} 240 1420 0 0 {name=l25 lab=vss}
C {devices/capa.sym} 960 1370 0 0 {name=CWsfb
m=1
value=5f
}
C {devices/lab_pin.sym} 960 1420 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 1780 0 0 {name=MNfB
L=4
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
C {sky130_fd_pr/res_high_po.sym} 800 1870 0 0 {name=RDFB
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 760 1870 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1560 1870 0 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} 1980 1780 0 0 {name=l29 lab=vbn}
C {devices/capa.sym} 920 1660 0 0 {name=CWdfb
m=1
value=5f
}
C {devices/lab_pin.sym} 920 1710 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 1760 1790 0 0 {name=l34 lab=vss}
C {devices/iopin.sym} -40 0 0 1 {name=p1vdd lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} -40 1940 0 1 {name=p2vss lab=vss sim_pinnumber=2}
C {devices/ipin.sym} 100 200 0 0 {name=p3vbp lab=vbp sim_pinnumber=3}
C {devices/lab_pin.sym} 140 200 0 1 {name=l35 lab=vbp}
C {devices/ipin.sym} 100 260 0 0 {name=p4vbn lab=vbn sim_pinnumber=4}
C {devices/lab_pin.sym} 140 260 0 1 {name=l36 lab=vbn}
C {devices/ipin.sym} 100 480 0 0 {name=p5in lab=in sim_pinnumber=5}
C {devices/lab_pin.sym} 140 480 0 1 {name=l37 lab=in}
C {devices/ipin.sym} 100 540 0 0 {name=p6sense lab=sense sim_pinnumber=6}
C {devices/lab_pin.sym} 140 540 0 1 {name=l38 lab=sense}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2480 220 0 0 {name=MOX
L=1
W=2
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
C {sky130_fd_pr/res_high_po.sym} 2500 130 0 0 {name=ROX
W=0.35
L=36
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2460 130 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2480 740 0 0 {name=MOT
L=8
W=5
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
C {devices/lab_pin.sym} 2440 740 0 0 {name=l42 lab=vbn}
C {devices/lab_pin.sym} 2540 740 0 1 {name=l43 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 220 0 0 {name=MOS
L=1
W=10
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
C {sky130_fd_pr/res_high_po.sym} 2820 130 0 0 {name=ROS
W=0.35
L=7.3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2780 130 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 2760 220 0 0 {name=l45 lab=up_n}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2720 740 0 1 {name=MOM
L=1
W=8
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 740 0 0 {name=MOD
L=1
W=2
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
C {devices/lab_pin.sym} 2660 740 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3080 420 0 0 {name=MOA
L=0.5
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3240 420 0 1 {name=MOB
L=0.5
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3080 620 0 0 {name=MON
L=0.5
W=1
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3080 760 0 0 {name=MOL
L=1
W=6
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
C {devices/lab_pin.sym} 3100 300 0 1 {name=l47 lab=up_n}
C {devices/lab_pin.sym} 3140 420 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 3180 420 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 3140 620 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 3140 760 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 3040 760 0 0 {name=l52 lab=vbn}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3380 220 0 0 {name=MOR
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 3400 130 0 0 {name=ROR
W=0.35
L=73
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3360 130 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3380 740 0 0 {name=MOF
L=8
W=0.8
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
C {devices/lab_pin.sym} 3340 740 0 0 {name=l54 lab=vbn}
C {devices/lab_pin.sym} 3440 740 0 1 {name=l55 lab=vss}
C {devices/capa.sym} 2600 560 0 0 {name=CWonp
m=1
value=5f
}
C {devices/lab_pin.sym} 2600 610 0 0 {name=l56 lab=vss}
C {devices/capa.sym} 2940 560 0 0 {name=CWonq
m=1
value=5f
}
C {devices/lab_pin.sym} 2940 610 0 0 {name=l57 lab=vss}
C {devices/capa.sym} 3200 720 0 0 {name=CWonl
m=1
value=5f
}
C {devices/lab_pin.sym} 3200 770 0 0 {name=l58 lab=vss}
C {devices/capa.sym} 3160 510 0 0 {name=CWont
m=1
value=5f
}
C {devices/lab_pin.sym} 3160 560 0 0 {name=l59 lab=vss}
C {devices/capa.sym} 3480 590 0 0 {name=CWonr
m=1
value=5f
}
C {devices/lab_pin.sym} 3480 640 0 0 {name=l60 lab=vss}
N 400 1470 400 1560 {lab=dnr}
N 400 1560 1600 1560 {lab=dnr}
N 2040 1660 2040 1750 {lab=dnr}
N 1600 1660 2040 1660 {lab=dnr}
C {sky130_fd_pr/res_high_po.sym} 600 1270 1 0 {name=RSf
W=0.35
L=180
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1580 1780 0 0 {name=MFQ
L=4
W=24.8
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
C {sky130_fd_pr/res_high_po.sym} 1600 1870 0 0 {name=RDFQ
W=0.35
L=32.3
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2020 1780 0 0 {name=MFS
L=20
W=1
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
N 0 1040 900 1040 {lab=vdd}
N 140 1310 240 1310 {lab=sfa}
N 140 1310 140 1340 {lab=sfa}
N 140 1400 140 1420 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 1370 0 0 {name=COf
W=7
L=7
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 140 1420 0 0 {name=l39 lab=vss}
T {onset: a falling step\nof in draws this charge\nthrough MfA into dnr} 20 1480 0 0 0.2 0.2 {}
N 1600 1560 1600 1750 {lab=dnr}
N 1600 1700 1760 1700 {lab=dnr}
N 1760 1700 1760 1710 {lab=dnr}
C {devices/capa.sym} 1760 1740 0 0 {name=CWdnr
m=1
value=30f
}
N 2040 1660 2360 1660 {lab=dnr}
N 2360 1420 2360 1660 {lab=dnr}
N 2360 1660 2360 1700 {lab=dnr}
N 2360 1700 2360 1750 {lab=dnr}
N 2300 1700 2360 1700 {lab=dnr}
N 2300 1700 2300 1780 {lab=dnr}
N 2300 1780 2320 1780 {lab=dnr}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2340 1780 0 0 {name=MFD
L=2.35
W=0.42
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
N 2360 1780 2380 1780 {lab=vss}
C {devices/lab_pin.sym} 2380 1780 2 0 {name=l30 lab=vss}
N 2360 1810 2360 1825 {lab=edr}
N 2360 1825 2360 1840 {lab=edr}
C {sky130_fd_pr/res_high_po.sym} 2360 1870 0 0 {name=RDD
W=0.35
L=33
model=res_high_po
spiceprefix=X
mult=1}
N 2320 1870 2340 1870 {lab=vss}
C {devices/lab_pin.sym} 2320 1870 0 0 {name=l33 lab=vss}
N 2360 1900 2360 1940 {lab=vss}
N 2360 1825 2460 1825 {lab=edr}
C {devices/capa.sym} 2460 1855 0 0 {name=CWedr
m=1
value=5f
}
N 2460 1885 2460 1940 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2360 1390 0 0 {name=RGf
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
N 2320 1390 2340 1390 {lab=vss}
C {devices/lab_pin.sym} 2320 1390 0 0 {name=l31 lab=vss}
N 2360 1300 2360 1360 {lab=dn}
N 2360 1300 2420 1300 {lab=dn}
N 2420 1300 2480 1300 {lab=dn}
C {devices/opin.sym} 2480 1300 0 0 {name=p8dn lab=dn sim_pinnumber=8}
N 2420 1300 2420 1310 {lab=dn}
C {devices/capa.sym} 2420 1340 0 0 {name=CWdn
m=1
value=30f
}
N 2420 1370 2420 1380 {lab=vss}
C {devices/lab_pin.sym} 2420 1380 0 0 {name=l40 lab=vss}
T {pair; the in side feeds\nthe replica node dnr} 440 1370 0 0 0.2 0.2 {}
T {pulls 1.55 times the sense-side\ncurrent out of dnr: the extra\n0.55 is the falling offset and\ntracks the tails; RDFQ is 1/1.55\nof RDFB} 1640 1890 0 0 0.2 0.2 {}
T {standing pull, 0.2 uA:\nholds dnr low while\nthe pair is starved} 2060 1820 0 0 0.2 0.2 {}
T {replica of MAN at 1/537:\nW/L 0.42/2.35 against\n96/1 and RDD 537 times\nRSN, so the limit is 537\ntimes the steered current} 2060 1530 0 0 0.2 0.2 {}
T {56 kohm keeps the onset\ncharge on the MAN gate\nand sets its RC pole} 2060 1330 0 0 0.2 0.2 {}
