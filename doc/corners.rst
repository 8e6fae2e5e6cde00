Corners, crossings and matching
===============================

Bafsett is signed off at the five locked corners in signoff/bafsett.toml
and at the crossings kept in signoff/bafsett_crossed.toml. In both the input
pair is simulated from the capacitance-only extraction of its layout and the
other four leaves from their schematics. Unless a table names another run,
its figures come from ``make signoff`` at commit da93f68.

Crossings
---------

The crossings of process, supply and temperature that the locked corners
leave out were run once with every bench. The first cut (commit 970ecb0) was
run on a scratch configuration holding the nine crossings, and the design at
e15c74e on a copy of signoff/bafsett_crossed.toml holding the six crossings
that it does not keep, with ``signoff sim -j 8``. Neither scratch
configuration is committed. The rising-pin clamp that e15c74e still had was
off at every DC and small-signal operating point and was removed afterwards
(doc/design_failures.rst). signoff/bafsett_crossed.toml keeps the two
crossings where a row failed on the first cut. No row came within 20% of its
limit, and the configuration also keeps the crossing with the least
dead-zone edge. The last column gives the row with the least margin, from
da93f68 for the kept crossings and from e15c74e for the others.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature
     - First cut
     - Least margin
     - Kept
   * - fs_hot_high
     - fs, 5.5 V, 105 C
     - offset_wide and function 14.36 mV, no rising edge at 0.2 V
     - phase_margin 74.3 deg
     - yes
   * - fs_hot_low
     - fs, 4.5 V, 105 C
     - offset_wide and function 12.70 mV, no rising edge at 0.2 V
     - phase_margin 74.0 deg
     - yes
   * - tt_rc_low_cold_low
     - tt, res and cap low, 4.5 V, -40 C
     - met
     - dead_zone 75.3 mV
     - yes
   * - sf_cold_low
     - sf, 4.5 V, -40 C
     - met
     - dead_zone 84.3 mV
     - no
   * - fs_cold_low
     - fs, 4.5 V, -40 C
     - met
     - dead_zone 79.2 mV
     - no
   * - sf_hot_high
     - sf, 5.5 V, 105 C
     - met
     - phase_margin 74.1 deg
     - no
   * - ss_hot_high
     - ss, 5.5 V, 105 C, res and cap high
     - met
     - phase_margin 78.0 deg
     - no
   * - ff_cold_low
     - ff, 4.5 V, -40 C, res and cap low
     - met
     - dead_zone 77.6 mV
     - no
   * - tt_rc_high_cold_low
     - tt, res and cap high, 4.5 V, -40 C
     - met
     - dead_zone 87.7 mV
     - no

signoff/bafsett_crossed.toml also carries the 30-sample dead-zone row at
ff_cold. Over the 30 samples the smaller edge is 68.5 mV at least, 72.6 mV on
average, with a sigma of 2.04 mV (mean less three sigma 66.5 mV).

Two figures that no row judges miss their targets at crossings dropped from
the configuration (run at e15c74e). The settled clamp current is 5.28 nA at
sf_hot_high against a 5 nA target, and at
sf_cold_low the loop bench's handover case reads 134.7 degrees at 0.26 MHz.
That reading is the low clamp's own loop, because the clamp acts at the
operating point of that case, so it is not a phase margin of the main loop.

Headroom at the bottom of the range
-----------------------------------

With 0.2 V at the input the pair drains sit one mirror gate-source voltage
above ground. The headroom bench gives the least Vds - Vdsat of the main pair
devices and of the four comparator pair devices. The rows pair_headroom and
comparator_headroom hold both to 50 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Main pair (mV)
     - Comparator pairs (mV)
   * - tt
     - 321.5
     - 328.7
   * - ss_hot
     - 284.3
     - 301.5
   * - ss_cold
     - 388.5
     - 397.9
   * - ff_cold
     - 348.2
     - 353.0
   * - ff_hot
     - 249.9
     - 256.6
   * - fs_hot_high
     - 126.7
     - 152.3
   * - fs_hot_low
     - 130.3
     - 155.1
   * - tt_rc_low_cold_low
     - 369.0
     - 376.4

At the top of the range (input VDD - 1.6 V) the comparator tails keep at
least 134 mV of Vds - Vdsat (sf_cold_low) and 178 mV at ss_cold. Those
figures come from the headroom deck of commit b47a5d5, run with
``signoff sim -j 2`` on both configurations. The comparators have not changed
since.

Random offset
-------------

The kit applies mismatch as one threshold shift per instance, 12.0 mV um over
the square root of W L for pfet_g5v0d10v5 and 8.2 mV um for nfet_g5v0d10v5.
The sensitivity bench shifts each threshold in turn by 1 mV and reads the
offset at 2.5 V input, so the predicted sigma is the root sum of each gain
times its threshold sigma. The table is from
``signoff sim -j 2 signoff/bafsett.toml sensitivity --corner tt --schematic``
(``make branches``) at da93f68, which keeps the schematic's device names.
The extracted pair gives the same 1.096 mV.

.. list-table::
   :header-rows: 1

   * - Device
     - W / L (um)
     - Threshold sigma (mV)
     - Offset per threshold
     - Offset sigma (mV)
     - Share of variance
   * - M4, mirror output
     - 64 / 4
     - 0.513
     - -1.080
     - 0.553
     - 25.5%
   * - M3, mirror diode
     - 64 / 4
     - 0.513
     - 1.077
     - 0.552
     - 25.4%
   * - M2, pair (inp)
     - 128 / 4
     - 0.530
     - -1.025
     - 0.543
     - 24.6%
   * - M1, pair (inn)
     - 128 / 4
     - 0.530
     - 1.025
     - 0.543
     - 24.6%
   * - all 55 others
     -
     -
     - under 0.003
     - 0.001
     - under 0.01%

The predicted sigma is 1.096 mV at tt and 1.068 to 1.140 mV over the locked
corners (row offset_sigma_predicted, 1.2 mV). The 30 fixed-seed samples of
the mismatch bench give 1.094 mV at tt. Both clamps are off when settled, so
their comparators no longer add to the offset.

Supply branches
---------------

The branches bench prints the current of every PMOS whose source is on vdd,
with the input at 0.2 V, where M7 sees the most drain voltage. The table is
from ``make branches`` at da93f68. The idle bench gives 277.0 uA for the
whole supply at tt.

.. list-table::
   :header-rows: 1

   * - Branch
     - Devices
     - Current (uA)
   * - reference diode (the bench sinks 10 uA)
     - MPD
     - 10.4
   * - vbn leg
     - MPN
     - 9.3
   * - input tail
     - MPT
     - 22.0
   * - output stage source
     - M7
     - 169.2
   * - clamp references and comparator tails
     - MLS, MLT, MHS, MHT
     - 8.8
   * - comparator tails
     - MTrA, MTrB, MTfA, MTfB
     - 36.7
   * - comparator folds and standing currents
     - MRP, MRQ, MRS, MFP, MFO
     - 19.1
   * - total of the branches
     -
     - 275.5
