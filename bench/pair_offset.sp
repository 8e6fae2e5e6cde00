* bafsett input pair offset: the drawn pair in unity gain through a kit-device second stage
.include bench/dataline.spice

vdd vdd 0 pwl 0 0 10u {vdd}
ib vbp 0 pwl 0 0 10u 10u
rb vbp 0 10meg
vin in 0 2.5

* fixture copied from MPD and MPT of bafsett_bias and M6, M7, CC and RZ of
* bafsett_output_stage; keep the sizes equal to those leaves when they change
xmpd vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmpt tail vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xm6 out o1 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=201.6 nf=8
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xm7 out vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=252 nf=10
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xcc o1 cz sky130_fd_pr__cap_mim_m3_1 W=28 L=28 MF=1 m=1
xrz cz out 0 sky130_fd_pr__res_high_po W=0.35 L=11 mult=1 m=1

xpair vdd 0 tail in out o1 bafsett_input_pair
xline out far dataline

.save v(in) v(out)

.control
tran 10n 40u
meas tran vout find v(out) at=39.9u
meas tran vout_early find v(out) at=35u
meas tran vinp find v(in) at=39.9u
let offset_mv = 1e3*(vout - vinp)
let drift_uv = 1e6*abs(vout - vout_early)
print offset_mv drift_uv
.endc
.end
