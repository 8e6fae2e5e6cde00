* bafsett boost block: comparators and auxiliary devices alone, pin into the data line
.include netlist/bafsett.spice
.include bench/dataline.spice

vdd vdd 0 {vdd}
ib ibias 0 10u
rb ibias 0 10meg
xbias vdd 0 ibias vbp vbn tail bafsett_bias
rtail tail 0 100k

* in and sense through the buffer's source impedances; the pin is held at
* its level through 100 kohm so that the line starts settled. The transient
* steps in 400 mV, past each edge, and back, with sense at 1.5 V.
vin src 0 dc 1.5 pwl 0 1.5 1u 1.5 1.005u 1.9 2u 1.9 2.005u 1.5 4u 1.5 4.005u 1.1 5u 1.1 5.005u 1.5
rin src in 1k
vsense sense_src 0 1.5
rsense sense_src sense 2k
xcmp vdd 0 vbp vbn in sense up_n dn bafsett_comparators
xaux vdd 0 up_n dn out bafsett_auxiliary
xline out far dataline
vpin pin_src 0 1.5
rpin pin_src out 100k

.save v(in) v(sense) v(out) v(up_n) v(dn) @m.xaux.xmap.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xaux.xman.msky130_fd_pr__nfet_g5v0d10v5[id]

.control
set wr_singlescale
set wr_vecnames

* current against in - sense, the pin held by a source at each level,
* far enough past each edge to reach the current limit
alter rpin r=1
foreach level 0.5 2.8
  alter vin dc=$level
  alter vpin dc=$level
  let low = $level - 0.8
  let high = $level + 0.8
  dc vsense $&low $&high 2m
  let i_up = abs(@m.xaux.xmap.msky130_fd_pr__pfet_g5v0d10v5[id])
  let i_dn = abs(@m.xaux.xman.msky130_fd_pr__nfet_g5v0d10v5[id])
  wrdata boost_dc_{$level}.txt v(in) v(sense) i_up i_dn
end

* steps past each edge and back
alter rpin r=100k
alter vin dc=1.5
alter vsense dc=1.5
alter vpin dc=1.5
tran 1n 7u
let i_up = abs(@m.xaux.xmap.msky130_fd_pr__pfet_g5v0d10v5[id])
let i_dn = abs(@m.xaux.xman.msky130_fd_pr__nfet_g5v0d10v5[id])
wrdata boost_step.txt v(in) v(sense) i_up i_dn v(up_n) v(dn)
.endc
.end
