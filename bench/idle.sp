* bafsett idle: supply ramp with the input present, then five settled levels both ways
.include netlist/bafsett.spice
.include bench/dataline.spice

vdd vdd 0 pwl 0 0 20u {vdd}
ib ibias 0 pwl 0 0 20u 10u
rb ibias 0 10meg
vin src 0 pwl 0 2.5 40u 2.5
+ 40.005u 0.2 60u 0.2 60.005u 1.0 80u 1.0 80.005u 1.8 100u 1.8 100.005u 2.5
+ 120u 2.5 120.005u 2.9 140u 2.9 140.005u 2.5 160u 2.5 160.005u 1.8 180u 1.8
+ 180.005u 1.0 200u 1.0 200.005u 0.2
rin src in 1k
xdut vdd 0 ibias in out bafsett
xline out far dataline

.save v(in) v(out) i(vdd) @m.xdut.xcore.xaux.xmap.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcore.xaux.xman.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xcore.xout.xmlc.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcore.xout.xmhc.msky130_fd_pr__nfet_g5v0d10v5[id]

.control
set wr_singlescale
set wr_vecnames
tran 10n 220u
let i_up = @m.xdut.xcore.xaux.xmap.msky130_fd_pr__pfet_g5v0d10v5[id]
let i_dn = @m.xdut.xcore.xaux.xman.msky130_fd_pr__nfet_g5v0d10v5[id]
let i_low = @m.xdut.xcore.xout.xmlc.msky130_fd_pr__pfet_g5v0d10v5[id]
let i_high = @m.xdut.xcore.xout.xmhc.msky130_fd_pr__nfet_g5v0d10v5[id]
wrdata idle.txt v(in) v(out) i(vdd) i_up i_dn i_low i_high
.endc
.end
