Design failures
===============

Each entry records a failure met while designing, its cause and its fix.

Unconnected vbp line
--------------------
The first bias netlist had no device on vbp, so every PMOS mirror gate
floated and the operating point failed with a singular matrix. The reference
diode now drives vbp through a 5 kohm high-resistance poly resistor, which
with the mirror gates also filters the bias line.

Auxiliary pull-up on when settled
---------------------------------
With L = 2 current sources the rising comparator's 1 uA standing push was
lost to channel-length modulation. The comparator tails ran 10% above the
push at 3 V of drain voltage, and the auxiliary PMOS conducted 76 uA with
the pin settled at 0.5 V. The comparator sources and diodes were lengthened
to L = 8.

Dead zone narrow at the bottom of the range
--------------------------------------------
The first comparators compared each pair current with a fixed standing
current. The tail current falls as the input rises, so the dead-zone edge
moved by about 50 mV over the input range and the rising edge was 28 mV at
0.2 V input on the typical corner, below the settled offset stack. Each
comparator now compares one pair current with 1.2 times (rising) or 1.3
times (falling) the other, plus 1 uA, so the edge scales with the tail. The
poly between the sources was raised to 60 kohm to bring the edge to about
80 mV. The falling ratio is larger because its fold mirror runs at a higher
drain voltage than its diode.

Settling extractor read the next edge
-------------------------------------
The settle extractor took the final value at the next input crossing, by
which time the boost had already moved the pin, and it refused the rising
edge as one the pin did not follow. The final value is now read 50 ns before
the next crossing, and tests/cases/settle_early_pin.txt covers the case.

Pair out of saturation at the bottom of the range
--------------------------------------------------
At 0.2 V input the pair drains sit one mirror gate-source voltage above
ground, while the pair's common source sits one PMOS source-gate voltage above
the input. The first cut's W/L = 4 mirror ran 0.27 V above threshold, so at fs
and 105 C its gate-source voltage reached 1.02 V and M1 and M2 fell 25 to
67 mV short of saturation. The offset then grew to 14.4 mV at 0.2 V. In strong
inversion the pair's own overdrive cancels out of this margin, so only the
mirror's gate-source voltage could restore it. The mirror is now W/L = 16 and
M6 follows it at W/L = 256, which keeps the systematic condition and leaves
more than 100 mV of margin at every corner and crossing.

Comparator pairs out of saturation at the bottom of the range
--------------------------------------------------------------
The comparator legs had the same fault with W/L = 2 diodes. At fs and 105 C
their pairs fell 84 mV short of saturation, and the rising comparator gave no
edge within 300 mV of overdrive at 0.2 V. The leg diodes are now W/L = 12.

Dead-zone degeneration raised the wrong way
-------------------------------------------
To reduce the edge spread the degeneration between the comparator sources
was first raised to 108 kohm together with the standing currents, and both
edges moved past the 200 mV sweep. The edge is about the offset current times
(R + 2/gm) / 2.2, so for a fixed edge a larger offset current needs a lower
resistor. The resistor is now 24 kohm, and the larger standing currents carry
most of the built-in offset, so fold-mirror mismatch counts for less.

Falling standing pull too large
-------------------------------
With the standing pull-down source MFS at W = 7.2 um the falling edge was 180
to 193 mV at the ff corners, and it moves about 23 mV per um of MFS. MFS is
now W = 2.6 um.

Planted fault no longer applying
--------------------------------
The dead-zone fault patch carried MRQ's old length (L = 8) in its context, so
it stopped applying once MRQ became L = 16. It was rewritten against the new
sheet to plant the same slip (MRQ at its diode's width, MRS with its gate on
vdd), and the idle bench on a patched copy gave 6.2 to 21.0 uA of auxiliary
current at every corner.

Rising-pin clamp made redundant
-------------------------------
A differentiator from the pin (0.29 pF into a diode, with a sink on o1) was
added to take Miller current off o1 while the boost lifted the pin. Once the
auxiliary gates carried their capacitors it no longer mattered. Without it
M6's peak, the phase margins and the falling undershoot moved by under 0.5 uA,
0.1 degree and 0.1 mV at the locked corners, and the rise at ss_hot got
faster (1.40 us to 1.28 us), so it was removed.

Low clamp as a relaxation oscillator
------------------------------------
The first comparator-type low clamp had a 1 uA tail and a current gain of 40.
It turned on about 40 ns late, and o1 swung between 0.46 V and 0.88 V with a
0.27 us period. A 2 uA tail, L = 1 mirrors and a gain of 32 made it settle.

Low clamp leaking through its output device
-------------------------------------------
An L = 0.5 output PMOS at 4.7 V of drain voltage leaked 13 nA into o1 at
ff_hot through drain-induced barrier lowering. The output device is now L = 1.

High clamp slowing the falling edge
-----------------------------------
Referenced at 1.2 times M6's settled density, the high clamp also capped M6
on the falling edge and the fall took 1.0 to 1.9 us. Its reference is now at
twice the settled density.

Low clamp acting in the handover loop case
------------------------------------------
The loop bench draws 0.8 times I7 at the line's end to hold M6 at a fifth of
its current. A low clamp referenced at a fifth acted at that point, and the
handover reading became 120 degrees at 0.14 MHz, which is the clamp's loop
and not the main loop. The clamp reference was lowered to about a seventh.

M6 fighting the rising boost
----------------------------
Halving the Miller capacitor and adding the clamps left M6 at 1.7 to 3.2
times its settled current while the rising boost acted. Probing o1 showed
why. When the auxiliary PMOS lifts the pin by 0.4 V in 30 ns, the pair's
common source must follow its inverting input, and charging the tail node
takes most of the tail current. The mirror then sinks only 5 to 15 uA from
o1, while the Miller capacitor pushes 13 to 43 uA into it, so o1 stays above
its settled level for the whole boost. A MIM capacitor on each auxiliary
gate now ramps the boost over about 0.1 us. With the Miller capacitor at
1.5 pF the push falls below the pair's pull, and M6's peak stays under its
settled current. The same capacitors removed the falling undershoot that the
smaller Miller capacitor had caused (up to 21 mV without them at ss_hot).

Auxiliary gates too slow to release
-----------------------------------
The first gate capacitors were 2.9 pF. With the comparators' output
currents of a few microamperes the pull-up then stayed on for too long after
the pin crossed the edge, and the rising overshoot reached 34 mV at ss_hot.
At 1.5 pF it is under 11 mV at every locked corner, and M6 stays under a
third of its settled current during the boost. At 0.7 pF the falling
undershoot came back (40 mV at ss_hot).

Sensitivity deck restoring each threshold from a stale vector
-------------------------------------------------------------
The first offset-sensitivity deck restored each device's threshold shift
from a vector of the operating-point plot that the next op had replaced. The
restore failed quietly, every shift stayed in, and M2 and M4 read near zero.
The restore value is now kept as a string variable.

Layout rule and extraction fixes
--------------------------------
The first drawn input pair failed four checks on the way to a clean run:
the thick-oxide marker beside the mirror's p-tap ring was 0.54 um wide
against 0.6 um (hvi.1), the middle units lay more than 15 um from a tap
(latch-up rules), the n-well no longer enclosed the widened n-tap by
0.33 um, and Magic moved the tail and vss labels from the ring onto its
contact layer. The taps were widened to 0.5 um, a tap row was added between
the device rows, the n-well is drawn 0.6 um beyond the ring, and the labels
sit at the ring corners.

Block row refused with undrawn neighbours
-----------------------------------------
The pair's own row first used the bias and output-stage leaves as its load.
signoff fails a row of a kind-analog configuration whose bench uses a block
with no layout, so the bench now builds its tail and second stage from kit
transistors at the leaves' sizes, and its comment says to keep them equal.

Model fall 40% slow with a static pair
--------------------------------------
The first model took the pair as a table of its current into o1 against the
input difference, with the tail held by its source. Its rising settling time
was within 0.3% of the transistors at tt, but its falling time was 40% long.
In the transistors the input step pulls the tail node's 1.6 pF (the pair's
n-well and sources) down by 2.2 V within the 5 ns edge, and that charge leaves
through M2 into o1, so M6 sinks over 1 mA for a few nanoseconds. The model
now carries the tail as a node with one pair-device law and the tail source
from a block run, and ramps its input over 5 ns as the bench does. The falling
error fell to 26%. A first-order delay on the high clamp, tried at 30 ns to
100 ns, matched o1 during the slew but left the falling comparator late, and
moved the falling error to 32% to 45%, so the clamps stay static. The rest of
the error is listed with the model in doc/datasheet.rst.

Op sweep slowed by its own plots
--------------------------------
The model's pair run takes an op at each input level and prints every device's
gm and gds. With 256 levels for the gray-level sweep it had not finished after
90 s, where 65 levels took 4 s, because every op leaves a plot and vector
lookups slow down with their number. Each level now destroys its plot after
printing, and 256 levels take 5 s.

Lean output stage
-----------------

These entries come from the resizing of bafsett_output_stage to a 60 uA to
70 uA class-A source, with the bias leaf at a 10 uA diode and a 10 uA tail.
Figures marked with a commit were run with ``signoff sim`` at that commit.
Figures from a working copy between aaa7d2c and 517d875 name the change
that was tried, and were run either with ``signoff sim`` or with a
transistor deck outside the repository on the extracted input pair.

Handover case beyond the new class-A current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The loop bench drew a fixed 128 uA at the line's end for its handover case,
which was 0.8 of the old 160 uA. With M7 at 62 uA that current turned M6
off, and the measure found no unity-gain crossing (loop bench, tt). The draw
is now 52 uA, 0.8 of M7's 65 uA with the pin at 2.0 V.

Narrow reference sources carrying substrate current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first clamp references were W = 2, L = 2 sources on vbp, meant for
0.5 uA. With 4 V of drain voltage they carried 2.9 uA at tt, of which 2.0 uA
was the impact-ionization current of that width's model bin. W = 3 does the
same at the ss corners. From W = 4 at L = 2 upward the current follows the
diode's density within 2% at all five corners (1.17 uA at W = 4), so no
source on vbp is narrower than 4 um. The same current made the first
low-clamp reference sit 28 mV above the settled o1.

Low clamp cut with the boost
~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Both clamps were first enabled from up_n, with switches in their tails. On
the rising edge of the settle bench (tt) the low clamp let go while the boost
faded, when the pin was still 80 mV to 100 mV short and the loop still drove
o1 down. M6 then fell to zero and the rising overshoot reached 125 mV. The
gated clamp's output mirror also kept leaking up to 5.6 nA for tens of
microseconds after each rising step, because its diode discharged in weak
inversion. The low clamp now runs all the time from a 1.2 uA reference at an
eighth of I7's density, which stays clear of the loop bench's handover point
at a fifth, and MLV adds 2.5 uA to that reference while up_n is low. M6 keeps
10.2 uA at the handover (tt, 517d875) and 7.1 uA at ss_cold.

High clamp leaking through a partly open up_n
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Settled, up_n rests about 0.18 V below vdd at tt. The high clamp's tail
switch therefore passed a fraction of a nanoampere, which the x20 output
mirror made 3.2 nA into o1 (idle bench, tt). A small vbn sink on the output
mirror's diode was tried next. It took much of the clamp's small excess at
onset, and M6 rose to three times its settled current during the
rising boost. The clamp's output now goes through MHY, an NMOS switch driven
by en. MHX, 1/40 of the pull-up, raises en only once it carries more than
the 1.2 uA of MHZ, so a pull-up current of a few tens of microamperes is
needed. The idle bench reads 1.4 nA at tt and 3.8 nA at ff_hot, nearly all of it
the low clamp's L = 1 output device (517d875).

High clamp output too slow at L = 1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the output device at W = 20, L = 1 the high clamp engaged late, and
M6 peaked at twice its settled current (settle
bench, tt). At W = 10, L = 0.5 it peaks at 1.23 times (tt) and at most
1.37 times (ss_cold) at 517d875.

Miller capacitor scaled with the pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Halving the Miller capacitor with gm1 (0.8 pF) kept unity gain at 8 MHz to 9 MHz,
but a falling input edge then kicked o1 with the charge of the pair's
common-source node, and the pin undershot by 84 mV to 96 mV (settle bench,
tt). With a 1.35 pF capacitor the deck with the schematic input pair read
27 mV where the extracted pair read 44 mV (tt), because the drawn pair's n-well adds to that node, so such
runs use the extracted pair. The capacitor is 1.6 pF (28 um square), which
holds the undershoot to 11 mV to 47 mV over the locked corners. Unity gain
is then 3.9 MHz to 10.5 MHz, below 5 MHz at ss_hot.

M6 at L = 2
~~~~~~~~~~~
At W = 396, L = 2, M6's gate load on o1 was about 1.4 pF. The falling undershoot
was 96 mV and the phase margin 61 to 63 degrees (tt). At the same W/L with
L = 1 the undershoot fell to 84 mV, the margin rose to 68 to 69 degrees and
the offsets stayed at 0.004 mV and 0.028 mV (tt, both with a 0.8 pF
capacitor), and the gate area fell by 600 um2.

Nulling resistor above 10 kohm
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A 15 kohm resistor raised unity gain and cut the falling undershoot, but the
low clamp rang at 28 MHz during the handover, with M6 swinging between
6 uA and 21 uA. At 20 kohm the falling undershoot grew to 163 mV. The
resistor is 10 kohm (L = 11).

High clamp overrun by the faster boost
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the comparators of bef3577 the pull-up reaches 550 uA within 80 ns,
and the pin rises fast enough for the Miller capacitor to carry about
30 uA into o1. The high clamp could sink at most 24 uA (its 1.2 uA tail
times 20), so o1 rose 70 mV above its settled level and M6 reached 200 uA,
2.9 times its settled current (settle bench, tt, bef3577). A 7.2 uA tail, a
x40 output and a reference at 0.6 of M6's density brought tt to 1.27 times
but left ff_cold at 4.25 times (scratch deck with signoff's start-up file).
At ff_cold the clamp began to sink 10 ns after o1 crossed vrh, because MHM
still held the full tail from the time o1 was low, and the output diode
had to charge from zero. MHK now holds 2.4 uA in the output diode during
the boost, so MHC already conducts when o1 reaches vrh. The peak is 0.37 to
0.65 times the settled current at the five corners (settle bench,
cf80dbe). With 1.2 uA in MHK, ff_cold still read 1.71 times (scratch).

Note that the two clamps now oppose each other for most of the boost. At
ss_hot the high clamp sinks 17 uA to 20 uA and the low clamp sources 24 uA
to 27 uA until en falls (scratch, cf80dbe). Both are cut or idle once the
boost ends, so the supply current of a settled buffer does not change.

Weaker low clamp against the boost peak
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Halving the low clamp's output (MLC at W = 16) was tried first to curb o1's
rise at the end of the low phase. M6 then peaked higher (2.69 times at tt
and 4.76 times at ff_cold, scratch), because with M6 held off the pin rose
faster and the Miller current into o1 grew.

Slow class-A approach at ss_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The line holds about 345 pC at the end of a 2.3 V step, and after the
pull-up's peak most of it comes from M7 less M6. At cf80dbe the rising
edge settled in 2.56 us at ss_hot with M6 at 7.7 uA in the handover
(settle bench). M7 was raised to W = 240 with M6 at W = 192 to keep their
ratio, and the low-clamp replica MR6 was widened from 25.5 um to 40 um with
MLV at W = 4, which lowers M6's floor during and after the boost. The
rising edge then settled in 2.20 us to 2.40 us (settle bench, efeed82), and
with MR6 at 50 um in 1.95 us to 2.37 us (6d51966). Supply current at tt is
110.2 uA (idle bench, 6d51966).

Low-clamp replica too wide
~~~~~~~~~~~~~~~~~~~~~~~~~~
MR6 at 60 um left M6 at 3.5 uA after the boost at ss_hot. The rising edge
then overshot by 10.8 mV, just outside the 10 mV band, and settled in
2.51 us (settle bench, ss_hot, working copy of 6d51966 with MR6 at 60 um).
With MLV at L = 8 as well, M6 fell to 1.65 uA and the edge took 2.50 us.
MR6 is 50 um.

Falling undershoot at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The falling undershoot stays near 26 mV at ss_cold. At that corner the
pull-down still carries about 680 uA when the pin reaches its final value,
and the Miller capacitor pulls o1 below vrl on the way down, so the low
clamp pulses up to 32 uA into o1 at about 150 ns (scratch, efeed82). In the
scratch deck, removing the low clamp's output cut the undershoot from
22 mV to 10 mV, so roughly half of it is the low clamp and the rest is the
pull-down's release. The attempts, all with the settle bench:

============================================  =========  =========  ===================
change                                        ss_cold    ff_cold    rising edge, ss_hot
============================================  =========  =========  ===================
high clamp of cf80dbe                         26.8 mV    25.7 mV    2.56 us
MR6 at 40 um, MLV at W = 4 (efeed82)          26.3 mV    14.8 mV    2.40 us
MR6 at 60 um (working copy)                   25.6 mV    3.7 mV     2.51 us
MR6 at 50 um (6d51966)                        26.0 mV    5.0 mV     2.37 us
MLC at W = 16, MR6 at 40 um (working copy)    22.5 mV    4.8 mV     2.53 us
MLC at W = 16, MR6 at 50 um (working copy)    21.8 mV    3.5 mV     2.54 us
============================================  =========  =========  ===================

A halved low-clamp output lets the rising edge overshoot past the 10 mV
band at ss_hot (10.1 mV and 12.6 mV), so MLC stays at W = 32. The 10 mV
target at ss_cold is not met. The best figure with every other target met
is 26.0 mV (6d51966).

Model bench with MHK fed from up_n alone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At 6d51966 MHK was switched by up_n only. The model bench then found no
unity-gain crossing of the loop at 0.5 V at ff_cold and ff_hot, while tt
and the ss corners passed (model bench, model_agreement 4.9% at tt). The
settled up_n rests 0.7 V to 0.8 V below vdd, where MHW already conducts,
and the model's static tables of the stage over up_n depth carry that
current into the clamp. With MHK's gate tied to vdd the same bench passed
at ff_cold. MHK's current now also passes MHN, an NMOS switch opened by
en, so nothing reaches the output diode until the pull-up carries current.
The M6 peak is then 0.34 to 0.52 times its settled current, the rising
edge settles in 1.96 us to 2.37 us and the idle clamp current is 1.0 nA
to 3.6 nA (settle and idle benches, a92756b). The model bench still finds
no crossing at ff_cold and ff_hot with MHN in place (a92756b), so MHN is not the fix and the model's handling
of the high clamp over up_n depth remains open.

Lean comparators
----------------

Each entry records a failure met while designing the lean comparators and
auxiliary devices, its cause and its fix. Figures marked "scratch" come from
copies of the named decks run with trial sizes outside signoff, on top of
commit aaa7d2c. The others come from ``signoff sim`` at the commit named,
except the edge bench at e38146b, which was run as its command with the
header and cells that signoff wrote for it.

Auxiliary devices too short for their replicas
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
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
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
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
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Degenerating the replica MRD and the push mirror MRQ with 100 kohm at W = 11
matched them well, but the boost-loop margin fell to 18.7 degrees, against
42 degrees for the same sheet with undegenerated devices at W = 44 (scratch
loop deck, tt). The replica node then has a pole close to the loop's
crossover. The replica and push mirror are now W = 40 with 30 kohm.

First boost loop near a relay
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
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
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The falling offset first came from a standing pull on vbn against PMOS tails
on vbp. At W = 1.3 the narrow device carried 0.56 uA at ss_hot and 0.91 uA
at ff_cold, and the falling edge ran from 94 mV to 152 mV (scratch deadzone
deck). At W = 4 and L = 20 it still went from 0.92 uA at tt to 1.05 uA at
ff_hot against tails that fell by 7%, and the falling edge grew to 123 mV at
ff_hot. Most of the falling offset now comes from the pull mirror MFQ, which
pulls 1.4 times the sense-side current, so the offset scales with the tails.
The standing pull keeps 0.4 uA for the power-up case.

Pull-down current hidden by the main loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
In the deadzone bench the main loop holds the pin, so the current that the
pull-down can sink is what M7 and the loop source into it. The pull-down
current stopped at 60 to 115 uA past the edge at every corner, which looked
like a weak comparator. The boost bench holds the pin with a source, and
there the pull-down reaches 170 uA at 200 mV past its edge at tt and 336 uA
at ss_cold (boost bench, e38146b).

Falling undershoot from a slow pull-down gate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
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
~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The rising replica sits 55 to 70 mV of gate drive above the pull-up's 1 uA
point, and that voltage over the gate resistor is part of the rising offset
current. It grows with temperature while the resistor falls at the ff
corner, so the rising edge fell to 55.1 mV at ff_hot against 90.5 mV at tt
(deadzone bench, commit 17609b6). The rising degeneration was raised from
235 um to 260 um, which brings ff_hot to about 66 mV and widens tt to about
105 mV.

Longer pull-up
~~~~~~~~~~~~~~
A pull-up at L = 1.5 and W = 195 um, with its replica to match, was tried
against the level dependence of the rising edge. It moved the rising edge at
ff_hot by only 2 mV, and it peaked at 0.23 to 0.42 mA with an onset of 39 to
73 ns (scratch settle deck, tt, ss_hot, ff_hot and ff_cold), so it was not
kept.

Pull-up source degeneration
~~~~~~~~~~~~~~~~~~~~~~~~~~~
A 500 ohm resistor under the pull-up lowers its transconductance at the 0.5
mA point of the boost loop. It also cut the pull-up's peak to 0.42 mA at
ff_cold and 0.23 mA at ss_hot (scratch settle deck), so it was not kept.

Scratch decks without the start-up file
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Scratch copies of the decks first ran without signoff's ngspice start-up
file, which selects the HSPICE compatibility mode. For the same netlists
they gave a falling edge of 70.5 mV at ff_hot where the deadzone bench gave
34.6 mV (e22e28a), and edges a few millivolts apart elsewhere. The scratch
figures in the entries above come from that mode, and only the signoff
figures describe the committed sheets. Scratch runs now read the same start-
up file.

Falling edge narrow at ff_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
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
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At ss_hot the rising edge at 0.2 V input exceeds 150 mV, so the deadzone
bench's sweep of 150 mV each side of the input found no edge, and the boost
bench's 300 mV step never drove the pull-up past 70 uA (e38146b). The rising
edge runs from 68 mV at ff_hot to about 160 mV at ss_hot, a spread that no
single degeneration resistor fits into 60 mV to 150 mV. The deadzone sweep
was widened to 300 mV each side and the boost bench's step to 400 mV, so
both benches measure it. The spread itself remains.

Handover case of the loop bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The loop bench's handover case draws 128 uA at the line's end, which is 0.8
times the earlier M7. M7 now sources about 62 uA, and the case finds no
unity-gain crossing at any corner (loop bench, e22e28a). With both auxiliary
gates tied off it still finds none (scratch loop deck, tt), so the case does
not depend on the comparators. Its draw has to follow M7.

Rising mirror poles at the boost crossover
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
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
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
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
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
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
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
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
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Mirrors at L = 1 combined with the replica MRD and MRQ at W = 20 keep the
boost margin at 48.0 degrees at ff_cold, 51.9 at ss_cold and 68.0 at ff_hot,
and bring the rising settling to 2.28 us at tt and 2.49 us at ss_hot with
pull-up peaks of 0.59 mA and 0.49 mA (scratch loop and settle decks). The
rising edge falls to 36.2 mV at ff_hot (scratch deadzone deck), because the
pull-up's 1 uA point lies further from the smaller replica, so it was not
kept. It would need about 25 mV more of rising offset at ff_hot.

Comparator pairs out of saturation at fs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 100 kohm under every NMOS leg diode and mirror of the comparators
(0.11 V of degeneration at 1.1 uA) and leg diodes of W = 4, L = 2, the
crossed configuration at commit 8704f67 failed two rows that the first cut
had met. At 0.2 V input and fs, 105 C the rising pair sat 30 mV and the
falling sense-side device 13 mV short of saturation (comparator_headroom
-29.7 mV at fs_hot_high and -23.1 mV at fs_hot_low), and the rising
pull-up never reached 1 uA within 300 mV of overdrive at 0.2 V at
fs_hot_high, fs_hot_low, fs_cold_low and tt_rc_high_cold_low (dead_zone).
Halving every
degeneration resistor alone gave 40.6 mV of margin at fs_hot_high (headroom
bench on a copied netlist). Halving them and doubling the widths of the leg
diodes and of their mirrors together, which keeps every ratio, gives
97.3 mV there. The settle and loop benches at the five locked corners on
that netlist keep every row met (rise 1.96 to 2.36 us, boost-loop margin
53.7 to 65.8 degrees), and the deadzone bench reads 64.3 mV at ff_hot and
80.1 mV to 125.1 mV at the nine crossings, while the pull-up's peak falls by
about 0.07 mA because the wider mirrors carry more gate charge.

Model of the lean channel
-------------------------

The model bench reads the comparators' dynamics from block runs at the
corner. Each auxiliary gate integrates its comparator's current into a
capacitance that depends on the gate's depth below its idle rail, plus the
share that the pin couples in. The comparator's current is its table value
raised by a decaying overshoot. The overshoot's gain and time constant, and
the onset delay, are fitted to the comparator's current when the input is
stepped past the edge with the gates held. The release delay is the time in
which that current falls by half, less the table's. The stage's current into
the pin is tabled over o1 and the pin alone. The o1 clamps are tabled apart,
over o1 and the depth of up_n, as one curve over o1 per depth, linear
between depths. Their layers are placed where a sweep of up_n with o1 held
at 1.8 V shows the clamp current moving (1% to 99% of its change, in equal
steps of current). The figures below are from ``signoff sim -j 5
signoff/bafsett.toml model`` at commit 864c7a6 on the schematic leaves and
the drawn input pair.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - rise_error_pct
     - 4.50
     - 3.98
     - 3.36
     - 3.54
     - 5.16
   * - fall_error_pct
     - 3.2
     - 12.7
     - 32.6
     - 9.1
     - 18.4
   * - rise_peak_aux_ua, model / transistors
     - 471 / 549
     - 308 / 421
     - 662 / 606
     - 645 / 723
     - 314 / 516
   * - peak_error_pct
     - 14.2
     - 26.9
     - 9.3
     - 10.8
     - 39.2
   * - fall_peak_aux_ua, model / transistors
     - 422 / 574
     - 202 / 463
     - 551 / 691
     - 573 / 657
     - 219 / 376
   * - overshoot_up / overshoot_up_ns
     - 1.82 / 175
     - 1.75 / 179
     - 1.77 / 176
     - 2.26 / 111
     - 1.86 / 173
   * - overshoot_down / overshoot_down_ns
     - 1.12 / 123
     - 1.10 / 122
     - 1.08 / 120
     - 1.13 / 121
     - 1.39 / 108
   * - onset_delay_up_ns / release_delay_up_ns
     - 20.5 / 13.3
     - 24.9 / 16.2
     - 19.9 / 10.9
     - 20.9 / 10.2
     - 21.3 / 14.0
   * - edge_mv
     - 99.4
     - 119.4
     - 132.5
     - 84.5
     - 65.7

The bench used 13 min 9 s of CPU for the five corners, about 2.6 min a
corner, on a machine loaded to about 11 (864c7a6). ss_cold alone, on a
less loaded machine, used 2 min 3 s (9d24dbd). With the falling
comparator's pull mirror drawn at its diode side's size
(tests/faults/falling_mirror_even.patch), edge_mv reads 35.1 mV at
ss_cold, with the falling edge the smaller (9d24dbd, whose edge figures
equal 864c7a6's). At tt the faulty copy stops the bench before the edge
is read, because its node run gives the pin a capacitance of -0.71 pF
(864c7a6). The row then fails as not measured.

Design failures
~~~~~~~~~~~~~~~

Stage tabled over thirteen up_n depths
   The stage and clamp table was one (o1, pin) sweep at each of 13 up_n
   depths, 4 min 44 s of a 6 min run at tt (3166295). M6 and M7 do not see
   up_n, and the clamps draw nothing from the pin, so the stage is now one
   (o1, pin) sweep and the clamps one o1 sweep per depth. On a machine
   loaded to about 10 the stage table took 47 s at tt with 31 depths on a
   0.1 V grid (12507b6).

Clamp layers splined across uneven depths
   With the layers crowded where the enable moves (0, 0.65, 0.85, 0.87 V
   and so on at tt), a bicubic surface over (o1, depth) rang between them.
   At o1 = 0.85 V it gave -7.5 uA at 0.6 V of depth and +5 uA at 0.75 V,
   where every layer reads about zero, and the settled pin stood 57 mV below
   the input at 2.8 V. The depths are now interpolated linearly.

Gmin stepping pinned on the last sweep
   The comparator logs place every "dynamic gmin stepping" note after their
   last sweep, so the 1,846 notes at 1.5 V first pointed at the 2.5 V depth
   alone, and the tables were cut to 2.4 V. The notes then sat after the
   2.4 V sweep. ngspice writes them to stderr, which the bench appends after
   stdout, so their place in the log says nothing about the sweep. The cut
   was undone. The comparator table at 1.5 V still takes 81 s of the bench
   at tt on a loaded machine (9d24dbd).

Delays shorter than a solver step
   With the fitted onsets, the falling comparator's delays came out at 2.1
   ns and 0.5 ns, and the solver's steps were held below the shorter
   nonzero one. The two model edges then took 38 s at tt against about 3 s
   before. Delays shorter than the 5 ns input ramp are now taken as zero,
   which moved the fall error at tt from 3.44% to 3.24% (scratch).

Onset read as a shortfall of charge
   The onset of the lean comparators read -209 ns rising and -86 ns falling
   at tt (12507b6), so their delays were clipped to zero. With its gate held
   at rest, the rising comparator's current peaks at 7.6 uA within 50 ns and
   settles to 2.8 uA after about 400 ns, and the falling one peaks at 11.7
   uA within 6 ns and settles to 2.6 uA (ss_cold). The model's rising peak
   read 430 uA against 549 uA at tt, and its falling peak 307 uA against 574
   uA. A delay, a gain and a time constant are now fitted to that step
   (1.82 and 175 ns rising, 1.12 and 123 ns falling at tt).

Overshoot applied to the table current
   Three forms of the overshoot were tried (scratch, tt). A lead on the
   table current itself lowered the rising peak to 398 uA, because the gate
   moving deeper lowers the table current and the lead sped that fall. An
   overshoot added from the table at the resting gate raised it to 1,160
   uA, because the real overshoot shrinks as the gate leaves rest. The form
   kept scales the table at the gate's own depth by the fraction by which
   the resting-gate table leads its lag, which gave 470 uA.

Release read as a shortfall of charge
   The falling comparator drops from 2.8 uA to 0.43 uA within 20 ns of the
   input's return, but the last 0.45 uA lingers for about 200 ns. Read as a
   charge, that tail was a 41 ns release delay on the whole current. With
   the overshoot in place, the model's pull-down still carried 337 uA at
   300 ns on the falling edge at tt, against 10 uA in the transistors, and
   the fall error was 41% at tt, 48% at ss_cold and 104% at ff_cold
   (scratch). The release is now read at half the current, which gives 0.5
   ns falling and 13 ns rising, and the fall error fell to 3.4%, 33% and
   8.8%.

Scratch model runs without the start-up file
   The model was rerun outside signoff on the block results of a signoff
   run. Its transistor run without signoff's ngspice start-up file gave a
   rising peak of 502 uA at tt, against 549 uA from signoff. Scratch runs
   now set SPICE_USERINIT_DIR to the spice folder of the signoff run.

Gate capacitance read at one depth
   The first model read each auxiliary gate's capacitance once, at its
   settled depth (2.13 pF at tt, before the lean comparators). The gate run
   over depth showed 2.26 pF at the rail falling to 1.66 pF beyond 0.5 V,
   so the capacitance is now read at the gate's own depth from an ac run at
   1 MHz over 0 V to 2.5 V of depth.

Onset read at half the final current
   The first onset reader took the time at which a comparator's current,
   stepped with its gate held, reached half its final value: 9.5 ns for the
   rising comparator and 28 ns for the falling one at tt. The transistor gate
   still moved about 25% slower than the model's. The rising comparator's
   current overshoots to 12 uA within 20 ns, falls to 6.8 uA at 100 ns and
   reaches its final 9.6 uA only after a microsecond, because the fold
   branches settle slowly. The onset is now the charge that the current falls
   short of over the first 200 ns, divided by its final value: 42 ns rising,
   and none falling, whose current runs ahead of its table.

Pull-down released at the edge
   In the transistor fall at tt the pull-down still carries 160 uA at 275 ns
   with the pin 17 mV past the input, while the model's released as the error
   crossed the dead-zone edge. The same block run now steps the input back,
   and the release delay (91 ns for the falling comparator, 69 ns for the
   rising one) is applied while a comparator turns off. The model's falling
   peak moved from 202 uA to 253 uA against 264 uA in the transistors.

Gate-to-pin capacitance checked for sign
   The gate run also reads the part of each gate's capacitance to the pin.
   The first reader required it to be positive, and the bench failed at
   ss_cold and ff_cold, where the falling gate read -4.9 fF at the rail.
   That value is a transcapacitance of the device charge model with the
   pull-down off, so only its magnitude is held below the gate's own
   capacitance.

Clamp lag does not explain the fall
   A first-order lag on both o1 clamps was tried with time constants of 30,
   60 and 100 ns at tt (bde73e3). The fall error moved from 56% to 55%, 49%
   and 58%, so the lag was removed because no block run stood behind its
   constant.

Model bench without scipy
   signoff runs the bench with the system Python, which had numpy but not
   scipy, so the first run at tt stopped on the import. A fresh machine
   needs scipy for the interpreter that signoff starts, not only for the
   one on the user's path.

Open items
~~~~~~~~~~

The fall error stays above 15% at ss_cold and ff_hot. At ss_cold the
transistors' pull-down reaches 566 uA 100 ns after the edge, the model's
375 uA, and the transistors' o1 drops to 0.76 V while the model's stays near
0.98 V, so M6 keeps sinking in the model. The falling comparator's step
holds a spike of about four times its final current within the first 6 ns,
which a single fitted time constant of 120 ns does not carry. The
attempts on the fall error at ss_cold read 30.5% at 12507b6 (no overshoot,
release read as a charge), 24.3% with a lead on the table current, 48.5%
with the scaled overshoot and the release read as a charge, and 32.8% with
the scaled overshoot and the release read at half the current (the last
three scratch). At ff_hot the same model reads 18.4% (864c7a6), against
8.3% at 12507b6.

The rising peak reads low at the hot corners (27% at ss_hot and 39% at
ff_hot). At ff_hot the transistors' pull-up carries 68 uA 40 ns after the
edge and 515 uA at 80 ns, the model's 15 uA and 201 uA. In the same first
tens of nanoseconds the transistors' o1 falls to about 0.1 V, while the
model's stays near 0.67 V. The model's low clamp acts at once, which may
be the cause, and the clamps' own delay has not been read from a block run.

Boost transfer
--------------

These entries come from the linear boost drive, the benches that read it and
the CI time. Figures marked "scratch" come from a copy of a signoff run deck
with more nodes saved and the change named, run with the same start-up file.

Wrong-way kick at the rising edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Within 2 ns of the rising input edge o1 jumps 0.10 V, M6 reaches 0.30 mA
against 71 uA settled (m6_edge_ratio 4.49, settle bench at e85f6dd, tt) and
the pin dips 170 mV before any boost acts. At the same instant the tail
node rises 0.21 V and the mirror diode falls 16 mV, so the mirror does not
drive o1 up. The comparators are not the path: with their input held at
0.5 V by a separate source the kick is the same (0.30 mA, scratch, tt). Nor
are the pair's drain junctions: with every drain area and perimeter of M2
set to zero it is the same (0.30 mA). The charge comes from the input
through M2 itself, its gate-drain overlap, the 12 fF of wiring between inp
and o1 and the channel charge that M2 releases as a 2.3 V step turns it off,
about 50 fC on o1's 0.5 pF. A capacitor of 40 fF to 150 fF from inp to the
mirror diode, meant to return the same charge through the mirror, left M6
at 0.32 mA (scratch), because the mirror answers in tens of nanoseconds. A
poly resistor between in and the pair's gates spreads the step: 10 kohm
gives 216 uA and 30 kohm 145 uA (2.0 times, scratch, ideal resistor), so
about 100 kohm would be needed, with 40 nV per root hertz and a 50 ns input
pole. Every fix found sits inside the drawn pair, so the kick stands on
signoff/pending with its figure.

Pull-down cases of the boost loop at a fixed pin current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first boost-loop cases drew or sourced a fixed current at the pin. With
the main loop free, M6 absorbed up to 4 mA sourced into the pin at dc and
the pull-down carried 46 nA, and a 20 uA draw was carried by M7 alone
(loop bench at b9e519e, tt). The boostloop bench now holds the main
amplifier saturated by 0.5 V in the inn wire, as on a rising edge, and
bisects the pin current until each auxiliary device carries 20 uA, 150 uA
or 0.5 mA.

Narrow rising replica
~~~~~~~~~~~~~~~~~~~~~
A W = 1, L = 1 replica against MAP's 10 um fingers gave a weak-inversion
ratio near 40 instead of 200, because the narrow device's threshold
differs, and the transfer had a soft knee: 98 uA at 50 mV beyond the edge
(boost bench, tt, scratch). A W = 4, L = 4 replica follows MAP's fingers
from 5 nA to 4 uA and gave 184 uA.

First rising drive short of margin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first replica-mirror drive read 26.6 degrees with 0.5 mA drawn (loop
bench, tt, scratch). The W = 32, L = 4 pair's source nodes and the L = 2
legs and fold at 0.4 uA to 2 uA put poles within a few megahertz of the
4 MHz to 5 MHz crossover. A W = 16, L = 2 pair with L = 1 legs, mirrors and
fold gave 52.4 degrees.

Onset level shifter with body effect
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first rising onset branch shifted the replica node down through an
NMOS follower with its body on vss. The body effect at 4 V of source
voltage let the branch conduct when settled, and the pin settled at
2.911 V for a 2.8 V input (settle bench, tt, scratch). A current comparison
that steers the onset current only while the drive asks for more than MAP
carries replaced it.

Onset overshoot
~~~~~~~~~~~~~~~
Ending the onset by comparing a 1/200 copy of the sensed current with the
replica lagged 5 ns to 10 ns at the gate's slew rate. MAP overshot to
0.85 mA to 1.17 mA at 56 mA/us to 93 mA/us and M6 reached 1.6 to 2.0 times
its settled current (settle bench, tt, scratch). One MAP finger on up_n,
with the onset steered against MOR's gate level for 100 uA, brought M6 to
0.30 times. A 3 times larger copy of the replica for the onset detector
loaded the replica node and cost the boost loop 35.6 to 47 degrees; a
W = 2, L = 1 copy restored 46 to 55 degrees.

Onset against rise rate
~~~~~~~~~~~~~~~~~~~~~~~
The rising onset branch steers about 40 uA out of up_n, so the pull-up rises
at 19.9 mA/us to 27.3 mA/us (settle bench, steepest 10 ns) against the
plan's 10 mA/us, while its onset takes 23 ns to 41 ns. With the steered
current at W = 3.5 (MOL) the rate read 16.8 mA/us to 18.6 mA/us and the
onset 33 ns to 42 ns (tt and ss_hot, scratch), and the overshooting branch
above reached 93 mA/us, so onset and rate trade against each other through
that one current. The rate stands on signoff/pending.

Rising edge mismatch with short mirrors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
L = 1 mirrors raised the predicted rising-edge sigma to 16.0 mV at tt and
22.5 mV at ss_cold (edge bench, scratch). Tripling the fold degeneration
and lengthening RGr to 400 squares gave 8.9 mV at tt; doubling the legs and
mirrors cost about 8 degrees of boost-loop margin. With the push at 10/6 of
the fold the 30-sample dead-zone run at ff_cold still read a least edge of
57.3 mV (sample 18, rising edge sigma 9.95 mV), under the row's 60 mV. The
push is now 10.5/6 of the fold, which reads 62.8 mV for the same sample and
keeps the widest rising edge at 106.9 mV (ss_hot), under 110 mV. The
larger push raised the slope at ff_cold to 5.08 mS, and the replica went
from 1/200 to 1/190 of MAP, which gives 4.87 mS.

Rising pair body at vdd
~~~~~~~~~~~~~~~~~~~~~~~
Tying the rising pair's bodies to vdd, to take the wells off the source
nodes, slowed the replica node and the onset rose to 138 ns (settle bench,
scratch), so the bodies stay on the common sources. The source nodes still
follow the pin while it slews and take about 2.5 uA of the 4.4 uA that
full steering gives the replica, which holds the peak near 0.4 mA.

Falling replica without degeneration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A plain replica (W = 0.42, L = 2.6) against MAN at L = 1 gave limits from
0.55 mA (ff_hot) to 1.16 mA (ss_cold), and the 0.55 uA standing pull, taken
off at full steering, added to the spread (boost bench, scratch). MAN and
its replica are now degenerated in the same 537 ratio (57 ohm and
30.5 kohm), and the falling offset lies in the 1.55 mirror ratio with a
0.2 uA standing pull, which gives 0.74 mA to 0.93 mA.

Falling onset from the pin
~~~~~~~~~~~~~~~~~~~~~~~~~~
An onset branch made of a PMOS with its gate on in and its source on sense
gave 13 ns to 28 ns at the hot corners but 244 ns to 259 ns at ss_cold and
ff_cold, where M6 leaves only about 1.2 V of overdrive, under the cold PMOS
threshold; with its body on sense its drain junction also conducted at the
0.5 V level and cut the limit (settle bench, scratch). A 100 fF MIM on the
in-side tail node replaced it: a falling input step pulls that node down
and its charge flows through MfA into the replica node. An NMOS follower
from vdd, gated through about 200 kohm above the replica node, raised
MfA's drain and dropped the limit to 0.75 mA at ss_hot and 0.5 V, so it was
not kept.

Falling gate resistor against the onset charge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The onset charge lands on the replica node, and a large RGf lets the
replica swallow it before it reaches MAN's gate: the onset took 57 ns to
93 ns at 190 kohm, 280 ns to 322 ns at 560 kohm, and at 2.8 Mohm the
pull-down never reached 1 uA (settle bench, scratch). RGf is 56 kohm, with
an onset of 27 ns to 46 ns.

Pull-down boost-loop margin
~~~~~~~~~~~~~~~~~~~~~~~~~~~
At 150 uA the falling drive alone lags 52 degrees at 1 MHz. In weak
inversion the long replica carries about a third of its 1/537 share, and
its pole against MAN's 0.4 pF gate sits near 1 MHz, in series with the
line's own lag. The margin reads 22.2 to 46.1 degrees (boostloop bench).
Node capacitances, RGf, the mirror length and the onset capacitor moved it
by under 10 degrees; an 8 times intermediate mirror went negative at 20 uA
and 150 uA because its low-current diodes are slow; 2.8 Mohm of RGf gave
44 and 56 degrees at 150 uA and 0.5 mA but 24 degrees at 20 uA and lost the
onset (scratch). A replica at MAN's length with more steered current is the
likely cure. The six-case row stands on signoff/pending.

Falling undershoot
~~~~~~~~~~~~~~~~~~
After the falling boost only about 0.5 uA of MFQ's spare pull discharges
MAN's gate, so the pull-down releases slowly and the pin undershoots by
18 mV to 55 mV (settle bench), leaving the 10 mV band twice after first
entering it; the fall still settles in 0.31 us to 0.48 us. A matching
capacitor on the sense-side tail saved 10 mV at ff_hot but pushed the onset
to 80 ns at ff_cold (scratch).

Dead-zone edge by plain bisection
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At ff_hot on the previous sheet the pull-up current rose to 1.22 uA at
72 mV of overdrive, fell back to 0.35 uA and crossed 1 uA again at 125 mV
(input 0.2 V). A plain bisection read the rising edge at 125.5 mV where the
2 mV sweep read 64.26 mV. The deadzone bench therefore walks a 20 mV grid
from the closed end of each edge, scans at 2 mV where the current's growth
falls off, and bisects the crossing to 1 mV; it agrees with the sweep
within 0.004 mV at tt, ss_hot and ff_hot at a sixth to an eighth of the CPU
time.

One overshoot term for a two-speed step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With its gate held, the falling comparator's current now spikes to about 11
times its final 2 uA within 8 ns and decays over about 100 ns, so the
model's one-term overshoot fit failed and the model bench stopped at tt.
The step fit now takes a delay, a rise ramp and a fast and a slow term, the
second kept only where it clearly improves the fit: gains 10.2 and 2.1 with
8.3 ns and 84 ns at tt. The least-squares fit did not move from its start
while its parameters were in seconds, so it runs in units of samples.

Bicubic comparator tables across the onset cliff
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The rising onset branch drops from 32 uA to 1.7 uA between 1.0 V and 1.1 V
of gate depth, and a bicubic surface rang across that step, so the model's
up_n rested at 1.11 V of depth for 2 us where the transistors reached 1.33 V
within 35 ns. The rise error read 70.8% and the peak error 64.8% (model
bench, tt, scratch). Bilinear tables gave 9.0% and 20.0% on the same block
data.

Overshoot that turned a released comparator around
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the overshoot fraction allowed from -1 to 1 and a fast gain of 17, a
released comparator's current reversed and grew about 18 times, and the
model's pin fell to 0.25 V and rang (fall error 119%, tt, scratch). The
overshoot now raises the table current only while the comparator turns on,
never past the table's own sign.

Gmin stepping in the comparator tables
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The comparator tables' dc sweeps needed dynamic gmin stepping at 146 of 201
points with in at 1.5 V and at every point from 1.8 V to 2.0 V, but at none
at 0.5 V and 2.8 V, and the 1.5 V table took 150 s of the bench's 220 s.
The fault reproduces with one tail PMOS, one pair PMOS with its n-well on
its source and a 50 kohm drain load under ngspice's HSPICE-compatible mode,
which the start-up file sets; it goes away with the drain held by a source,
the n-well on vdd, or without that mode. More iterations, gmin, rshunt, KLU,
pivoting options, a reversed or nested sweep and a nodeset did not help.
The tables now ramp sense one grid step per millisecond in a transient with a
corner at each grid value: 29 s for the three tables, with a median
difference of 0.007 nA from the dc tables and 47 nA at the onset cliff,
where 5 mV of sense moves the current by about 20 uA.

Replica drive lost while the pin slews
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The model's pull-up first peaked at 475 uA against the transistors' 396 uA
(tt). A transistor run saving up_n showed the replica gate's depth falling
from 1.83 V to 1.40 V between 30 ns and 60 ns while the pin slewed, because
the comparator pair's source node follows sense and takes tail current. A
block run now ramps sense at 10 V/us with the gate held and gives the lost
fraction per volt per microsecond (0.065 rising and 0.093 falling at tt),
which the model applies to the replica path's current. The peak error fell
to 0.17%.

Step run held at rest at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the rising gate held at its rest level, the onset branch fired at
35 uA for about 250 ns and let go to 3.8 uA, a pulse that no overshoot fits,
and the model bench failed at ss_cold. Each step run now holds its gate
inside the onset branch's range, at the depth of the largest table current.

Coarser transient steps in the idle and drive benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The idle and drive benches set their print step to 10 ns and 5 ns, which
also caps the solver's step, and take about 30 s a run, a fifth of CI's CPU
time with the idle bench's fault runs. A cap of 200 ns and 100 ns cut both to
7 s (ss_hot, scratch), and 50 ns and 20 ns to about 10 s. The supply current
moved by 0.2% to 0.5%, but the drive's second line read 2.02 us at a 20 ns
cap against 1.85 us at 5 ns, because the pin's slow class-A approach runs
along the edge of the 10 mV band, where small numerical differences move the
last exit. Both benches keep their steps, and CI's CPU time stands on
signoff/pending.
