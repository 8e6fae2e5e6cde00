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
