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

* the boost loop with the auxiliary device carrying 20 uA, 150 uA and
* 0.5 mA: the pin current is bisected, drawn from the pin for the pull-up
* and sourced into it for the pull-down. M7 and M6 share the pin current.
* 0.5 V in the inn wire holds the main amplifier saturated as on a rising
* edge, M6 at its low clamp, for both devices; with the loop free, M6 would
* sink several milliamperes before the pull-down conducts at dc.
alter vin dc=1.5
alter idraw dc=0
alter vi dc=-0.5
set targets = ( 20u 150u 0.5m 20u 150u 0.5m )
set signs = ( 1 1 1 -1 -1 -1 )
set names = ( boost_up_20_pm_deg boost_up_150_pm_deg boost_up_500_pm_deg boost_dn_20_pm_deg boost_dn_150_pm_deg boost_dn_500_pm_deg )
set reach = 2.5m
set found = 0
set least = 180

foreach case 1 2 3 4 5 6
  set target = $targets[$case]
  set sign = $signs[$case]

  * bracket from a pin current of the other sign, where the device is off,
  * then halve the interval twelve times, to under 1 uA
  alter ipin dc=$sign*$reach
  op
  let aux = (1+$sign)/2*abs(@m.xdut.xaux.xmap.msky130_fd_pr__pfet_g5v0d10v5[id]) + (1-$sign)/2*abs(@m.xdut.xaux.xman.msky130_fd_pr__nfet_g5v0d10v5[id])
  if aux < $target
    echo boost case $names[$case]: the auxiliary device carries only $&aux A at $reach A of pin current, under $target
    destroy all
  else
    destroy all
    set low = -1m
    set high = $reach
    repeat 12
      let middle = ($low + $high)/2
      set pin = $&middle
      alter ipin dc=$sign*$pin
      op
      let aux = (1+$sign)/2*abs(@m.xdut.xaux.xmap.msky130_fd_pr__pfet_g5v0d10v5[id]) + (1-$sign)/2*abs(@m.xdut.xaux.xman.msky130_fd_pr__nfet_g5v0d10v5[id])
      if aux < $target
        set low = $pin
      else
        set high = $pin
      end
      destroy all
    end
    alter ipin dc=$sign*$high

    alter vs acmag=1
    alter is acmag=0
    ac dec 40 1k 1g
    set voltage_run = $curplot
    alter vs acmag=0
    alter is acmag=1
    ac dec 40 1k 1g
    set current_run = $curplot
    alter is acmag=0

    let ta = {$voltage_run}.vs#branch
    let va = {$voltage_run}.v(sense)
    let tb = {$current_run}.vs#branch
    let vb = {$current_run}.v(sense)
    let loopgain = -1/(1-1/(2*(ta*vb - va*tb) + va + tb))
    let mag = db(loopgain)
    let phase = 180*cph(loopgain)/pi
    meas ac fu when mag=0 fall=1
    meas ac phu find phase when mag=0 fall=1
    let {$names[$case]} = 180 + phu
    echo boost case $names[$case]: pin current $high A
    print {$names[$case]}
    let margin = 180 + phu
    if margin < $least
      set least = $&margin
    end
    let counted = $found + 1
    set found = $&counted
    destroy $voltage_run $current_run
  end
end

* the least boost-loop margin, printed only when every case was read
if $found = 6
  let boost_pm_least_deg = $least
  print boost_pm_least_deg
end
.endc
.end
