* bafsett offset: input swept 0.2 V to vdd - 1.6 V in 50 mV steps
.include netlist/bafsett.spice
.include bench/dataline.spice

vdd vdd 0 {vdd}
ib ibias 0 10u
rb ibias 0 10meg
vin src 0 1.5
rin src in 1k
xdut vdd 0 ibias in out bafsett
xline out far dataline

.control
set wr_singlescale
set wr_vecnames
op
let top = v(vdd) - 1.6 + 1m
dc vin 0.2 $&top 0.05
wrdata offset.txt v(in) v(out)
.endc
.end
