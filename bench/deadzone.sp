* bafsett dead zone: sense swept against in on bafsett_core, main loop closed
.include netlist/bafsett.spice
.include bench/dataline.spice

vdd vdd 0 {vdd}
ib ibias 0 10u
rb ibias 0 10meg
vin src 0 1.5
rin src in 1k
vsense sense 0 1.5
xdut vdd 0 ibias in out sense out bafsett_core
xline out far dataline

.save v(vdd) v(in) v(sense) @m.xdut.xaux.xmap.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xaux.xman.msky130_fd_pr__nfet_g5v0d10v5[id]

.control
set wr_singlescale
set wr_vecnames
op

* comparator supply branches, settled at 1.5 V: tails, the rising
* replica, push mirror and standing push, the falling replica feed
let tail_ua = 1e6*(@m.xdut.xcmp.xmtra.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xcmp.xmtrb.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xcmp.xmtfa.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xcmp.xmtfb.msky130_fd_pr__pfet_g5v0d10v5[id])
let rise_ua = 1e6*(@m.xdut.xcmp.xmrd.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xcmp.xmrq.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xcmp.xmrs.msky130_fd_pr__pfet_g5v0d10v5[id])
let fall_ua = 1e6*@m.xdut.xcmp.xmfr.msky130_fd_pr__pfet_g5v0d10v5[id]
let comparators_ua = tail_ua + rise_ua + fall_ua
print tail_ua rise_ua fall_ua comparators_ua

let vtop = v(vdd) - 1.6
set top = $&vtop
foreach level 0.2 2.5 $top
  let low = $level - 0.3
  let high = $level + 0.3
  alter vin dc=$level
  dc vsense $&low $&high 2m
  let i_up = @m.xdut.xaux.xmap.msky130_fd_pr__pfet_g5v0d10v5[id]
  let i_dn = @m.xdut.xaux.xman.msky130_fd_pr__nfet_g5v0d10v5[id]
  wrdata deadzone_{$level}.txt v(in) v(sense) i_up i_dn
end
.endc
.end
