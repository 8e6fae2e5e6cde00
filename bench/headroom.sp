* bafsett headroom: saturation margin of every pair device at 0.2 V input
.include netlist/bafsett.spice
.include bench/dataline.spice

vdd vdd 0 {vdd}
ib ibias 0 10u
rb ibias 0 10meg
vin src 0 0.2
rin src in 1k
xdut vdd 0 ibias in out bafsett
xline out far dataline

.control
op
let m1 = abs(@m.xdut.xcore.xpair.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xpair.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let m2 = abs(@m.xdut.xcore.xpair.xm2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xpair.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let mra = abs(@m.xdut.xcore.xcmp.xmra.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xcmp.xmra.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let mrb = abs(@m.xdut.xcore.xcmp.xmrb.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xcmp.xmrb.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let mfa = abs(@m.xdut.xcore.xcmp.xmfa.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xcmp.xmfa.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let mfb = abs(@m.xdut.xcore.xcmp.xmfb.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xcmp.xmfb.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let m1_mv = 1e3*m1
let m2_mv = 1e3*m2
let mra_mv = 1e3*mra
let mrb_mv = 1e3*mrb
let mfa_mv = 1e3*mfa
let mfb_mv = 1e3*mfb
print m1_mv m2_mv mra_mv mrb_mv mfa_mv mfb_mv
print @m.xdut.xcore.xpair.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xcore.xpair.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xcore.xpair.xm1.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xcore.xpair.xm1.msky130_fd_pr__pfet_g5v0d10v5[vth]
print @m.xdut.xcore.xpair.xm3.msky130_fd_pr__nfet_g5v0d10v5[vgs] @m.xdut.xcore.xpair.xm3.msky130_fd_pr__nfet_g5v0d10v5[vth] @m.xdut.xcore.xpair.xm3.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xdut.xcore.xpair.xm3.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.xdut.xcore.xpair.xm1.msky130_fd_pr__pfet_g5v0d10v5[gm]
print @m.xdut.xcore.xpair.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]

* comparator tails at the top of the range
let vtop = v(vdd) - 1.6
alter vin dc=$&vtop
op
let tra_top_mv = 1e3*(abs(@m.xdut.xcore.xcmp.xmtra.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xcmp.xmtra.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
let trb_top_mv = 1e3*(abs(@m.xdut.xcore.xcmp.xmtrb.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xcmp.xmtrb.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
let tfa_top_mv = 1e3*(abs(@m.xdut.xcore.xcmp.xmtfa.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xcmp.xmtfa.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
let tfb_top_mv = 1e3*(abs(@m.xdut.xcore.xcmp.xmtfb.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xcmp.xmtfb.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
print tra_top_mv trb_top_mv tfa_top_mv tfb_top_mv
.endc
.end
