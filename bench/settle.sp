* bafsett settle: 0.5 V to 2.8 V and back into the data line
.include netlist/bafsett.spice
.include bench/dataline.spice

vdd vdd 0 pwl 0 0 2u {vdd}
ib ibias 0 pwl 0 0 2u 10u
rb ibias 0 10meg
vin src 0 pwl 0 0.5 20u 0.5 20.005u 2.8 35u 2.8 35.005u 0.5
rin src in 1k
xdut vdd 0 ibias in out bafsett
xline out far dataline

.save v(in) v(out) v(far) v(xdut.xcore.o1) @m.xdut.xcore.xaux.xmap.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcore.xaux.xman.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xcore.xout.xm6.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xdut.xcore.xout.xm7.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcore.xout.xmlc.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcore.xout.xmhc.msky130_fd_pr__nfet_g5v0d10v5[id]

.control
set wr_singlescale
set wr_vecnames
tran 2n 50u
let i_up = abs(@m.xdut.xcore.xaux.xmap.msky130_fd_pr__pfet_g5v0d10v5[id])
let i_dn = abs(@m.xdut.xcore.xaux.xman.msky130_fd_pr__nfet_g5v0d10v5[id])
let i_m6 = abs(@m.xdut.xcore.xout.xm6.msky130_fd_pr__nfet_g5v0d10v5[id])
let i_m7 = abs(@m.xdut.xcore.xout.xm7.msky130_fd_pr__pfet_g5v0d10v5[id])
let i_low = abs(@m.xdut.xcore.xout.xmlc.msky130_fd_pr__pfet_g5v0d10v5[id])
let i_high = abs(@m.xdut.xcore.xout.xmhc.msky130_fd_pr__nfet_g5v0d10v5[id])
let o1 = v(xdut.xcore.o1)
wrdata settle.txt v(in) v(out) far o1 i_up i_dn i_m6 i_m7 i_low i_high

* opposite device during each edge
meas tran dn_on_rise max i_dn from=20u to=35u
meas tran up_on_fall max i_up from=35u to=50u
let overlap_ua = 1e6*max(dn_on_rise, up_on_fall)
print overlap_ua
.endc
.end
