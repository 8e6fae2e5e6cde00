Bafsett column output buffer
============================

Bafsett is a unity-gain column buffer for the source driver of an automotive
instrument-cluster TFT-LCD. It drives one data line, modelled as five sections
of 2 kohm and 30 pF, and settles its pin to within 10 mV of the input in well
under 3.5 us over 4.5 V to 5.5 V and -40 C to 105 C. It is built on SKY130
g5v0d10v5 devices and kit passives.

The signal path is a two-stage Miller amplifier: a PMOS pair (M1, M2) with an
NMOS mirror load (M3, M4), then a class-A NMOS common-source stage (M6) with a
PMOS current-source load (M7), compensated by a 1.5 pF MIM capacitor in series
with a 6.5 kohm poly resistor. Two comparators watch the input against the pin.
Once the difference passes a dead zone of about 90 mV, the rising comparator
turns on an auxiliary PMOS pull-up or the falling one an auxiliary NMOS
pull-down, in proportion to the excess. Inside the dead
zone both auxiliary devices are off, so a settled buffer is a quiet class-A
amplifier whose offset the main loop alone sets. Two small comparators clamp o1
against replicas of M6 while the boost acts, and carry a few nanoamperes when
the buffer is settled.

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
        |   |    +------------+        | o1 clamps      |   |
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
   * - M7 less M6 into the pin, and both o1 clamps, against o1 and the pin
     - bias and output stage, o1 and the pin held, nested dc sweep
   * - Comparator output current into each auxiliary gate, against in - sense
       and the gate's distance from its idle rail
     - bias and comparators, gates held, dc sweeps at 0.5 V, 1.5 V and 2.8 V
   * - Auxiliary current into the pin against gate and pin voltage
     - auxiliary devices, nested dc sweep
   * - Capacitance of o1, the pin, the tail and both gates; Cc, Rz and the
       direct o1-to-pin capacitance
     - every block at its settled level, ac from 100 kHz to 1 GHz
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
blocks, shaped by the closed loop and integrated from 1 kHz to 1 GHz.

The locked row holds the model's rising settling time to 15% of a transistor
run of the settle bench made in the same command at tt, where it agrees within
0.84%. At the other four corners the rising error is 5.8% to 8.0%, and it is
printed there without a limit. The agreement at tt is closer than the
waveforms. The model's pull-up starts about 50 ns early and peaks at 365 uA
against 230 uA in the transistors, then carries less current through the
handover, and the two differences nearly cancel in the settling time. In the
transistors the comparators' fold diodes (L = 16) turn off slowly, so the push
mirror keeps feeding the auxiliary gate for a while after the edge. The model's
comparators are static apart from the gate capacitance.

The falling settling time reads 16% to 37% slow. In the transistors the high
o1 clamp acts 60 ns to 100 ns late, so o1 sits about 30 mV higher and M6 sinks
about 680 uA rather than 530 uA while the pin slews down. The falling
comparator also fires earlier than its static characteristic allows. The model
keeps the clamp and the comparators static. Its phase margin is higher than
the loop bench's because it has no mirror pole. The systematic offset follows
the transistors closely (0.0103 mV against 0.0101 mV over 1.0 V to 2.5 V at
tt), and so does the random offset (1.08 mV against 1.09 mV from 30 samples).

.. figure:: plot_model.png

   The model against the transistor run of the model bench at tt, both edges,
   at the pin and at the line's far end.

The planted fault tests/faults/falling_mirror_even.patch draws the falling
comparator's pull mirror at the fold's width. The model's dead-zone edge then
falls to 37.8 mV to 56.8 mV over the five corners, against 73.4 mV to
109.7 mV without it, and the project's 60 mV row on the model catches it.

``make sweep`` runs the model over 256 gray levels at tt, ss_cold, ss_hot and
ff_cold, outside CI, and doc/sweep.rst records its result from commit 74a6568.
No level misses a limit. The worst systematic offset is 0.085 mV (ss_hot, at
0.2 V), three times the random sigma stays between 3.15 mV and 3.40 mV, and the
slowest transition takes 1.75 us (ff_cold, between 0.2 V and 3.9 V). The
settling times carry the model's own error, so the falling transitions read
long by the 16% to 37% given above.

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
beyond the dead-zone edge, limited in current, with a 1.5 pF MIM capacitor on
each auxiliary gate. The dead zone (73.6 mV at its narrowest corner) is wider
than the settled offset stack, so the auxiliary devices carry at most 0.015 uA
when settled. The o1 clamps are new. They keep M6 out of the way of the boost.

Devices, supply, temperature and range changed with the application. Bafsett
uses the kit's g5v0d10v5 devices (5 V gate oxide), so lengths are 2 um to 8 um
in the matched and biasing devices. It must hold its rows from 4.5 V to 5.5 V
and from -40 C to 105 C for an automotive panel, where the original reports 5 V
only. A PMOS pair over an NMOS mirror limits the input to 0.2 V to VDD - 1.6 V
(2.9 V at 4.5 V), against the original's 0.0 V to 4.6 V swing, so the gamma
voltages of the driver must fit that range.

Figures on the same line load. The original's column is copied from its Table 1
(simulation, 5 V). Bafsett's are from ``make signoff`` at commit 55acafa
(transistors, extracted pair) at tt, with the worst of the five locked corners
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
     - 7.2 MHz to 10.0 MHz (5.3 MHz to 13.7 MHz)
   * - Phase margin
     - 54 deg
     - 76.4 deg, least of five levels (69.4 deg)
   * - DC gain
     - 46.4 dB
     - not measured
   * - Offset, black levels
     - 10.36 mV (0.0 V to 1.2 V)
     - 0.068 mV over 0.2 V to VDD - 1.6 V (worst corner)
   * - Offset, mid levels
     - 1.88 mV (1.2 V to 3.4 V)
     - 0.031 mV over 1.0 V to 2.5 V (worst corner)
   * - Offset, white levels
     - 6.53 mV (3.4 V to 4.6 V)
     - outside Bafsett's range
   * - Random offset sigma
     - not given
     - 1.09 mV
   * - Slew rate, rising and falling
     - 79.87 V/us and 625.98 V/us
     - not measured
   * - Settling, rising
     - 2.31 us
     - 1.27 us (1.38 us)
   * - Settling, falling
     - 0.80 us
     - 0.51 us (0.55 us)
   * - Power
     - 1.98 mW
     - 1.38 mW (277 uA at 5 V)

What was not run
----------------

No figure here comes from silicon or from a layout of the whole buffer. Only
the input pair is drawn and extracted (capacitance only). Slew rate and DC gain
were not measured. The output noise is a .noise estimate, because ngspice's
devices are silent in a transient. The branches bench has no row and runs only
with ``make branches``.
