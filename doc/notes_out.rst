Design failures of the lean output stage
========================================

These entries come from the resizing of bafsett_output_stage to a 60 uA to
70 uA class-A source, with the bias leaf at a 10 uA diode and a 10 uA tail.
Figures marked with a commit were run with ``signoff sim`` at that commit.
Figures from a working copy between aaa7d2c and 517d875 name the change
that was tried, and were run either with ``signoff sim`` or with a
transistor deck outside the repository on the extracted input pair.

Handover case beyond the new class-A current
--------------------------------------------
The loop bench drew a fixed 128 uA at the line's end for its handover case,
which was 0.8 of the old 160 uA. With M7 at 62 uA that current turned M6
off, and the measure found no unity-gain crossing (loop bench, tt). The draw
is now 52 uA, 0.8 of M7's 65 uA with the pin at 2.0 V.

Narrow reference sources carrying substrate current
---------------------------------------------------
The first clamp references were W = 2, L = 2 sources on vbp, meant for
0.5 uA. With 4 V of drain voltage they carried 2.9 uA at tt, of which 2.0 uA
was the impact-ionization current of that width's model bin. W = 3 does the
same at the ss corners. From W = 4 at L = 2 upward the current follows the
diode's density within 2% at all five corners (1.17 uA at W = 4), so no
source on vbp is narrower than 4 um. The same current made the first
low-clamp reference sit 28 mV above the settled o1.

Low clamp cut with the boost
----------------------------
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
---------------------------------------------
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
-----------------------------------
With the output device at W = 20, L = 1 the high clamp engaged late, and
M6 peaked at twice its settled current (settle
bench, tt). At W = 10, L = 0.5 it peaks at 1.23 times (tt) and at most
1.37 times (ss_cold) at 517d875.

Miller capacitor scaled with the pair
-------------------------------------
Halving the Miller capacitor with gm1 (0.8 pF) kept unity gain at 8 MHz to 9 MHz,
but a falling input edge then kicked o1 with the charge of the pair's
common-source node, and the pin undershot by 84 mV to 96 mV (settle bench,
tt). With a 1.35 pF capacitor the deck with the schematic input pair read
27 mV where the extracted pair read 44 mV (tt), because the drawn pair's n-well adds to that node, so such
runs use the extracted pair. The capacitor is 1.6 pF (28 um square), which
holds the undershoot to 11 mV to 47 mV over the locked corners. Unity gain
is then 3.9 MHz to 10.5 MHz, below 5 MHz at ss_hot.

M6 at L = 2
-----------
At W = 396, L = 2, M6's gate load on o1 was about 1.4 pF. The falling undershoot
was 96 mV and the phase margin 61 to 63 degrees (tt). At the same W/L with
L = 1 the undershoot fell to 84 mV, the margin rose to 68 to 69 degrees and
the offsets stayed at 0.004 mV and 0.028 mV (tt, both with a 0.8 pF
capacitor), and the gate area fell by 600 um2.

Nulling resistor above 10 kohm
------------------------------
A 15 kohm resistor raised unity gain and cut the falling undershoot, but the
low clamp rang at 28 MHz during the handover, with M6 swinging between
6 uA and 21 uA. At 20 kohm the falling undershoot grew to 163 mV. The
resistor is 10 kohm (L = 11).

High clamp overrun by the faster boost
--------------------------------------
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
---------------------------------------
Halving the low clamp's output (MLC at W = 16) was tried first to curb o1's
rise at the end of the low phase. M6 then peaked higher (2.69 times at tt
and 4.76 times at ff_cold, scratch), because with M6 held off the pin rose
faster and the Miller current into o1 grew.

Slow class-A approach at ss_hot
-------------------------------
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
--------------------------
MR6 at 60 um left M6 at 3.5 uA after the boost at ss_hot. The rising edge
then overshot by 10.8 mV, just outside the 10 mV band, and settled in
2.51 us (settle bench, ss_hot, working copy of 6d51966 with MR6 at 60 um).
With MLV at L = 8 as well, M6 fell to 1.65 uA and the edge took 2.50 us.
MR6 is 50 um.

Falling undershoot at ss_cold
-----------------------------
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
----------------------------------------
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
