* cells of a bench, as signoff writes them
.subckt bafsett_bias vdd vss ibias vbp vbn tail
XMPD ibias ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 l=2 w=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XRF ibias vbp vdd sky130_fd_pr__res_high_po w=0.35 l=5 mult=1 m=1
XMND vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 l=8 w=4 nf=1 mult=1 m=1
CWvbp vbp vss 50f m=1
.ends
.subckt bafsett_input_pair vdd vss tail inp inn o1
X0 o1 net1 vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=4
X1 o1 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=4.64 ps=32.58 w=16 l=4
X3 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=4.64 pd=32.58 as=74.24 ps=521.28003 w=16 l=4
C0 o1 vss 12.5f
.ends
.subckt bafsett_output_stage vdd vss vbp vbn o1 up_n out
XM7 out vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 l=2 w=250 nf=16 mult=1 m=1
XM6 out o1 vss vss sky130_fd_pr__nfet_g5v0d10v5 l=2 w=100 nf=8 mult=2 m=1
XCC o1 net8 sky130_fd_pr__cap_mim_m3_1 w=20 l=25 mf=1 m=1
XRZ net8 out vss sky130_fd_pr__res_high_po w=0.35 l=7 mult=1 m=1
.ends
.subckt bafsett_comparators vdd vss vbp vbn in sense up_n dn
XMTA net1 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 l=8 w=10 nf=1 mult=1 m=3
.ends
.subckt bafsett_auxiliary vdd vss up_n dn out
XMAP out up_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=90 nf=10 mult=1 m=1
XMAN out dn vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=30 nf=4 mult=1 m=1
.ends
