* bafsett boost loop: Tian probe in the sense wire of bafsett_core, each auxiliary device at three currents
.include netlist/bafsett.spice
.include bench/dataline.spice

vdd vdd 0 {vdd}
ib ibias 0 10u
rb ibias 0 10meg
vin src 0 1.5
rin src in 1k
xdut vdd 0 ibias in inn sense out bafsett_core
xline out far dataline

* 0.5 V in the inn wire holds the main amplifier saturated as on a rising
* edge, M6 at its low clamp, for both devices; with the main loop free, M6
* would sink several milliamperes before the pull-down conducts at dc
vi inn out dc -0.5

* probe: voltage in series toward the loop's input, current into that side
vs sense out dc 0 ac 0
is 0 sense dc 0 ac 0
ipin out 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* each auxiliary device at 20 uA, 150 uA and 0.5 mA: the pin current is
* bisected, drawn from the pin for the pull-up and sourced into it for the
* pull-down, because M7 and M6 share it
set targets = ( 20u 150u 0.5m 20u 150u 0.5m )
set signs = ( 1 1 1 -1 -1 -1 )
set names = ( up_20_pm_deg up_150_pm_deg up_500_pm_deg dn_20_pm_deg dn_150_pm_deg dn_500_pm_deg )
set reach = 1m
set found = 0
set least = 180

foreach case 1 2 3 4 5 6
  set target = $targets[$case]
  set sign = $signs[$case]

  * bracket from a pin current of the other sign, where the device is off,
  * then halve the interval eleven times, to under 1 uA
  alter ipin dc=$sign*$reach
  op
  let aux = (1+$sign)/2*abs(@m.xdut.xaux.xmap.msky130_fd_pr__pfet_g5v0d10v5[id]) + (1-$sign)/2*abs(@m.xdut.xaux.xman.msky130_fd_pr__nfet_g5v0d10v5[id])
  if aux < $target
    echo case $names[$case]: the auxiliary device carries only $&aux A at $reach A of pin current, under $target
    destroy all
  else
    destroy all
    set low = -0.3m
    set high = $reach
    repeat 11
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
    ac dec 20 10k 1g
    set voltage_run = $curplot
    alter vs acmag=0
    alter is acmag=1
    ac dec 20 10k 1g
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
    echo case $names[$case]: pin current $high A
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

* the least margin, printed only when every case was read
if $found = 6
  let pm_deg = $least
  print pm_deg
end
.endc
.end
