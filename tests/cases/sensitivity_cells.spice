* two leaves with known sizes, as signoff writes the cells of a bench
.subckt bafsett_input_pair vdd vss tail inp inn o1
XM1 d1 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 l=4 w=36 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XM3 d1 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 l=4.1 w=4.1 nf=1 mult=1 m=1
CWd1 d1 vss 10f m=1
.ends bafsett_input_pair

.subckt bafsett_bias vdd vss ibias vbp vbn tail
XMPD ibias ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 l=2 w=8 nf=1 mult=2 m=1
XRF ibias vbp vdd sky130_fd_pr__res_high_po w=0.35 l=5 mult=1 m=1
.ends bafsett_bias
