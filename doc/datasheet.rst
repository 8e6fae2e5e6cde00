Bafsett column output buffer
============================

Bafsett is a unity-gain column buffer for the source driver of an automotive
instrument-cluster TFT-LCD. It drives one data line, modelled as five sections
of 2 kohm and 30 pF, and settles its pin to within 10 mV of the input in well
under 3.5 us over 4.5 V to 5.5 V and -40 C to 105 C. It is built on SKY130
g5v0d10v5 devices and kit passives.

The signal path is a two-stage Miller amplifier: a PMOS pair (M1, M2) with an
NMOS mirror load (M3, M4), then a class-A NMOS common-source stage (M6) with a
PMOS current-source load (M7), compensated by a 1.6 pF MIM capacitor in series
with a 10 kohm poly resistor. Two comparators watch the input against the pin.
Once the difference passes a dead zone of about 80 mV to 110 mV, depending on
corner, the rising comparator turns on an auxiliary PMOS pull-up or the
falling one an auxiliary NMOS pull-down, in proportion to the excess. Each
auxiliary device is source-degenerated and mirrors a replica inside its
comparator, which takes the pair's differential current less a built-in
offset current, so the boost grows at under 5 mS beyond the edge and limits
near 1 mA, set by the comparator tails. The gate is fed from the replica
through poly, which sets the boost loop's dominant pole, and an onset branch
in each comparator brings 70 uA within 46 ns of an input edge. Inside the
dead zone both auxiliary devices are off, so a
settled buffer is a quiet class-A amplifier whose offset the main loop alone
sets. Two small comparators clamp o1 against replicas of M6. The low clamp
keeps M6 conducting while the rising boost holds o1 down. The high clamp is
enabled only while the rising boost holds up_n low, so M6 is free on a falling
edge. Both carry a few nanoamperes when the buffer is settled.

The channel draws about 113 uA at 5 V and 27 C and holds about 5,400 um2 of
gate area, so a thousand columns draw 0.11 A. The figures in this
description come from the clean-clone ``.ci/run`` at commit a98c26a, which
the electrical characteristics below tabulate.

Block diagram
-------------

::

                 ibias (10 uA sunk from the pin)
                   |
             +-----------+   vbp, vbn, tail
             |   bias    |-------------------------------+
             +-----------+                               |
                                  o1                     v
   in --+--> inp +------------+ -----> +----------------+   out
        |        | input_pair |        |  output_stage  |---+---2k---+--- ...
        |   +--> inn          |        | M6, M7, Cc, Rz |   |       30p
        |   |    +------------+        | o1 clamps, up_n|   |
        |   +-------------------- out -+----------------+   |
        |                                                   |
        +--> in  +-------------+  up_n, dn  +-----------+   |
                 | comparators | ---------> | auxiliary |---+
        +--> sense             |            +-----------+   |
        |        +-------------+                            |
        +---------------------- out ------------------------+

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd
     - supply
     - 4.5 V to 5.5 V
   * - vss
     - supply
     - ground
   * - ibias
     - input
     - reference, 10 uA sunk from the pin by the driver's bias generator; the
       gate and drain of a PMOS diode
   * - in
     - input
     - gray-level voltage from the DAC, 0.2 V to VDD - 1.6 V
   * - out
     - output
     - buffer pin, to the data line

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply, vdd
     - 4.5
     - 5.0
     - 5.5
     - V
   * - Ambient temperature
     - -40
     - 27
     - 105
     - C
   * - Reference current sunk from ibias
     -
     - 10
     -
     - uA
   * - Input range
     - 0.2
     -
     - VDD - 1.6
     - V
   * - Load: data line of five sections
     -
     - 2 kohm, 30 pF each
     -
     -
   * - Input source
     -
     - 1 kohm, 5 ns edges
     -
     -

Every bench drives the input through 1 kohm with 5 ns edges and loads the pin
with the five-section line. The five locked corners are tt (5.0 V, 27 C), ss at
4.5 V and 105 C (ss_hot) and -40 C (ss_cold), and ff at 5.5 V and -40 C
(ff_cold) and 105 C (ff_hot). The crossings fs_hot_high, fs_hot_low and
tt_rc_low_cold_low are judged in signoff/bafsett_crossed.toml and listed in
doc/corners.rst.

Power-up
--------

The buffer has no enable and no power-on reset. While the supply ramps with
the input already present, the pairs are starved below about vdd = in + 1.3 V,
and each comparator's small standing current holds its auxiliary device off.
The pin then follows the supply for a while, above the input, until the main
loop takes hold. With the supply ramped from 0 V to its corner value over
200 us and the input at 0.2 V (powerup bench, ``signoff sim`` at the five
locked corners, commit 1f93791), the pin rises at most 710 mV above the input
at tt, when the supply is at 1.00 V, and returns within 10 mV of the input
once the supply passes 1.21 V. Over the locked corners the largest lift is
464 mV (ff_hot) to 882 mV (ss_cold), and the pin is within 10 mV of the input
by a supply of 1.01 V (ff_hot) to 1.38 V (ss_cold). A data line must therefore not be sampled
before the supply has passed 1.4 V. The idle bench's ramp over 20 us with the
input at 2.5 V leaves the pin within 0.073 mV of the input 40 us after the
ramp starts at every locked corner (row startup).

Electrical characteristics
--------------------------

.. include:: characteristics.rst

The offset rows are untrimmed, because the product has no trim. The random
offset is 30 fixed-seed mismatch samples of the whole buffer at tt.

Typical curves
--------------

The plots are drawn by ``make plots`` from the same sign-off run as the table
above (commit 55acafa), and each names its run folder and commit.

.. figure:: plot_settle.png

   Settling at tt, 0.5 V to 2.8 V and back, at the pin and at the line's far
   end, with the 10 mV band of the pin.

.. figure:: plot_offset.png

   Systematic offset (out - in) against input level at the five locked
   corners.

.. figure:: plot_loop.png

   Main-loop gain and phase at 1.5 V, Tian injection in the inn wire, at the
   five locked corners.

.. figure:: plot_mismatch.png

   Random offset at 2.5 V, 30 fixed-seed mismatch samples at tt.

.. figure:: layout_input_pair.png

   The drawn input pair and mirror, 60 um by 99 um (``make picture``).

Model
-----

bafsett/model.py writes the buffer as its node equations. The command bench
``model`` runs the blocks alone at the corner through the same models and
netlists as the transistor benches, then builds the model from those runs:

.. list-table::
   :header-rows: 1

   * - Part of the model
     - Block run
   * - Pair: one device law against source-gate voltage, the tail source
       against its voltage, balanced o1 and output conductance at 65 input
       levels
     - bias and input pair, dc sweeps with the tail held, then an op per
       level with o1 free
   * - M7 less M6 into the pin, against o1 and the pin; both o1 clamps
       against o1 at about twelve depths of up_n, placed where the high
       clamp's enable moves
     - bias and output stage, o1, the pin and up_n held, o1 ramped one
       grid step a millisecond for the pin table, dc sweeps for the clamps
   * - Comparator output current into each auxiliary gate, against in - sense
       and the gate's distance from its idle rail, read bilinearly across the
       onset branch's cut-off
     - bias and comparators, gates held, sense ramped one 5 mV step a
       millisecond at 0.5 V, 1.5 V and 2.8 V
   * - Each comparator's drive lost while sense slews, per volt per
       microsecond, applied to the replica path's current
     - comparators with the gate held past the onset branch, sense ramped at
       10 V/us
   * - Auxiliary current into the pin against gate and pin voltage
     - auxiliary devices, nested dc sweep
   * - Capacitance of o1, the pin, the tail and both gates; Cc, Rz and the
       direct o1-to-pin capacitance
     - every block at its settled level, ac from 100 kHz to 1 GHz
   * - Each auxiliary gate's capacitance, and its share to the pin, against
       the gate's depth below its idle rail
     - comparators and auxiliary devices, ac at 1 MHz over 0 V to 2.5 V of
       depth
   * - Each comparator's onset and release delay, and the overshoot of its
       output current after a step (a fast and a slow term, each a gain and a
       time constant)
     - comparators with both gates and the pin held, in stepped past each
       edge and back
   * - Input noise of the pair, and the output stage's noise referred to o1
     - .noise of the pair and of the output stage

The settled offset is the first stage absorbing its own imbalance:
out - in = (g1 (V_needed - V_balanced) - I_clamp) / gm1, where V_needed is the
o1 at which M6 sinks M7's current at that pin level and V_balanced the o1 of a
balanced pair. The random offset adds each pair and mirror device's threshold
draw, from the kit's coefficients and its area, weighted by gm_i / gm1.
Settling integrates o1, the pin, the Miller branch, the tail, both auxiliary
gates and the five line nodes with scipy from the settled state at the start
level, with the input ramped over 5 ns. The loop gain and phase margin come from
the same equations linearized at a settled level, with the pair's inn input
split from the pin. Output noise is an estimate from the .noise runs of the
blocks, shaped by the closed loop and integrated from 1 kHz to 1 GHz. It
reads low at the pin: the output stage's noise, taken with o1 held, is
referred back through the first stage and shaped by T / (1 + T), which holds
within the loop's bandwidth. Most of the pin's noise lies above it, where
M6's channel noise and the thermal noise of Rz reach the pin through Cc and
the line's first section, a path this referral leaves out.

Each auxiliary gate is a state of the model. Its comparator's table current
charges the gate's own capacitance at its depth, and the pin's share of that
capacitance couples the pin's swing in. Each comparator acts on the input
error as it stood one onset delay earlier while it turns on and one release
delay earlier while it turns off. While it turns on, its current
overshoots by two gains that decay with their own fitted time constants,
never past the table current's sign, and the pin's slew takes away a fitted
share of the replica path's current. The o1 clamps are tabled over
up_n as well as o1, so the high clamp is enabled in the equations exactly
where up_n enables it in the transistors. Every one of these parameters comes
from a block run at the corner.

The figures below are from the model bench at the five locked corners at
commit e321924. The model's rising settling time agrees with the transistor
run of the same bench within 11.6% at tt (locked row, 15%), 1.9% to 3.0% at
the cold corners and 15.1% and 17.4% at ff_hot and ss_hot. Its peak pull-up
current on the rising edge agrees within 0.7% at tt (project row, 20%) and
within 3.1% at every corner. The falling settling time agrees within 7.5% at
ss_cold but reads 22% to 35% fast at the other corners. After the falling
boost the transistors' pull-down releases slowly and the pin undershoots by
18 mV to 55 mV, which the equations do not hold, so the target stands on
signoff/pending (model_fall_agreement). The model's dead-zone edge is 79.5 mV
to 101.7 mV.

.. figure:: plot_model.png

   The model against the transistor run of the model bench at tt, both edges,
   at the pin and at the line's far end.

The planted fault tests/faults/falling_mirror_even.patch draws the falling
comparator's pull mirror at its diode side's size, which removes most of the
falling built-in offset. The model's dead-zone edge then falls below the
project's 60 mV row (31.7 mV at ff_hot, model bench on a patched copy of
e321924), and
``signoff run`` checks that the row catches it at every corner.

``make sweep`` runs the model over 256 gray levels at tt, ss_cold, ss_hot and
ff_cold, outside CI, and doc/sweep.rst records its result from commit 74a6568.
No level misses a limit. The worst systematic offset is 0.085 mV (ss_hot, at
0.2 V), three times the random sigma stays between 3.15 mV and 3.40 mV, and the
slowest transition takes 1.75 us (ff_cold, between 0.2 V and 3.9 V). The
settling times carry the model's error at that commit, when its falling
transitions read 16% to 37% long. The sweep was not run again on the
linear-drive sheet.

.. figure:: plot_sweep.png

   The gray-level sweep on the model: systematic and three-sigma random offset
   at each level, and the slower of the transitions into and out of it.

Porting from the 0.35 um original
---------------------------------

Bafsett starts from the buffer described in "Low Offset Voltage and High Slew
Rate Buffer Amplifier for TFT-LCD Applications" (Hsu and Wang), section 2 for
the circuit and section 4, Table 1, for its simulated figures. That buffer was
simulated in a 0.35 um 5 V CMOS process at 5 V with the same five-section line.

The input stage changed most. The original has a fully differential PMOS input
stage with a common-mode feedback stage that sets the output stage's input.
Bafsett uses a single PMOS pair with an NMOS mirror and keeps the ratio
condition (W/L)4 / (W/L)6 = I_tail / (2 I7) with every current from one diode,
so the systematic offset is set by the finite gain alone and no second loop is
needed. The pair devices are 512 um2 each to hold the random offset near 1.1 mV
sigma with the kit's 12 mV um threshold coefficient.

The comparator boost is kept, with a deliberate dead zone. In the original the
comparators switch the auxiliary transistors fully on or off. With the line's
first 2 kohm the pin moves within nanoseconds, so a switching boost rings
across both thresholds. Bafsett's boost is a proportional transconductance
beyond the dead-zone edge, a degenerated mirror of a replica that carries
only the comparator's current beyond its built-in offset, so the boost
starts within tens of nanoseconds without a standing current and is bounded
near 1 mA. The dead zone (78.1 mV at its narrowest corner, run at a98c26a)
is wider than the settled offset stack, so the auxiliary devices carry at
most 0.004 uA when settled. The o1 clamps are new. They keep M6 out of the way of the boost.

Devices, supply, temperature and range changed with the application. Bafsett
uses the kit's g5v0d10v5 devices (5 V gate oxide), so lengths are 2 um to 8 um
in the matched and biasing devices. It must hold its rows from 4.5 V to 5.5 V
and from -40 C to 105 C for an automotive panel, where the original reports 5 V
only. A PMOS pair over an NMOS mirror limits the input to 0.2 V to VDD - 1.6 V
(2.9 V at 4.5 V), against the original's 0.0 V to 4.6 V swing, so the gamma
voltages of the driver must fit that range.

Figures on the same line load. The original's column is copied from its Table 1
(simulation, 5 V). Bafsett's are from the clean-clone ``.ci/run`` at commit
a98c26a (transistors, extracted pair) at tt, with the worst of the five locked corners
in parentheses. The two
settling definitions differ. The original reads settling from a 100 kHz square
wave, and Bafsett from a 0.5 V to 2.8 V step to within 10 mV.

.. list-table::
   :header-rows: 1

   * - Figure
     - Original, Table 1
     - Bafsett
   * - Process
     - 0.35 um CMOS
     - SKY130 g5v0d10v5
   * - Supply
     - 5 V
     - 4.5 V to 5.5 V
   * - Range
     - 0.0 V to 4.6 V output
     - 0.2 V to VDD - 1.6 V input
   * - Unity-gain bandwidth
     - 665 MHz
     - 5.4 MHz to 6.5 MHz (3.9 MHz to 10.5 MHz)
   * - Phase margin
     - 54 deg
     - 85.9 deg, least of five levels (76.6 deg)
   * - DC gain
     - 46.4 dB
     - not measured
   * - Offset, black levels
     - 10.36 mV (0.0 V to 1.2 V)
     - 0.163 mV over 0.2 V to VDD - 1.6 V (worst corner)
   * - Offset, mid levels
     - 1.88 mV (1.2 V to 3.4 V)
     - 0.076 mV over 1.0 V to 2.5 V (worst corner)
   * - Offset, white levels
     - 6.53 mV (3.4 V to 4.6 V)
     - outside Bafsett's range
   * - Random offset sigma
     - not given
     - 1.08 mV
   * - Slew rate, rising and falling
     - 79.87 V/us and 625.98 V/us
     - not measured
   * - Settling, rising
     - 2.31 us
     - 1.77 us (1.83 us)
   * - Settling, falling
     - 0.80 us
     - 0.41 us (0.48 us)
   * - Power
     - 1.98 mW
     - 0.57 mW (113 uA at 5 V)
   * - Gate area
     - not given
     - 5,412 um2, with 833 um2 of MIM capacitor apart

What was not run
----------------

No figure here comes from silicon or from a layout of the whole buffer. Only
the input pair is drawn and extracted (capacitance only). Slew rate and DC gain
were not measured. The output noise is the model's estimate from the pair's
and output stage's block .noise runs, because ngspice's devices are silent in
a transient. No bench takes .noise of the whole buffer at the pin, so the
estimate has not been compared with one there. The branches bench and the
blocks benches (comparator block bench, edge sensitivities, power-up ramp)
have no row and run only with ``make branches`` and ``make blocks``, and the
boostloop bench has no row yet. The edge-sensitivity table in doc/corners.rst
was not run again on the linear-drive sheet, nor was the 256-level sweep. The
dead-zone edge over 30 mismatch samples is judged at ff_cold only. The
boost's peak, early charge and rise rate, the pull-down's boost-loop margin,
the input step's kick of M6, the model's falling agreement and CI's CPU time
miss their targets and stand on signoff/pending.
