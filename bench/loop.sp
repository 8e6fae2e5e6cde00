* bafsett loop: Tian probe in the feedback wires of bafsett_core
.include netlist/bafsett.spice
.include bench/dataline.spice

vdd vdd 0 {vdd}
ib ibias 0 10u
rb ibias 0 10meg
vin src 0 1.5
rin src in 1k
xdut vdd 0 ibias in inn sense out bafsett_core
xline out far dataline

* probe: voltage in series toward the loop's input, current into that side
vi inn out dc 0 ac 0
ii 0 inn dc 0 ac 0
vs sense out dc 0 ac 0
is 0 sense dc 0 ac 0
idraw far 0 dc 0
ipin out 0 dc 0

.control
set num_threads=1

* main loop, settled levels
op
let vtop = v(vdd) - 1.6
foreach level 0.2 0.5 1.5 2.8 $&vtop
  alter vin dc=$level
  alter vi acmag=1
  alter ii acmag=0
  ac dec 40 1k 1g
  set p1 = $curplot
  alter vi acmag=0
  alter ii acmag=1
  ac dec 40 1k 1g
  set p2 = $curplot
  let ta = {$p1}.vi#branch
  let va = {$p1}.v(inn)
  let tb = {$p2}.vi#branch
  let vb = {$p2}.v(inn)
  let loopgain = -1/(1-1/(2*(ta*vb - va*tb) + va + tb))
  let mag = db(loopgain)
  let phase = 180*cph(loopgain)/pi
  meas ac fu when mag=0 fall=1
  meas ac phu find phase when mag=0 fall=1
  let pm_deg = 180 + phu
  let ugf_mhz = fu/1e6
  print pm_deg ugf_mhz
  destroy $p1 $p2
end
alter vi acmag=0
alter ii acmag=0

* handover: M6 near a fifth of its current
alter vin dc=2.0
alter idraw dc=128u
alter vi acmag=1
ac dec 40 1k 1g
set p1 = $curplot
alter vi acmag=0
alter ii acmag=1
ac dec 40 1k 1g
set p2 = $curplot
let ta = {$p1}.vi#branch
let va = {$p1}.v(inn)
let tb = {$p2}.vi#branch
let vb = {$p2}.v(inn)
let loopgain = -1/(1-1/(2*(ta*vb - va*tb) + va + tb))
let mag = db(loopgain)
let phase = 180*cph(loopgain)/pi
meas ac fu when mag=0 fall=1
meas ac phu find phase when mag=0 fall=1
let pm_handover_deg = 180 + phu
print pm_handover_deg
destroy $p1 $p2
alter ii acmag=0
alter idraw dc=0

* boost loop: probe in the sense wire, 0.5 mA drawn at the pin
alter ipin dc=0.5m
alter vs acmag=1
ac dec 40 1k 1g
set p1 = $curplot
alter vs acmag=0
alter is acmag=1
ac dec 40 1k 1g
set p2 = $curplot
let ta = {$p1}.vs#branch
let va = {$p1}.v(sense)
let tb = {$p2}.vs#branch
let vb = {$p2}.v(sense)
let loopgain = -1/(1-1/(2*(ta*vb - va*tb) + va + tb))
let mag = db(loopgain)
let phase = 180*cph(loopgain)/pi
meas ac fu when mag=0 fall=1
meas ac phu find phase when mag=0 fall=1
let boost_pm_deg = 180 + phu
let boost_ugf_mhz = fu/1e6
print boost_pm_deg boost_ugf_mhz
.endc
.end
