Design failures of the lean comparators
=======================================

Each entry records a failure met while designing the lean comparators and
auxiliary devices, its cause and its fix. Figures marked "scratch" come from
copies of the named decks run with trial sizes outside signoff, on top of
commit aaa7d2c. The others come from ``signoff sim`` at the commit named,
except the edge bench at e38146b, which was run as its command with the
header and cells that signoff wrote for it.

Auxiliary devices too short for their replicas
----------------------------------------------
With both auxiliary devices at L = 0.5 and replicas of the same length, the
edges moved with the pin level (scratch deadzone deck, tt): the rising edge
was 15.9 mV at 0.2 V, 48.5 mV at 2.5 V and 63.5 mV at 3.4 V, the falling
edge 120.8, 85.1 and 78.7 mV. Drain-induced barrier lowering is the cause.
The pull-up sees up to 4.8 V from source to drain at 0.2 V, its replica
diode about 0.9 V, so the pull-up reaches 1 uA with the gate well short of
the replica's level. Both auxiliary devices and both replicas were
lengthened to L = 1. The falling edge then stayed within 1 mV over the three
levels (90.3 to 91.0 mV, scratch, tt). The pull-up's edge still moves by 13
mV to 15 mV between 0.2 V and 2.8 V (boost bench, every corner, e38146b).

Weak-inversion mirrors set the edge spread
------------------------------------------
The first sheet had undegenerated L = 4 mirrors at about 1 uA. The edge
bench (scratch, tt) predicted 8.6 mV of rising and 5.8 mV of falling edge
sigma, against the 5 mV that four sigma under 20 mV allows. The push mirror
MRQ carried 31% of the rising variance, MNrB 22% and MRD 20%, the falling
mirror MFQ and its diode 28% each. In weak inversion a 1 mV threshold step
moves a mirror current by about 3%, and that error reaches the input
multiplied by the edge over the offset current. A 100 kohm resistor under
every NMOS mirror device (0.1 V of degeneration) and 30 kohm under the push
mirror and its replica brought the sigma to 4.6 mV and 2.8 mV (scratch, tt
and ff_cold). At e38146b, with the stronger falling offset, the edge bench
gives 4.8 mV and 5.0 mV at tt and 4.9 mV and 5.1 mV at ff_cold, and the 30
samples of the crossed dead-zone row at ff_cold spread by 5.2 mV and 6.3 mV.
The falling side is over the 5 mV that the plan allows, led by the falling
tail MTfB (20%), the diode MNfB (20%) and the replica MFD (18%). The
comparator pairs keep at least 110 mV of saturation margin at 0.2 V with the
degeneration in place (headroom bench, ff_hot, 17609b6).

Replica node slowed by its degeneration
---------------------------------------
Degenerating the replica MRD and the push mirror MRQ with 100 kohm at W = 11
matched them well, but the boost-loop margin fell to 18.7 degrees, against
42 degrees for the same sheet with undegenerated devices at W = 44 (scratch
loop deck, tt). The replica node then has a pole close to the loop's
crossover. The replica and push mirror are now W = 40 with 30 kohm.

First boost loop near a relay
-----------------------------
The first sheet had 240 kohm from each auxiliary gate to its replica and
about 150 kohm between the comparator sources. Its boost loop crossed at
15.8 MHz with 15.8 degrees (scratch loop deck, tt). The degeneration was
raised to about 265 kohm, and the pull-up went from W = 100, L = 0.5 to W =
130, L = 1 with 350 kohm at its gate. The margin is 46.1 degrees at tt but
32.9 degrees at ss_cold and 30.8 degrees at ff_cold (loop bench, e38146b).
At ff_hot the pull-up cannot carry the 0.5 mA at all, so the case has no
valid crossing there. A capacitor on up_n does not recover it. With 600 fF
the margin at ff_cold rose only to 43 degrees while the peak current fell
from 0.82 mA to 0.33 mA (scratch settle and loop decks). The loop gain's
phase falls by a further 60 degrees between 7 MHz and 20 MHz (scratch,
ff_cold), so poles above the gate pole set the margin.

Falling standing pull from the NMOS bias line
---------------------------------------------
The falling offset first came from a standing pull on vbn against PMOS tails
on vbp. At W = 1.3 the narrow device carried 0.56 uA at ss_hot and 0.91 uA
at ff_cold, and the falling edge ran from 94 mV to 152 mV (scratch deadzone
deck). At W = 4 and L = 20 it still went from 0.92 uA at tt to 1.05 uA at
ff_hot against tails that fell by 7%, and the falling edge grew to 123 mV at
ff_hot. Most of the falling offset now comes from the pull mirror MFQ, which
pulls 1.4 times the sense-side current, so the offset scales with the tails.
The standing pull keeps 0.4 uA for the power-up case.

Pull-down current hidden by the main loop
-----------------------------------------
In the deadzone bench the main loop holds the pin, so the current that the
pull-down can sink is what M7 and the loop source into it. The pull-down
current stopped at 60 to 115 uA past the edge at every corner, which looked
like a weak comparator. The boost bench holds the pin with a source, and
there the pull-down reaches 170 uA at 200 mV past its edge at tt and 336 uA
at ss_cold (boost bench, e38146b).

Falling undershoot from a slow pull-down gate
---------------------------------------------
With 400 kohm at the pull-down gate and about 205 kohm between the falling
comparator's sources, the pin fell to 0.388 V for a 0.5 V input at ss_cold.
The settle bench gave fall_overshoot_mv of 112 mV at ss_cold, 94 mV at
ff_cold and 48 mV at tt (commit 17609b6). The pull-down gate released about
100 ns after the pin crossed the input, while the pin fell at about 8 mV/ns.
The falling degeneration was raised to 450 um (about 460 kohm), so that the
comparator starts to release about 0.5 V before the pin arrives, and the
gate resistor was cut to 350 kohm. The undershoot is now 6.3 mV at tt, 4.2
and 4.1 mV at the hot corners, but still 44 mV at ss_cold and 46 mV at
ff_cold (settle bench, e38146b).

Rising edge narrow at ff_hot
----------------------------
The rising replica sits 55 to 70 mV of gate drive above the pull-up's 1 uA
point, and that voltage over the gate resistor is part of the rising offset
current. It grows with temperature while the resistor falls at the ff
corner, so the rising edge fell to 55.1 mV at ff_hot against 90.5 mV at tt
(deadzone bench, commit 17609b6). The rising degeneration was raised from
235 um to 260 um, which brings ff_hot to about 66 mV and widens tt to about
105 mV.

Longer pull-up
--------------
A pull-up at L = 1.5 and W = 195 um, with its replica to match, was tried
against the level dependence of the rising edge. It moved the rising edge at
ff_hot by only 2 mV, and it peaked at 0.23 to 0.42 mA with an onset of 39 to
73 ns (scratch settle deck, tt, ss_hot, ff_hot and ff_cold), so it was not
kept.

Pull-up source degeneration
---------------------------
A 500 ohm resistor under the pull-up lowers its transconductance at the 0.5
mA point of the boost loop. It also cut the pull-up's peak to 0.42 mA at
ff_cold and 0.23 mA at ss_hot (scratch settle deck), so it was not kept.

Scratch decks without the start-up file
---------------------------------------
Scratch copies of the decks first ran without signoff's ngspice start-up
file, which selects the HSPICE compatibility mode. For the same netlists
they gave a falling edge of 70.5 mV at ff_hot where the deadzone bench gave
34.6 mV (e22e28a), and edges a few millivolts apart elsewhere. The scratch
figures in the entries above come from that mode, and only the signoff
figures describe the committed sheets. Scratch runs now read the same start-
up file.

Falling edge narrow at ff_hot
-----------------------------
With 1.75 uA into the falling replica, the replica diode ran at about 1 uA,
16 times the pull-down's 1 uA density, and the pull-down gate idled only
about 0.1 V below the pull-down's 1 uA point at ff_hot. The falling edge was
34.6 mV at 3.9 V and the idle pull-down current 0.47 uA (deadzone bench,
ff_hot, e22e28a). Matching the replicas' finger width to the auxiliary
devices (10 um for the pull-up, 5 um for the pull-down) did not change it
(28.2 mV, scratch). The replica feed was cut to 1.3 uA and the pull mirror
ratio raised to 1.4, which gives 70.2 mV at ff_hot and 0.16 uA of idle
current (deadzone and idle benches, ff_hot, e38146b).

Rising edge wider than the deadzone sweep at ss_hot
---------------------------------------------------
At ss_hot the rising edge at 0.2 V input exceeds 150 mV, so the deadzone
bench's sweep of 150 mV each side of the input found no edge, and the boost
bench's 300 mV step never drove the pull-up past 70 uA (e38146b). The rising
edge runs from 68 mV at ff_hot to about 160 mV at ss_hot, a spread that no
single degeneration resistor fits into 60 mV to 150 mV. The deadzone sweep
was widened to 300 mV each side and the boost bench's step to 400 mV, so
both benches measure it. The spread itself remains.

Handover case of the loop bench
-------------------------------
The loop bench's handover case draws 128 uA at the line's end, which is 0.8
times the earlier M7. M7 now sources about 62 uA, and the case finds no
unity-gain crossing at any corner (loop bench, e22e28a). With both auxiliary
gates tied off it still finds none (scratch loop deck, tt), so the case does
not depend on the comparators. Its draw has to follow M7.

Rising mirror poles at the boost crossover
------------------------------------------
The boost loop crossed at 7.4 MHz with 33.1 degrees at ff_cold (loop bench,
bef3577). The rising comparator's NMOS mirrors (MNrA, MNrB, MRM, MRO) were
L = 4 at about 1 uA behind 100 kohm, and their gate nodes had poles close
to that crossover. At L = 2 with the same widths the margin rose to 45.0
degrees, and at L = 2 with half the widths (W = 4 for the diodes, W = 8 for
MRM and MRO) to 51.4 degrees at 9.3 MHz (scratch loop deck, ff_cold). The
onset of the pull-up fell from 40 ns to 31 ns at tt (scratch settle deck).
The second set is kept. The shorter mirrors carry about twice the threshold
sigma, which their 100 kohm of degeneration partly absorbs. The loop bench
then gives a boost margin of 65.0 degrees at tt, 66.2 at ss_hot, 52.9 at
ss_cold, 51.4 at ff_cold and 51.1 at ff_hot, where the pull-up now carries
the 0.5 mA and the crossing is valid (60c201c). The dead-zone edges moved by
less than 1 mV, and the pull-up onset is 22 ns to 41 ns at the five corners
(deadzone and settle benches, 60c201c). Over 30 samples at ff_cold the
rising edge spreads by 7.8 mV and the falling edge by 6.6 mV, and the
smallest edge is 75.6 mV (deadzone bench, 60c201c).

Pull-up current limited by the replica loop
-------------------------------------------
The push mirror MRQ copies the replica MRD, and the replica also takes the
current of the gate resistor. Solving the three branches gives a gate
resistor current of (I_M - I_O + I_S) / 2, where I_M is the current of MRM,
I_O that of MRO and I_S the standing push. At full steering I_M is zero and
I_O is 4.4 uA, so up_n settles only about 0.42 V below the replica, and the
pull-up falls back to about 200 uA once the gate transient is over. The
following attempts to raise that level were simulated with scratch copies
of the settle and loop decks (tt and ff_cold).

.. list-table::
   :header-rows: 1

   * - attempt
     - up_peak_ma (tt)
     - rise_us (tt)
     - boost_pm_deg (ff_cold)
   * - as built (bef3577)
     - 0.549
     - 2.39
     - 33.1
   * - replica MRD and MRQ at W = 20 (ratio 6.5)
     - 0.604
     - 2.32
     - 26.1
   * - same, with RSr at 420 um and MRS at W = 40
     - 0.576
     - 2.24
     - 23.4
   * - replica at W = 20 and short mirrors
     - not run
     - not run
     - 43.7
   * - short mirrors and RGr at 500 um
     - 0.578
     - 2.31
     - 32.0
   * - RGr at 250 um, long mirrors
     - 0.515
     - 2.52
     - 48.2

None of them reached 0.7 mA. The smaller replica and the larger gate
resistor raise the gain at the 0.5 mA point of the boost loop and cost
margin. The wider degeneration lowers the small-signal gain but still lost
margin, so the phase at the crossover is set by poles inside the comparator
rather than by its gain alone.

Tail current lost while the pair slews
--------------------------------------
A probe of the rising edge (scratch settle deck, tt, 60c201c) shows MrA off
and MrB at only 1.7 uA of the 2.2 uA of tail while the pin slews at about 2
V/us. Both source nodes must follow the pin, and the part of each tail that
charges them does not reach MrB. MRO then pulls about 3.6 uA, up_n sits
only 0.27 V below the replica and the pull-up gives about 200 uA, against
about 450 uA to 640 uA for a held pin at full steering (scratch DC sweep of
the comparators and auxiliary devices, tt, input at 0.5 V and 1.9 V). A
pair at L = 2 and W = 16 did not restore the tail current and removed most
of the first peak, which appears to come from the input step coupling
through the pair (up_peak_ma 0.26, scratch settle deck, tt), so it was not kept.

Steered current without a loss of margin
----------------------------------------
The following attempts add current at full steering on top of 60c201c
(scratch settle and loop decks). The pull-up peak and the rising settling
are at tt, the margin at ff_cold, where 60c201c gives 51.4 degrees.

.. list-table::
   :header-rows: 1

   * - attempt
     - up_peak_ma
     - up_charge_nc
     - rise_us
     - boost_pm_deg
   * - steered branch: MRY (2 times MNrB) against 3 uA from vbp,
       blocked by the diode MRP until steered
     - 1.22
     - 0.119
     - 2.15
     - 1.9
   * - same, 3.8 uA from vbp
     - 1.11
     - 0.103
     - 2.29
     - 6.5
   * - same, 4 times MNrB against 7.6 uA
     - 1.67
     - 0.137
     - 2.23
     - -12.8
   * - MRO at 3 times MNrB, MRS at W = 84, RSr at 290 um
     - 0.42
     - 0.050
     - 2.82
     - 55.6
   * - rising tails at W = 42 (1.65 uA each)
     - 0.77
     - 0.122
     - 2.12
     - 26.2
   * - tails at W = 42 and RGr at 250 um
     - 0.69
     - 0.111
     - 2.16
     - 34.7
   * - tails at W = 42, RSr at 360 um and MRS at W = 45
     - not run
     - not run
     - not run
     - 35.3
   * - tails at W = 42, RGr at 250 um, RSr at 360 um, MRS at W = 45
     - 0.60
     - 0.112
     - 2.43
     - 43.3
   * - same with RGr at 200 um
     - pin held high
     - pin held high
     - pin held high
     - 50.4
   * - tails at W = 42, mirrors at L = 1 (W = 2 and 4)
     - not run
     - not run
     - not run
     - 36.2
   * - same with RGr at 250 um
     - not run
     - not run
     - not run
     - 43.9

The steered branch is active at the 0.5 mA point of the loop bench, which is
close to full steering, so it adds its whole gain to the loop. The wider
tails raise the peak to 0.77 mA at tt and 0.63 mA at ss_hot (0.110 nC, 2.26
us at ss_hot), but they cross the boost loop at 12.5 MHz and narrow the
rising edge to 65.7 mV at tt and 19.7 mV at ff_hot (scratch deadzone deck).
The likely cause of the narrow edge is the replica, which then runs at about
2.3 uA, so the pull-up's 1 uA point lies further from it and uses up more of
the offset that MRS provides. Each step that brings the margin back lowers
the idle offset of the rising comparator as well. With RGr at 250 um the
falling edge slowed to 0.60 us with 14.5 mV of undershoot, and with RGr at
200 um and MRS at W = 45 the pull-up stayed on and held the pin 67 mV above
the input. None of them was kept. The wider tails will need a pole inside
the comparator moved, not only a lower gain, before they can be used.
Mirrors at L = 1 alone give 54.3 degrees at ff_cold and 56.1 degrees at
ss_cold (scratch loop deck), a smaller step than from L = 4 to L = 2, so
most of the remaining phase probably comes from the replica node and the
pull-up gate.

Short mirrors with a smaller replica
------------------------------------
Mirrors at L = 1 combined with the replica MRD and MRQ at W = 20 keep the
boost margin at 48.0 degrees at ff_cold, 51.9 at ss_cold and 68.0 at ff_hot,
and bring the rising settling to 2.28 us at tt and 2.49 us at ss_hot with
pull-up peaks of 0.59 mA and 0.49 mA (scratch loop and settle decks). The
rising edge falls to 36.2 mV at ff_hot (scratch deadzone deck), because the
pull-up's 1 uA point lies further from the smaller replica, so it was not
kept. It would need about 25 mV more of rising offset at ff_hot.
