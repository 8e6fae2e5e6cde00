* bafsett power-up: supply ramped over 200 us with 0.2 V at the input
.include netlist/bafsett.spice
.include bench/dataline.spice

vdd vdd 0 pwl 0 0 200u {vdd}
ib ibias 0 pwl 0 0 200u 10u
rb ibias 0 10meg
vin src 0 0.2
rin src in 1k
xdut vdd 0 ibias in out bafsett
xline out far dataline

.save v(vdd) v(in) v(out)

.control
set wr_singlescale
set wr_vecnames
tran 50n 260u
wrdata powerup.txt v(vdd) v(in) v(out)
.endc
.end
