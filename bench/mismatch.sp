* bafsett mismatch: supply ramp with the input at 2.5 V, one sample a run
.include netlist/bafsett.spice
.include bench/dataline.spice

vdd vdd 0 pwl 0 0 10u {vdd}
ib ibias 0 pwl 0 0 10u 10u
rb ibias 0 10meg
vin src 0 2.5
rin src in 1k
xdut vdd 0 ibias in out bafsett
xline out far dataline

.save v(in) v(out) @m.xdut.xcore.xaux.xmap.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcore.xaux.xman.msky130_fd_pr__nfet_g5v0d10v5[id]

.control
tran 10n 40u
let i_up = abs(@m.xdut.xcore.xaux.xmap.msky130_fd_pr__pfet_g5v0d10v5[id])
let i_dn = abs(@m.xdut.xcore.xaux.xman.msky130_fd_pr__nfet_g5v0d10v5[id])
meas tran vout find v(out) at=39.9u
meas tran vinp find v(in) at=39.9u
meas tran iup find i_up at=39.9u
meas tran idn find i_dn at=39.9u
let offset_mv = 1e3*(vout - vinp)
let aux_ua = 1e6*max(iup, idn)
print offset_mv aux_ua
.endc
.end
