v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {low clamp: sources into o1 only when o1 falls below vrl,
so M6 keeps 2 to 5 uA while the rising boost holds o1 down} 0 -1200 0 0 0.2 0.2 {}
T {MLS 1.2 uA always, MLV 1.2 uA more through MLU
while up_n is low; no source below W=4, whose
kit bin adds 2 uA of substrate current at 4 V} -300 -1270 0 0 0.2 0.2 {}
T {replica of M6 at L=1: a fifteenth of I7's density
at 1.2 uA, clear of the loop bench's handover,
an eighth during the rising boost; lower, the
rising edge overshoots past 10 mV at ss_hot} -300 -560 0 0 0.2 0.2 {}
T {comparator tail, 1.2 uA} 460 -950 0 0 0.2 0.2 {}
T {pair compares o1 with vrl} 280 -700 0 0 0.2 0.2 {}
T {takes the excess of MLA
over MLB only} 560 -620 0 0 0.2 0.2 {}
T {x4} 975 -465 0 0 0.2 0.2 {}
T {x8, up to 37 uA into o1;
L=1 leaks 1 to 4 nA
at 4.7 V drain voltage} 1160 -950 0 0 0.2 0.2 {}
T {high clamp: sinks o1 only when o1 rises past vrh,
and only while the rising boost is on} 1540 -1200 0 0 0.2 0.2 {}
T {tail 7.2 uA, cut while up_n is high} 1760 -950 0 0 0.2 0.2 {}
T {pair compares o1 with vrh} 1570 -700 0 0 0.2 0.2 {}
T {takes the excess of MHB
over MHA only} 1865 -640 0 0 0.2 0.2 {}
T {x40 in W/L, opened by en} 2240 -620 0 0 0.2 0.2 {}
T {reference 1.2 uA, cut with the tail} 2500 -960 0 0 0.2 0.2 {}
T {replica of M6 at L=1, 0.6 of its settled density:
the clamp acts only during the boost,
so a falling edge leaves M6 free} 2400 -700 0 0 0.2 0.2 {}
T {en rises once MHX, 1/40 of the pull-up,
passes the 1.2 uA of MHZ, so an up_n
resting a little below vdd leaks nothing} 2780 -800 0 0 0.2 0.2 {}
T {class-A source, 6.3 times the bias diode;
the 5% over 6 times brings the rise at fs,
105 C and 4.5 V under 2.0 us} 3330 -1010 0 0 0.2 0.2 {}
T {W/L 12.6 times M4, so
(W/L)4/(W/L)6 = I_tail/(2 I7);
L=1 keeps the gate load on o1 small} 2920 -640 0 0 0.2 0.2 {}
T {about 10 kohm nulling resistor, above 1/gm6
at a fifth of its current; 15 kohm lets
the low clamp ring at 28 MHz} 3350 -850 0 0 0.2 0.2 {}
T {1.6 pF MIM Miller capacitor: smaller, the input
edge's tail charge kicks o1 and the pin
undershoots on a falling edge} 3600 -585 0 0 0.2 0.2 {}
T {estimated
wire load} 3075 -410 0 0 0.2 0.2 {}
T {estimated
wire load} 3515 -500 0 0 0.2 0.2 {}
T {estimated
wire load} 3995 -660 0 0 0.2 0.2 {}
T {the kit has no metal wire capacitance model,
so wire loads are plain capacitors to vss} 3460 -340 0 0 0.2 0.2 {}
T {2.4 uA held in the output
diode once en rises, so
MHC conducts before o1
reaches vrh} 1880 -870 0 0 0.2 0.2 {}
N 20 -1100 20 -1030 {lab=vdd}
N 2200 -1100 2200 -1030 {lab=vdd}
N 2200 -1000 2280 -1000 {lab=vdd}
N 2280 -1100 2280 -1000 {lab=vdd}
N 2280 -1000 2280 -900 {lab=vdd}
N 2200 -900 2280 -900 {lab=vdd}
N 2200 -970 2200 -930 {lab=#net14}
N 2200 -870 2200 -830 {lab=#net15}
N 2200 -770 2200 -720 {lab=#net7}
N 2150 -720 2200 -720 {lab=#net7}
N 2150 -720 2150 -560 {lab=#net7}
N 2200 -800 2240 -800 {lab=vss}
N 20 -1000 140 -1000 {lab=vdd}
N 140 -1100 140 -1000 {lab=vdd}
N 20 -470 20 -380 {lab=vss}
N 20 -500 140 -500 {lab=vss}
N 140 -500 140 -380 {lab=vss}
N -60 -1000 -20 -1000 {lab=vbp}
N -320 -960 -200 -960 {lab=vbp}
N -200 -960 -200 -900 {lab=vbp}
N -200 -900 -180 -900 {lab=vbp}
N -220 -1000 -180 -1000 {lab=up_n}
N -140 -1100 -140 -1030 {lab=vdd}
N -140 -1000 -100 -1000 {lab=vdd}
N -100 -1100 -100 -1000 {lab=vdd}
N -140 -970 -140 -930 {lab=#net12}
N -140 -900 -100 -900 {lab=vdd}
N -100 -1000 -100 -900 {lab=vdd}
N -140 -870 -140 -760 {lab=vrl}
N -140 -760 20 -760 {lab=vrl}
N 20 -970 20 -760 {lab=vrl}
N 20 -760 20 -560 {lab=vrl}
N 20 -560 20 -530 {lab=vrl}
N -60 -560 20 -560 {lab=vrl}
N -60 -560 -60 -500 {lab=vrl}
N -60 -500 -20 -500 {lab=vrl}
N 20 -760 120 -760 {lab=vrl}
N 120 -760 220 -760 {lab=vrl}
N 440 -1100 440 -1030 {lab=vdd}
N 440 -1000 560 -1000 {lab=vdd}
N 560 -1100 560 -1000 {lab=vdd}
N 360 -1000 400 -1000 {lab=vbp}
N 440 -970 440 -840 {lab=#net1}
N 260 -840 260 -790 {lab=#net1}
N 260 -760 380 -760 {lab=#net1}
N 380 -840 380 -760 {lab=#net1}
N 540 -840 540 -790 {lab=#net1}
N 540 -760 660 -760 {lab=#net1}
N 660 -840 660 -760 {lab=#net1}
N 260 -840 380 -840 {lab=#net1}
N 380 -840 440 -840 {lab=#net1}
N 440 -840 540 -840 {lab=#net1}
N 540 -840 660 -840 {lab=#net1}
N 460 -760 500 -760 {lab=o1}
N 260 -730 260 -560 {lab=#net2}
N 260 -560 260 -530 {lab=#net2}
N 540 -730 540 -660 {lab=#net3}
N 540 -660 540 -530 {lab=#net3}
N 260 -470 260 -380 {lab=vss}
N 140 -500 260 -500 {lab=vss}
N 260 -560 340 -560 {lab=#net2}
N 340 -560 340 -500 {lab=#net2}
N 300 -500 340 -500 {lab=#net2}
N 340 -500 500 -500 {lab=#net2}
N 540 -470 540 -380 {lab=vss}
N 540 -500 660 -500 {lab=vss}
N 660 -500 660 -380 {lab=vss}
N 660 -500 780 -500 {lab=vss}
N 780 -470 780 -380 {lab=vss}
N 540 -660 780 -660 {lab=#net3}
N 780 -660 780 -560 {lab=#net3}
N 780 -560 780 -530 {lab=#net3}
N 780 -560 860 -560 {lab=#net3}
N 860 -560 860 -500 {lab=#net3}
N 820 -500 860 -500 {lab=#net3}
N 860 -500 920 -500 {lab=#net3}
N 960 -470 960 -380 {lab=vss}
N 960 -500 1080 -500 {lab=vss}
N 1080 -500 1080 -380 {lab=vss}
N 840 -1100 840 -880 {lab=vdd}
N 840 -880 960 -880 {lab=vdd}
N 960 -910 1140 -910 {lab=vdd}
N 960 -850 960 -820 {lab=#net4}
N 960 -820 960 -530 {lab=#net4}
N 960 -820 1040 -820 {lab=#net4}
N 1040 -880 1040 -820 {lab=#net4}
N 1000 -880 1040 -880 {lab=#net4}
N 1040 -880 1100 -880 {lab=#net4}
N 1260 -1100 1260 -880 {lab=vdd}
N 1140 -880 1260 -880 {lab=vdd}
N 1140 -1100 1140 -910 {lab=vdd}
N 1140 -850 1140 -800 {lab=o1}
N 1140 -800 1200 -800 {lab=o1}
N 1740 -1100 1740 -1030 {lab=vdd}
N 1740 -1000 1860 -1000 {lab=vdd}
N 1860 -1100 1860 -1000 {lab=vdd}
N 1660 -1000 1700 -1000 {lab=up_n}
N 1740 -970 1740 -930 {lab=#net10}
N 1740 -870 1740 -840 {lab=#net5}
N 1740 -900 1860 -900 {lab=vdd}
N 1860 -1000 1860 -900 {lab=vdd}
N 1660 -900 1700 -900 {lab=vbp}
N 1560 -840 1560 -790 {lab=#net5}
N 1800 -840 1800 -790 {lab=#net5}
N 1560 -760 1680 -760 {lab=#net5}
N 1680 -760 1800 -760 {lab=#net5}
N 1680 -840 1680 -760 {lab=#net5}
N 1560 -840 1680 -840 {lab=#net5}
N 1680 -840 1740 -840 {lab=#net5}
N 1740 -840 1800 -840 {lab=#net5}
N 1480 -760 1520 -760 {lab=o1}
N 1560 -730 1560 -560 {lab=#net6}
N 1560 -560 1560 -530 {lab=#net6}
N 1800 -730 1800 -660 {lab=#net7}
N 1800 -660 1800 -530 {lab=#net7}
N 1560 -470 1560 -380 {lab=vss}
N 1440 -500 1560 -500 {lab=vss}
N 1440 -500 1440 -380 {lab=vss}
N 1560 -560 1640 -560 {lab=#net6}
N 1640 -560 1640 -500 {lab=#net6}
N 1600 -500 1640 -500 {lab=#net6}
N 1640 -500 1760 -500 {lab=#net6}
N 1800 -470 1800 -380 {lab=vss}
N 1800 -500 1920 -500 {lab=vss}
N 1920 -500 1920 -380 {lab=vss}
N 1920 -500 2040 -500 {lab=vss}
N 2040 -470 2040 -380 {lab=vss}
N 1800 -660 2040 -660 {lab=#net7}
N 2040 -660 2040 -560 {lab=#net7}
N 2040 -560 2040 -530 {lab=#net7}
N 2040 -560 2120 -560 {lab=#net7}
N 2120 -560 2120 -500 {lab=#net7}
N 2080 -500 2120 -500 {lab=#net7}
N 2120 -560 2150 -560 {lab=#net7}
N 2150 -560 2180 -560 {lab=#net7}
N 2220 -600 2220 -590 {lab=o1}
N 2220 -530 2220 -470 {lab=#net13}
N 2220 -410 2220 -380 {lab=vss}
N 2220 -560 2340 -560 {lab=vss}
N 2340 -560 2340 -440 {lab=vss}
N 2340 -440 2340 -380 {lab=vss}
N 2220 -440 2340 -440 {lab=vss}
N 2140 -440 2180 -440 {lab=en}
N 2760 -1100 2760 -1030 {lab=vdd}
N 2760 -1000 2860 -1000 {lab=vdd}
N 2860 -1100 2860 -1000 {lab=vdd}
N 2680 -1000 2720 -1000 {lab=up_n}
N 2760 -970 2760 -760 {lab=en}
N 2760 -760 2760 -530 {lab=en}
N 2680 -500 2720 -500 {lab=vbn}
N 2760 -470 2760 -380 {lab=vss}
N 2760 -500 2860 -500 {lab=vss}
N 2860 -500 2860 -380 {lab=vss}
N 2220 -600 2280 -600 {lab=o1}
N 2480 -1100 2480 -1030 {lab=vdd}
N 2480 -1000 2600 -1000 {lab=vdd}
N 2600 -1100 2600 -1000 {lab=vdd}
N 2480 -470 2480 -380 {lab=vss}
N 2480 -500 2600 -500 {lab=vss}
N 2600 -500 2600 -380 {lab=vss}
N 2400 -1000 2440 -1000 {lab=up_n}
N 2480 -970 2480 -930 {lab=#net11}
N 2480 -870 2480 -760 {lab=vrh}
N 2480 -900 2600 -900 {lab=vdd}
N 2600 -1000 2600 -900 {lab=vdd}
N 2400 -900 2440 -900 {lab=vbp}
N 2480 -760 2480 -560 {lab=vrh}
N 2480 -560 2480 -530 {lab=vrh}
N 2400 -560 2480 -560 {lab=vrh}
N 2400 -560 2400 -500 {lab=vrh}
N 2400 -500 2440 -500 {lab=vrh}
N 1840 -760 2300 -760 {lab=vrh}
N 2300 -760 2480 -760 {lab=vrh}
N 3180 -1100 3180 -1030 {lab=vdd}
N 3180 -1000 3300 -1000 {lab=vdd}
N 3300 -1100 3300 -1000 {lab=vdd}
N 3180 -470 3180 -380 {lab=vss}
N 3180 -500 3300 -500 {lab=vss}
N 3300 -500 3300 -380 {lab=vss}
N 3100 -1000 3140 -1000 {lab=vbp}
N 3180 -970 3180 -760 {lab=out}
N 3180 -760 3180 -530 {lab=out}
N 3000 -500 3060 -500 {lab=o1}
N 3060 -500 3140 -500 {lab=o1}
N 3180 -760 3420 -760 {lab=out}
N 3420 -760 3980 -760 {lab=out}
N 3980 -760 4120 -760 {lab=out}
N 3420 -760 3420 -690 {lab=out}
N 3360 -660 3400 -660 {lab=vss}
N 3360 -660 3360 -380 {lab=vss}
N 3420 -630 3420 -600 {lab=#net8}
N 3420 -600 3500 -600 {lab=#net8}
N 3500 -600 3600 -600 {lab=#net8}
N 3600 -630 3600 -600 {lab=#net8}
N 3600 -710 3600 -690 {lab=o1}
N 3600 -710 3660 -710 {lab=o1}
N 3060 -500 3060 -470 {lab=o1}
N 3060 -410 3060 -380 {lab=vss}
N 3500 -600 3500 -570 {lab=#net8}
N 3500 -510 3500 -380 {lab=vss}
N 3980 -760 3980 -730 {lab=out}
N 3980 -670 3980 -380 {lab=vss}
N -320 -1100 -140 -1100 {lab=vdd}
N -140 -1100 -100 -1100 {lab=vdd}
N -100 -1100 20 -1100 {lab=vdd}
N 20 -1100 140 -1100 {lab=vdd}
N 140 -1100 440 -1100 {lab=vdd}
N 440 -1100 560 -1100 {lab=vdd}
N 560 -1100 840 -1100 {lab=vdd}
N 840 -1100 960 -1100 {lab=vdd}
N 960 -1100 1140 -1100 {lab=vdd}
N 1140 -1100 1260 -1100 {lab=vdd}
N 1260 -1100 1740 -1100 {lab=vdd}
N 1740 -1100 1860 -1100 {lab=vdd}
N 1860 -1100 2200 -1100 {lab=vdd}
N 2200 -1100 2280 -1100 {lab=vdd}
N 2280 -1100 2480 -1100 {lab=vdd}
N 2480 -1100 2600 -1100 {lab=vdd}
N 2600 -1100 2760 -1100 {lab=vdd}
N 2760 -1100 2860 -1100 {lab=vdd}
N 2860 -1100 3180 -1100 {lab=vdd}
N 3180 -1100 3300 -1100 {lab=vdd}
N -320 -380 20 -380 {lab=vss}
N 20 -380 140 -380 {lab=vss}
N 140 -380 260 -380 {lab=vss}
N 260 -380 540 -380 {lab=vss}
N 540 -380 660 -380 {lab=vss}
N 660 -380 780 -380 {lab=vss}
N 780 -380 960 -380 {lab=vss}
N 960 -380 1080 -380 {lab=vss}
N 1080 -380 1440 -380 {lab=vss}
N 1440 -380 1560 -380 {lab=vss}
N 1560 -380 1800 -380 {lab=vss}
N 1800 -380 1920 -380 {lab=vss}
N 1920 -380 2040 -380 {lab=vss}
N 2040 -380 2220 -380 {lab=vss}
N 2220 -380 2340 -380 {lab=vss}
N 2340 -380 2480 -380 {lab=vss}
N 2480 -380 2600 -380 {lab=vss}
N 2600 -380 2760 -380 {lab=vss}
N 2760 -380 2860 -380 {lab=vss}
N 2860 -380 3060 -380 {lab=vss}
N 3060 -380 3180 -380 {lab=vss}
N 3180 -380 3300 -380 {lab=vss}
N 3300 -380 3360 -380 {lab=vss}
N 3360 -380 3500 -380 {lab=vss}
N 3500 -380 3980 -380 {lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -1000 0 0 {name=MLS
L=2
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -160 -900 0 0 {name=MLV
L=2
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -500 0 0 {name=MR6
L=1
W=50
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 -1000 0 0 {name=MLT
L=2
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 -760 0 0 {name=MLA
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 -760 0 0 {name=MLB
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -500 0 1 {name=MLE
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 -500 0 0 {name=MLM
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 -500 0 1 {name=MLD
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 -500 0 0 {name=MLF
L=1
W=8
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 980 -880 0 1 {name=MLP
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 -880 0 0 {name=MLC
L=1
W=32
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2460 -900 0 0 {name=MHS
L=2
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2460 -1000 0 0 {name=MHF
L=0.5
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2740 -1000 0 0 {name=MHX
L=0.5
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -160 -1000 0 0 {name=MLU
L=0.5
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2460 -500 0 0 {name=MHR
L=1
W=5.4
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1720 -900 0 0 {name=MHT
L=2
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1720 -1000 0 0 {name=MHG
L=0.5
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1540 -760 0 0 {name=MHA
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 -760 0 1 {name=MHB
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1580 -500 0 1 {name=MHD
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1780 -500 0 0 {name=MHM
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2060 -500 0 1 {name=MHE
L=1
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 -560 0 0 {name=MHC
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2740 -500 0 0 {name=MHZ
L=8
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 -440 0 0 {name=MHY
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2180 -800 0 0 {name=MHN
L=0.5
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2180 -1000 0 0 {name=MHW
L=0.5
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2180 -900 0 0 {name=MHK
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3160 -1000 0 0 {name=M7
L=2
W=252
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3160 -500 0 0 {name=M6
L=1
W=201.6
nf=8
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 -660 0 0 {name=CC model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 3420 -660 0 0 {name=RZ
W=0.35
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/capa.sym} 3980 -700 0 0 {name=CWout
m=1
value=50f}
C {devices/capa.sym} 3060 -440 0 0 {name=CWo1
m=1
value=10f}
C {devices/capa.sym} 3500 -540 0 0 {name=CWcz
m=1
value=5f}
C {devices/iopin.sym} -320 -1100 0 1 {name=p114 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} -320 -380 0 1 {name=p115 lab=vss sim_pinnumber=2}
C {devices/ipin.sym} -320 -960 0 0 {name=p116 lab=vbp sim_pinnumber=3}
C {devices/lab_pin.sym} -60 -1000 0 0 {name=p97 lab=vbp}
C {devices/lab_pin.sym} -220 -1000 0 0 {name=p98 lab=up_n}
C {devices/ipin.sym} -320 -900 0 0 {name=p117 lab=vbn sim_pinnumber=4}
C {devices/iopin.sym} -320 -820 0 1 {name=p118 lab=o1 sim_pinnumber=5}
C {devices/ipin.sym} -320 -740 0 0 {name=p120 lab=up_n sim_pinnumber=6}
C {devices/opin.sym} 4120 -760 0 0 {name=p119 lab=out sim_pinnumber=7}
C {devices/lab_wire.sym} 120 -760 0 0 {name=p81 lab=vrl}
C {devices/lab_pin.sym} 360 -1000 0 0 {name=p82 lab=vbp}
C {devices/lab_pin.sym} 460 -760 0 0 {name=p83 lab=o1}
C {devices/lab_pin.sym} 1200 -800 0 1 {name=p84 lab=o1}
C {devices/lab_pin.sym} 1660 -1000 0 0 {name=p85 lab=up_n}
C {devices/lab_pin.sym} 1660 -900 0 0 {name=p94 lab=vbp}
C {devices/lab_pin.sym} 1480 -760 0 0 {name=p86 lab=o1}
C {devices/lab_pin.sym} 2280 -600 0 1 {name=p87 lab=o1}
C {devices/lab_pin.sym} 2400 -1000 0 0 {name=p88 lab=up_n}
C {devices/lab_pin.sym} 2400 -900 0 0 {name=p96 lab=vbp}
C {devices/lab_pin.sym} 2140 -440 0 0 {name=p99 lab=en}
C {devices/lab_pin.sym} 2160 -1000 0 0 {name=p103 lab=up_n}
C {devices/lab_pin.sym} 2160 -900 0 0 {name=p104 lab=vbp}
C {devices/lab_pin.sym} 2160 -800 0 0 {name=p105 lab=en}
C {devices/lab_pin.sym} 2240 -800 0 1 {name=p106 lab=vss}
C {devices/lab_pin.sym} 2680 -1000 0 0 {name=p100 lab=up_n}
C {devices/lab_pin.sym} 2680 -500 0 0 {name=p101 lab=vbn}
C {devices/lab_wire.sym} 2760 -760 0 0 {name=p102 lab=en}
C {devices/lab_wire.sym} 2300 -760 0 0 {name=p89 lab=vrh}
C {devices/lab_pin.sym} 3100 -1000 0 0 {name=p90 lab=vbp}
C {devices/lab_pin.sym} 3000 -500 0 0 {name=p91 lab=o1}
C {devices/lab_pin.sym} 3660 -710 0 1 {name=p92 lab=o1}
