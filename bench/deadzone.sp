* bafsett dead zone: each 1 uA edge of both comparators found on a coarse grid and bisected, bafsett_core, main loop closed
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

* comparator supply branches, settled at 1.5 V: the four tails, then the
* rising fold, push, replica and onset branches; the falling comparator
* draws from vdd through its tails alone
let tail_ua = 1e6*(@m.xdut.xcmp.xmtra.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xcmp.xmtrb.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xcmp.xmtfa.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xcmp.xmtfb.msky130_fd_pr__pfet_g5v0d10v5[id])
let rise_ua = 1e6*(@m.xdut.xcmp.xmrd.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xcmp.xmrq.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xcmp.xmrr.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xcmp.xmox.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xcmp.xmos.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xcmp.xmor.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xcmp.xmob.msky130_fd_pr__nfet_g5v0d10v5[id])
let comparators_ua = tail_ua + rise_ua
print tail_ua rise_ua comparators_ua
let vtop = v(vdd) - 1.6
set top = $&vtop
destroy $curplot

let span = 0.3
let inner = 0.2
let pitch = 20e-3
let detail = 2e-3
let resolution = 1e-3
let threshold = 1e-6
let watch = 0.1e-6
let falloff = 0.85
let size = 180

* grid of sense - in: the ends of the range, then 20 mV steps within 200 mV,
* where either edge can lie
let grid = 3 + floor(2 * inner / pitch + 0.5)
let offsets = vector(grid) * 0
let offsets[0] = -span
let index = 1
while index lt grid - 1
  let offsets[index] = -inner + (index - 1) * pitch
  let index = index + 1
end
let offsets[grid - 1] = span

* every op leaves a plot behind, so each point is copied into the constant
* plot and its own plot destroyed before anything else is assigned there
foreach level 0.2 2.5 $top
  let vin_at = vector(size) * 0
  let sense_at = vector(size) * 0
  let up_at = vector(size) * 0
  let dn_at = vector(size) * 0
  let count = 0
  alter vin dc=$level

  * coarse grid, sense rising
  while count lt grid
    alter vsense dc = $level + offsets[count]
    op
    let vin_at[count] = v(in)
    let sense_at[count] = v(sense)
    let up_at[count] = @m.xdut.xaux.xmap.msky130_fd_pr__pfet_g5v0d10v5[id]
    let dn_at[count] = @m.xdut.xaux.xman.msky130_fd_pr__nfet_g5v0d10v5[id]
    destroy $curplot
    let count = count + 1
  end

  * each edge walks the grid from its closed end: in - sense rising for the
  * pull-up (side -1), sense - in rising for the pull-down (side 1)
  foreach side -1 1
    if $side lt 0
      let index = grid - 1
      let closed = abs(up_at[index])
    else
      let index = 0
      let closed = abs(dn_at[index])
    end
    let found = 0
    let walked = 1
    let prior = 0
    if closed ge threshold
      echo deadzone: at $level V the edge of side $side lies below the range
      let walked = grid
    end
    while found eq 0 and walked lt grid
      let previous = index
      let index = index + $side
      if $side lt 0
        let before = abs(up_at[previous])
        let after = abs(up_at[index])
      else
        let before = abs(dn_at[previous])
        let after = abs(dn_at[index])
      end
      let low = $side * offsets[previous]
      let high = $side * offsets[index]
      let growth = after / (before + 1e-18)

      * the pull-up current can rise to a peak and drop back within one grid
      * step, and a peak over 1 uA is the edge; a step whose growth falls off
      * is scanned at 2 mV
      if before ge watch and (growth lt falloff * prior or growth lt 1)
        let fine = low + detail
        while found eq 0 and fine lt high - detail / 2
          alter vsense dc = $level + $side * fine
          op
          let vin_at[count] = v(in)
          let sense_at[count] = v(sense)
          let up_at[count] = @m.xdut.xaux.xmap.msky130_fd_pr__pfet_g5v0d10v5[id]
          let dn_at[count] = @m.xdut.xaux.xman.msky130_fd_pr__nfet_g5v0d10v5[id]
          destroy $curplot
          if $side lt 0
            let current = abs(up_at[count])
          else
            let current = abs(dn_at[count])
          end
          let count = count + 1
          if current ge threshold
            let found = 1
            let high = fine
          else
            let low = fine
          end
          let fine = fine + detail
        end
      end
      if after ge threshold
        let found = 1
      end
      let prior = growth
      let walked = walked + 1
    end

    * the crossing, between low and high
    if found eq 1
      while high - low gt resolution
        let middle = (low + high) / 2
        alter vsense dc = $level + $side * middle
        op
        let vin_at[count] = v(in)
        let sense_at[count] = v(sense)
        let up_at[count] = @m.xdut.xaux.xmap.msky130_fd_pr__pfet_g5v0d10v5[id]
        let dn_at[count] = @m.xdut.xaux.xman.msky130_fd_pr__nfet_g5v0d10v5[id]
        destroy $curplot
        if $side lt 0
          let current = abs(up_at[count])
        else
          let current = abs(dn_at[count])
        end
        let count = count + 1
        if current ge threshold
          let high = middle
        else
          let low = middle
        end
      end
    else
      echo deadzone: at $level V the edge of side $side was not found
    end
  end

  * only the points that ran go to the file
  let last = count - 1
  setplot new
  let point = vector(count)
  let v(in) = const.vin_at[0,last]
  let v(sense) = const.sense_at[0,last]
  let i_up = const.up_at[0,last]
  let i_dn = const.dn_at[0,last]
  wrdata deadzone_{$level}.txt v(in) v(sense) i_up i_dn
  destroy $curplot
end
.endc
.end
