* a drawn pair with a dummy, and one comparator, as signoff writes the cells of a bench
.subckt bafsett_input_pair vdd vss tail inp inn o1
X0 o1 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=4.64 ps=32.58 w=16 l=4
X1 d1 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=4.64 ps=32.58 w=16 l=4
X2 tail tail tail tail sky130_fd_pr__pfet_g5v0d10v5 ad=4.64 pd=32.58 as=0 ps=0 w=16 l=4
X3 d1 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=4
.ends

.subckt bafsett_comparators vdd vss vbp vbn in sense up_n dn
XMrA dra in sra sra sky130_fd_pr__pfet_g5v0d10v5 l=2 w=32 nf=2 mult=1 m=1
XMrB drb sense srb srb sky130_fd_pr__pfet_g5v0d10v5 l=2 w=32 nf=2 mult=1 m=1
XMTrA sra vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 l=8 w=200 nf=10 mult=1 m=1
XMNrA dra dra vss vss sky130_fd_pr__nfet_g5v0d10v5 l=8 w=16 nf=2 mult=1 m=1
.ends bafsett_comparators
