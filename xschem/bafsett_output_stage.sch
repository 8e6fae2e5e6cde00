v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {low clamp: sources into o1 only when o1 falls below vrl,
so M6 keeps a tenth to a seventh of its current in the rising handover} -140 -1250 0 0 0.2 0.2 {}
T {reference source,
one 1 uA finger} -60 -915 0 0 0.2 0.2 {}
T {replica at 1 uA, 3/4 of M4's W/L:
the density of M6 at a seventh of I7,
below the loop's handover level} -60 -655 0 0 0.2 0.2 {}
T {comparator tail, 2 uA} 240 -915 0 0 0.2 0.2 {}
T {pair compares o1 with vrl} 540 -655 0 0 0.2 0.2 {}
T {takes the excess of MLA
over MLB only} 240 -395 0 0 0.2 0.2 {}
T {x4} 840 -655 0 0 0.2 0.2 {}
T {x8, up to 64 uA into o1;
L=1 keeps its leak under 5 nA
at 4.7 V drain voltage} 1140 -915 0 0 0.2 0.2 {}
T {high clamp: sinks o1 only when o1 rises past vrh,
about 20 mV above its settled level at 0.2 V out} 1460 -1250 0 0 0.2 0.2 {}
T {reference source, 3 uA} 1540 -915 0 0 0.2 0.2 {}
T {M6's length at twice its settled density;
any lower and the fall slows to 1 us} 1540 -655 0 0 0.2 0.2 {}
T {comparator tail, 2 uA} 1840 -915 0 0 0.2 0.2 {}
T {pair compares o1 with vrh} 2140 -655 0 0 0.2 0.2 {}
T {takes the excess of MHB
over MHA only} 2440 -395 0 0 0.2 0.2 {}
T {x20, up to 40 uA from o1} 2440 -655 0 0 0.2 0.2 {}
T {class-A source, 150 fingers of the
L=4 bias diode: 160 uA mid-range,
169 uA at 0.2 V out (tt)} 3640 -915 0 0 0.2 0.2 {}
T {W/L sixteen times M4, so
(W/L)4/(W/L)6 = I_tail/(2 I7);
L=2 keeps the gate load on o1 small} 3640 -655 0 0 0.2 0.2 {}
T {1.5 pF MIM Miller capacitor, small so that
the boosted pin lifts o1 little; unity gain 5 to 14 MHz} 3340 -625 0 0 0.2 0.2 {}
T {about 6.5 kohm nulling resistor, above 1/gm6
at a fifth of its current; with the 1.5 pF CC
its zero keeps 60 degrees at every corner} 3340 -365 0 0 0.2 0.2 {}
T {estimated
wire load} 2840 -135 0 0 0.2 0.2 {}
T {estimated
wire load} 3040 -135 0 0 0.2 0.2 {}
T {estimated
wire load} 3240 -135 0 0 0.2 0.2 {}
T {the kit has no metal wire capacitance model,
so wire loads are plain capacitors to vss} 2900 -70 0 0 0.2 0.2 {}
N 20 -1060 20 -1030 {lab=vdd}
N -50 -1000 -20 -1000 {lab=vbp}
N 20 -970 20 -940 {lab=vrl}
N 20 -1000 130 -1000 {lab=vdd}
N 20 -800 20 -770 {lab=vrl}
N -50 -740 -20 -740 {lab=vrl}
N 20 -710 20 -680 {lab=vss}
N 20 -740 130 -740 {lab=vss}
N 320 -1060 320 -1030 {lab=vdd}
N 250 -1000 280 -1000 {lab=vbp}
N 320 -970 320 -940 {lab=sl}
N 320 -1000 430 -1000 {lab=vdd}
N 320 -800 320 -770 {lab=sl}
N 250 -740 280 -740 {lab=o1}
N 320 -710 320 -680 {lab=la}
N 320 -740 430 -740 {lab=sl}
N 620 -800 620 -770 {lab=sl}
N 550 -740 580 -740 {lab=vrl}
N 620 -710 620 -680 {lab=lb}
N 620 -740 730 -740 {lab=sl}
N 320 -540 320 -510 {lab=la}
N 250 -480 280 -480 {lab=la}
N 320 -450 320 -420 {lab=vss}
N 320 -480 430 -480 {lab=vss}
N 620 -540 620 -510 {lab=la}
N 550 -480 580 -480 {lab=lb}
N 620 -450 620 -420 {lab=vss}
N 620 -480 730 -480 {lab=vss}
N 920 -540 920 -510 {lab=lb}
N 850 -480 880 -480 {lab=lb}
N 920 -450 920 -420 {lab=vss}
N 920 -480 1030 -480 {lab=vss}
N 920 -800 920 -770 {lab=lp}
N 850 -740 880 -740 {lab=la}
N 920 -710 920 -680 {lab=vss}
N 920 -740 1030 -740 {lab=vss}
N 920 -1060 920 -1030 {lab=vdd}
N 850 -1000 880 -1000 {lab=lp}
N 920 -970 920 -940 {lab=lp}
N 920 -1000 1030 -1000 {lab=vdd}
N 1220 -1060 1220 -1030 {lab=vdd}
N 1150 -1000 1180 -1000 {lab=lp}
N 1220 -970 1220 -940 {lab=o1}
N 1220 -1000 1330 -1000 {lab=vdd}
N 1620 -1060 1620 -1030 {lab=vdd}
N 1550 -1000 1580 -1000 {lab=vbp}
N 1620 -970 1620 -940 {lab=vrh}
N 1620 -1000 1730 -1000 {lab=vdd}
N 1620 -800 1620 -770 {lab=vrh}
N 1550 -740 1580 -740 {lab=vrh}
N 1620 -710 1620 -680 {lab=vss}
N 1620 -740 1730 -740 {lab=vss}
N 1920 -1060 1920 -1030 {lab=vdd}
N 1850 -1000 1880 -1000 {lab=vbp}
N 1920 -970 1920 -940 {lab=sh}
N 1920 -1000 2030 -1000 {lab=vdd}
N 1920 -800 1920 -770 {lab=sh}
N 1850 -740 1880 -740 {lab=o1}
N 1920 -710 1920 -680 {lab=ha}
N 1920 -740 2030 -740 {lab=sh}
N 2220 -800 2220 -770 {lab=sh}
N 2150 -740 2180 -740 {lab=vrh}
N 2220 -710 2220 -680 {lab=hb}
N 2220 -740 2330 -740 {lab=sh}
N 1920 -540 1920 -510 {lab=ha}
N 1850 -480 1880 -480 {lab=ha}
N 1920 -450 1920 -420 {lab=vss}
N 1920 -480 2030 -480 {lab=vss}
N 2220 -540 2220 -510 {lab=hb}
N 2150 -480 2180 -480 {lab=ha}
N 2220 -450 2220 -420 {lab=vss}
N 2220 -480 2330 -480 {lab=vss}
N 2520 -540 2520 -510 {lab=hb}
N 2450 -480 2480 -480 {lab=hb}
N 2520 -450 2520 -420 {lab=vss}
N 2520 -480 2630 -480 {lab=vss}
N 2520 -800 2520 -770 {lab=o1}
N 2450 -740 2480 -740 {lab=hb}
N 2520 -710 2520 -680 {lab=vss}
N 2520 -740 2630 -740 {lab=vss}
N 3720 -1060 3720 -1030 {lab=vdd}
N 3650 -1000 3680 -1000 {lab=vbp}
N 3720 -970 3720 -940 {lab=out}
N 3720 -1000 3830 -1000 {lab=vdd}
N 3720 -800 3720 -770 {lab=out}
N 3650 -740 3680 -740 {lab=o1}
N 3720 -710 3720 -680 {lab=vss}
N 3720 -740 3830 -740 {lab=vss}
N 3400 -770 3400 -740 {lab=o1}
N 3400 -680 3400 -650 {lab=cz}
N 3400 -510 3400 -480 {lab=out}
N 3400 -420 3400 -390 {lab=cz}
N 3350 -450 3380 -450 {lab=vss}
N 2900 -280 2900 -250 {lab=out}
N 2900 -190 2900 -160 {lab=vss}
N 3100 -280 3100 -250 {lab=o1}
N 3100 -190 3100 -160 {lab=vss}
N 3300 -280 3300 -250 {lab=cz}
N 3300 -190 3300 -160 {lab=vss}
C {devices/lab_pin.sym} 20 -1060 0 1 {name=p1 lab=vdd}
C {devices/lab_pin.sym} -50 -1000 0 0 {name=p2 lab=vbp}
C {devices/lab_pin.sym} 20 -940 0 1 {name=p3 lab=vrl}
C {devices/lab_pin.sym} 130 -1000 0 1 {name=p4 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -1000 0 0 {name=MLS
L=4
W=11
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
C {devices/lab_pin.sym} 20 -800 0 1 {name=p5 lab=vrl}
C {devices/lab_pin.sym} -50 -740 0 0 {name=p6 lab=vrl}
C {devices/lab_pin.sym} 20 -680 0 1 {name=p7 lab=vss}
C {devices/lab_pin.sym} 130 -740 0 1 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -740 0 0 {name=MR6
L=4
W=48
nf=3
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
C {devices/lab_pin.sym} 320 -1060 0 1 {name=p9 lab=vdd}
C {devices/lab_pin.sym} 250 -1000 0 0 {name=p10 lab=vbp}
C {devices/lab_pin.sym} 320 -940 0 1 {name=p11 lab=sl}
C {devices/lab_pin.sym} 430 -1000 0 1 {name=p12 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -1000 0 0 {name=MLT
L=4
W=22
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
C {devices/lab_pin.sym} 320 -800 0 1 {name=p13 lab=sl}
C {devices/lab_pin.sym} 250 -740 0 0 {name=p14 lab=o1}
C {devices/lab_pin.sym} 320 -680 0 1 {name=p15 lab=la}
C {devices/lab_pin.sym} 430 -740 0 1 {name=p16 lab=sl}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -740 0 0 {name=MLA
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
C {devices/lab_pin.sym} 620 -800 0 1 {name=p17 lab=sl}
C {devices/lab_pin.sym} 550 -740 0 0 {name=p18 lab=vrl}
C {devices/lab_pin.sym} 620 -680 0 1 {name=p19 lab=lb}
C {devices/lab_pin.sym} 730 -740 0 1 {name=p20 lab=sl}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -740 0 0 {name=MLB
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
C {devices/lab_pin.sym} 320 -540 0 1 {name=p21 lab=la}
C {devices/lab_pin.sym} 250 -480 0 0 {name=p22 lab=la}
C {devices/lab_pin.sym} 320 -420 0 1 {name=p23 lab=vss}
C {devices/lab_pin.sym} 430 -480 0 1 {name=p24 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -480 0 0 {name=MLE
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
C {devices/lab_pin.sym} 620 -540 0 1 {name=p25 lab=la}
C {devices/lab_pin.sym} 550 -480 0 0 {name=p26 lab=lb}
C {devices/lab_pin.sym} 620 -420 0 1 {name=p27 lab=vss}
C {devices/lab_pin.sym} 730 -480 0 1 {name=p28 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -480 0 0 {name=MLM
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
C {devices/lab_pin.sym} 920 -540 0 1 {name=p29 lab=lb}
C {devices/lab_pin.sym} 850 -480 0 0 {name=p30 lab=lb}
C {devices/lab_pin.sym} 920 -420 0 1 {name=p31 lab=vss}
C {devices/lab_pin.sym} 1030 -480 0 1 {name=p32 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -480 0 0 {name=MLD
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
C {devices/lab_pin.sym} 920 -800 0 1 {name=p33 lab=lp}
C {devices/lab_pin.sym} 850 -740 0 0 {name=p34 lab=la}
C {devices/lab_pin.sym} 920 -680 0 1 {name=p35 lab=vss}
C {devices/lab_pin.sym} 1030 -740 0 1 {name=p36 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -740 0 0 {name=MLF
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
C {devices/lab_pin.sym} 920 -1060 0 1 {name=p37 lab=vdd}
C {devices/lab_pin.sym} 850 -1000 0 0 {name=p38 lab=lp}
C {devices/lab_pin.sym} 920 -940 0 1 {name=p39 lab=lp}
C {devices/lab_pin.sym} 1030 -1000 0 1 {name=p40 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -1000 0 0 {name=MLP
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
C {devices/lab_pin.sym} 1220 -1060 0 1 {name=p41 lab=vdd}
C {devices/lab_pin.sym} 1150 -1000 0 0 {name=p42 lab=lp}
C {devices/lab_pin.sym} 1220 -940 0 1 {name=p43 lab=o1}
C {devices/lab_pin.sym} 1330 -1000 0 1 {name=p44 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -1000 0 0 {name=MLC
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
C {devices/lab_pin.sym} 1620 -1060 0 1 {name=p45 lab=vdd}
C {devices/lab_pin.sym} 1550 -1000 0 0 {name=p46 lab=vbp}
C {devices/lab_pin.sym} 1620 -940 0 1 {name=p47 lab=vrh}
C {devices/lab_pin.sym} 1730 -1000 0 1 {name=p48 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -1000 0 0 {name=MHS
L=4
W=33
nf=3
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
C {devices/lab_pin.sym} 1620 -800 0 1 {name=p49 lab=vrh}
C {devices/lab_pin.sym} 1550 -740 0 0 {name=p50 lab=vrh}
C {devices/lab_pin.sym} 1620 -680 0 1 {name=p51 lab=vss}
C {devices/lab_pin.sym} 1730 -740 0 1 {name=p52 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -740 0 0 {name=MHR
L=2
W=4.8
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
C {devices/lab_pin.sym} 1920 -1060 0 1 {name=p53 lab=vdd}
C {devices/lab_pin.sym} 1850 -1000 0 0 {name=p54 lab=vbp}
C {devices/lab_pin.sym} 1920 -940 0 1 {name=p55 lab=sh}
C {devices/lab_pin.sym} 2030 -1000 0 1 {name=p56 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 -1000 0 0 {name=MHT
L=4
W=22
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
C {devices/lab_pin.sym} 1920 -800 0 1 {name=p57 lab=sh}
C {devices/lab_pin.sym} 1850 -740 0 0 {name=p58 lab=o1}
C {devices/lab_pin.sym} 1920 -680 0 1 {name=p59 lab=ha}
C {devices/lab_pin.sym} 2030 -740 0 1 {name=p60 lab=sh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 -740 0 0 {name=MHA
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
C {devices/lab_pin.sym} 2220 -800 0 1 {name=p61 lab=sh}
C {devices/lab_pin.sym} 2150 -740 0 0 {name=p62 lab=vrh}
C {devices/lab_pin.sym} 2220 -680 0 1 {name=p63 lab=hb}
C {devices/lab_pin.sym} 2330 -740 0 1 {name=p64 lab=sh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -740 0 0 {name=MHB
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
C {devices/lab_pin.sym} 1920 -540 0 1 {name=p65 lab=ha}
C {devices/lab_pin.sym} 1850 -480 0 0 {name=p66 lab=ha}
C {devices/lab_pin.sym} 1920 -420 0 1 {name=p67 lab=vss}
C {devices/lab_pin.sym} 2030 -480 0 1 {name=p68 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 -480 0 0 {name=MHD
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -540 0 1 {name=p69 lab=hb}
C {devices/lab_pin.sym} 2150 -480 0 0 {name=p70 lab=ha}
C {devices/lab_pin.sym} 2220 -420 0 1 {name=p71 lab=vss}
C {devices/lab_pin.sym} 2330 -480 0 1 {name=p72 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 -480 0 0 {name=MHM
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -540 0 1 {name=p73 lab=hb}
C {devices/lab_pin.sym} 2450 -480 0 0 {name=p74 lab=hb}
C {devices/lab_pin.sym} 2520 -420 0 1 {name=p75 lab=vss}
C {devices/lab_pin.sym} 2630 -480 0 1 {name=p76 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 -480 0 0 {name=MHE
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
C {devices/lab_pin.sym} 2520 -800 0 1 {name=p77 lab=o1}
C {devices/lab_pin.sym} 2450 -740 0 0 {name=p78 lab=hb}
C {devices/lab_pin.sym} 2520 -680 0 1 {name=p79 lab=vss}
C {devices/lab_pin.sym} 2630 -740 0 1 {name=p80 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 -740 0 0 {name=MHC
L=1
W=20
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
C {devices/lab_pin.sym} 3720 -1060 0 1 {name=p95 lab=vdd}
C {devices/lab_pin.sym} 3650 -1000 0 0 {name=p96 lab=vbp}
C {devices/lab_pin.sym} 3720 -940 0 1 {name=p97 lab=out}
C {devices/lab_pin.sym} 3830 -1000 0 1 {name=p98 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3700 -1000 0 0 {name=M7
L=4
W=1650
nf=150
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
C {devices/lab_pin.sym} 3720 -800 0 1 {name=p99 lab=out}
C {devices/lab_pin.sym} 3650 -740 0 0 {name=p100 lab=o1}
C {devices/lab_pin.sym} 3720 -680 0 1 {name=p101 lab=vss}
C {devices/lab_pin.sym} 3830 -740 0 1 {name=p102 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3700 -740 0 0 {name=M6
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
C {devices/lab_pin.sym} 3400 -770 0 1 {name=p103 lab=o1}
C {devices/lab_pin.sym} 3400 -650 0 1 {name=p104 lab=cz}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 -710 0 0 {name=CC model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3400 -510 0 1 {name=p105 lab=out}
C {devices/lab_pin.sym} 3400 -390 0 1 {name=p106 lab=cz}
C {devices/lab_pin.sym} 3350 -450 0 0 {name=p107 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3400 -450 0 0 {name=RZ
W=0.35
L=7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2900 -280 0 1 {name=p108 lab=out}
C {devices/lab_pin.sym} 2900 -160 0 1 {name=p109 lab=vss}
C {devices/capa.sym} 2900 -220 0 0 {name=CWout
m=1
value=50f}
C {devices/lab_pin.sym} 3100 -280 0 1 {name=p110 lab=o1}
C {devices/lab_pin.sym} 3100 -160 0 1 {name=p111 lab=vss}
C {devices/capa.sym} 3100 -220 0 0 {name=CWo1
m=1
value=10f}
C {devices/lab_pin.sym} 3300 -280 0 1 {name=p112 lab=cz}
C {devices/lab_pin.sym} 3300 -160 0 1 {name=p113 lab=vss}
C {devices/capa.sym} 3300 -220 0 0 {name=CWcz
m=1
value=5f}
C {devices/iopin.sym} -400 -1040 0 0 {name=p114 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} -400 -1000 0 0 {name=p115 lab=vss sim_pinnumber=2}
C {devices/ipin.sym} -400 -960 0 0 {name=p116 lab=vbp sim_pinnumber=3}
C {devices/ipin.sym} -400 -920 0 0 {name=p117 lab=vbn sim_pinnumber=4}
C {devices/iopin.sym} -400 -880 0 0 {name=p118 lab=o1 sim_pinnumber=5}
C {devices/opin.sym} 4100 -1040 0 0 {name=p119 lab=out sim_pinnumber=6}
