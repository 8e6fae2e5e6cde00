* bafsett drive: eight gray levels, 10 us lines
.include netlist/bafsett.spice
.include bench/dataline.spice

vdd vdd 0 pwl 0 0 10u {vdd}
ib ibias 0 pwl 0 0 10u 10u
rb ibias 0 10meg
vin src 0 pwl 0 0.3 20u 0.3
+ 20.005u 2.7 30u 2.7 30.005u 1.0 40u 1.0 40.005u 2.2 50u 2.2
+ 50.005u 0.6 60u 0.6 60.005u 2.9 70u 2.9 70.005u 1.6 80u 1.6
+ 80.005u 0.2 90u 0.2 90.005u 0.3
rin src in 1k
xdut vdd 0 ibias in out bafsett
xline out far dataline

.save v(in) v(out)

.control
set wr_singlescale
set wr_vecnames
tran 5n 100u
wrdata drive.txt v(in) v(out)
.endc
.end
