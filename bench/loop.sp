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
set wr_singlescale
set wr_vecnames
op
let vtop = v(vdd) - 1.6
set top = $&vtop

* five settled levels, the handover with M6 near a fifth of its current,
* then the boost loop with 0.5 mA drawn at the pin
set levels = ( 0.2 0.5 1.5 2.8 $top 2.0 2.0 )
set far_draw = ( 0 0 0 0 0 52u 0 )
set pin_draw = ( 0 0 0 0 0 0 0.5m )
set voltage = ( vi vi vi vi vi vi vs )
set current = ( ii ii ii ii ii ii is )
set node = ( inn inn inn inn inn inn sense )
set margin = ( pm_deg pm_deg pm_deg pm_deg pm_deg pm_handover_deg boost_pm_deg )
set crossing = ( ugf_mhz ugf_mhz ugf_mhz ugf_mhz ugf_mhz handover_ugf_mhz boost_ugf_mhz )

foreach case 1 2 3 4 5 6 7
  alter vin dc=$levels[$case]
  alter idraw dc=$far_draw[$case]
  alter ipin dc=$pin_draw[$case]
  set v = $voltage[$case]
  set i = $current[$case]
  set n = $node[$case]

  alter $v acmag=1
  alter $i acmag=0
  ac dec 40 1k 1g
  set voltage_run = $curplot
  alter $v acmag=0
  alter $i acmag=1
  ac dec 40 1k 1g
  set current_run = $curplot
  alter $i acmag=0

  let ta = {$voltage_run}.{$v}#branch
  let va = {$voltage_run}.v({$n})
  let tb = {$current_run}.{$v}#branch
  let vb = {$current_run}.v({$n})
  let loopgain = -1/(1-1/(2*(ta*vb - va*tb) + va + tb))
  let mag = db(loopgain)
  let phase = 180*cph(loopgain)/pi
  meas ac fu when mag=0 fall=1
  meas ac phu find phase when mag=0 fall=1
  let {$margin[$case]} = 180 + phu
  let {$crossing[$case]} = fu/1e6
  print {$margin[$case]} {$crossing[$case]}

  * the 1.5 V level's loop gain, for the datasheet plot
  if $case = 3
    wrdata loop_gain.txt mag phase
  end
  destroy $voltage_run $current_run
end
.endc
.end
