proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc via {x y} {
    rect via1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc track {y x1 x2} {
    rect m2 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}

proc riser {x y1 y2} {
    rect m1 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

# m1 from a diffusion strip of a unit to its middle track or tap
proc strip {x edge y {contact 1}} {
    rect m1 [expr {$x - 0.115}] $edge [expr {$x + 0.115}] $y
    if {$contact} {via $x $y}
}

# tap diffusion widened to 0.5 um, so that its hvi clears the 0.6 um minimum,
# with mcon and m1 over the li of the kit's ring
proc tap_metal {x1 y1 x2 y2 diffusion} {
    rect $diffusion [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y2 + 0.25}]
    rect m1 [expr {$x1 - 0.145}] [expr {$y1 - 0.145}] [expr {$x2 + 0.145}] [expr {$y2 + 0.145}]
    if {$x1 == $x2} {
        rect mcon [expr {$x1 - 0.085}] [expr {$y1 + 0.4}] [expr {$x2 + 0.085}] [expr {$y2 - 0.4}]
    } else {
        rect mcon [expr {$x1 + 0.4}] [expr {$y1 - 0.085}] [expr {$x2 - 0.4}] [expr {$y2 + 0.085}]
    }
}

proc ring {x1 y1 x2 y2 diffusion} {
    tap_metal $x1 $y1 $x1 $y2 $diffusion
    tap_metal $x2 $y1 $x2 $y2 $diffusion
    tap_metal $x1 $y1 $x2 $y1 $diffusion
    tap_metal $x1 $y2 $x2 $y2 $diffusion
}

# tap across the middle of an array, against latch-up (taps within 15 um)
proc middle_tap {x1 x2 y contact diffusion} {
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect $contact [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    tap_metal $x1 $y $x2 $y $diffusion
}

# one unit, gate up (dir 1) or flipped with its gate down (dir -1)
# near, pad and halfpad are read off the generated cell
proc unit {cell name x y dir near pad halfpad} {
    box ${x}um ${y}um ${x}um ${y}um
    if {$dir > 0} {getcell $cell child 0 0} else {getcell $cell v child 0 0}
    identify $name
    set edge [expr {$y - $dir * $near}]
    set padlow [expr {$y + $dir * [lindex $pad 0]}]
    set padhigh [expr {$y + $dir * [lindex $pad 1]}]
    rect m1 [expr {$x - $halfpad}] $padlow [expr {$x + $halfpad}] $padhigh
    return [list $edge $padhigh]
}

proc stub {x from to {contact 1}} {
    rect m1 [expr {$x - 0.15}] $from [expr {$x + 0.15}] $to
    if {$contact} {via $x $to}
}

cellname create bafsett_input_pair
load bafsett_input_pair

# unit cells: 16 um fingers at L = 4, as in the schematic
set pair_unit [magic::gencell_makecell sky130::sky130_fd_pr__pfet_g5v0d10v5 \
    w 16 l 4 nf 2 guard 0 topc 1 botc 0]
set pair_dummy [magic::gencell_makecell sky130::sky130_fd_pr__pfet_g5v0d10v5 \
    w 16 l 4 nf 1 guard 0 topc 1 botc 0]
set mirror_unit [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 \
    w 16 l 4 nf 1 guard 0 topc 1 botc 0]
load bafsett_input_pair

# pair: ABBA over BAAB, A = M1 (inn, d1), B = M2 (inp, o1)
# each unit is two fingers, source outside, so four units make nf = 8
# rows 23 um apart leave room for the five middle tracks and the tap
# a 10 um pitch leaves 1.13 um between diffusions
set row_offset 11.5
set columns {-15 -5 5 15}
set pattern {{A B B A} {B A A B}}

# every device is nearest its track in one row and farthest in the other
set gate_track {A {21 -22} B {22 -21}}
set drain_track {A {2 -1} B {1 -2}}
set count {A 0 B 0}
foreach row {0 1} dir {1 -1} {
    set y [expr {$dir * $row_offset}]
    foreach x $columns device [lindex $pattern $row] {
        dict incr count $device
        set name [expr {$device eq "A" ? "M1" : "M2"}]_[dict get $count $device]
        lassign [unit $pair_unit $name $x $y $dir 8.18 {8.025 8.255} 4.125] edge padhigh
        strip [expr {$x - 4.29}] $edge 0 0
        strip [expr {$x + 4.29}] $edge 0 0
        strip $x $edge [lindex [dict get $drain_track $device] $row]
        stub $x $padhigh [lindex [dict get $gate_track $device] $row]
    }

    # dummies: 1.13 um of diffusion gap, as between units, then tied to tail
    foreach x {-22.855 22.855} side {west east} {
        lassign [unit $pair_dummy dummy_p_${side}_$row $x $y $dir 8.18 {8.025 8.255} 1.98] edge padhigh
        strip [expr {$x - 2.145}] $edge 0 0
        strip [expr {$x + 2.145}] $edge 0 0
        stub $x $padhigh [expr {$dir * 23.5}] 0
    }
}

# pair tracks, each pair of nets mirrored about the centre line
track 21 -28 15.15
track -22 -28 5.15
track 22 -5.15 28
track -21 -15.15 28
track 2 -29.5 15.15
track -1 -29.5 5.15
track 1 -5.15 29.5
track -2 -15.15 29.5

# pair well and its n-tap ring, all on tail
box -26.5um -23.5um 26.5um 23.5um
sky130::mvnwell_draw
rect nwell -27.1 -24.1 27.1 24.1
ring -26.5 -23.5 26.5 23.5 mvnsd
middle_tap -26.5 26.5 0 mvnsc mvnsd

# mirror: ABBA over BAAB, A = M3 (diode), B = M4, source left, drain right
# every unit faces the same way, so the current flows alike in all of them
# its ring sits about 3 um below the pair's n-well
set mirror_y -50
set columns {-8.7 -2.9 2.9 8.7}
set drain_track {A {2 -1} B {1 -2}}
set count {A 0 B 0}
foreach row {0 1} dir {1 -1} {
    set y [expr {$mirror_y + $dir * $row_offset}]
    foreach x $columns device [lindex $pattern $row] {
        dict incr count $device
        set name [expr {$device eq "A" ? "M3" : "M4"}]_[dict get $count $device]
        lassign [unit $mirror_unit $name $x $y $dir 8.155 {8.005 8.235} 1.98] edge padhigh
        strip [expr {$x - 2.145}] $edge $mirror_y 0
        strip [expr {$x + 2.145}] $edge \
            [expr {$mirror_y + [lindex [dict get $drain_track $device] $row]}]
        stub $x $padhigh [expr {$mirror_y + $dir * 21}]
    }
    foreach x {-14.5 14.5} side {west east} {
        lassign [unit $mirror_unit dummy_n_${side}_$row $x $y $dir 8.155 {8.005 8.235} 1.98] edge padhigh
        strip [expr {$x - 2.145}] $edge $mirror_y 0
        strip [expr {$x + 2.145}] $edge $mirror_y 0
        stub $x $padhigh [expr {$mirror_y + $dir * 22.5}] 0
    }
}

# mirror tracks: gates and M3 drains on d1
track [expr {$mirror_y + 21}] -29.5 9
track [expr {$mirror_y - 21}] -29.5 9
track [expr {$mirror_y + 2}] -29.5 11
track [expr {$mirror_y - 1}] -29.5 5.2
track [expr {$mirror_y + 1}] -0.9 29.5
track [expr {$mirror_y - 2}] -6.7 29.5

# mirror p-tap ring on vss
box -18.5um [expr {$mirror_y - 22.5}]um 18.5um [expr {$mirror_y + 22.5}]um
sky130::mvsubconn_guard_draw
ring -18.5 [expr {$mirror_y - 22.5}] 18.5 [expr {$mirror_y + 22.5}] mvpsd
middle_tap -18.5 18.5 $mirror_y mvpsc mvpsd

# risers outside the rings: inn and d1 west, inp and o1 east
riser -28 -22.2 21.2
riser 28 -21.2 22.2
riser -29.5 [expr {$mirror_y - 21.2}] 2.2
riser 29.5 [expr {$mirror_y - 2.2}] 1.2
foreach {x y} [list -28 21 -28 -22 28 22 28 -21 -29.5 2 -29.5 -1 29.5 1 29.5 -2 \
        -29.5 [expr {$mirror_y + 21}] -29.5 [expr {$mirror_y - 21}] \
        -29.5 [expr {$mirror_y + 2}] -29.5 [expr {$mirror_y - 1}] \
        29.5 [expr {$mirror_y + 1}] 29.5 [expr {$mirror_y - 2}]] {
    via $x $y
}

# vdd passes over the cell with no device on it
rect m1 -30 25.5 30 26.1

# ports, in the schematic's order
set index 0
foreach {name x y} [list vdd 0 25.8 vss -18.5 [expr {$mirror_y - 22.5}] tail -26.5 23.5 \
        inp 28 0 inn -28 0 o1 29.5 -20] {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c m1
    port make [incr index]
}

select top cell
file mkdir build/layout
gds write build/layout/bafsett_input_pair.gds
quit -noprompt
