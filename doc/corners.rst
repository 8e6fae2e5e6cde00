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

On the linear-drive sheet (clean-clone ``.ci/run`` at commit a98c26a) the
configuration keeps all nine crossings, because each one's rise (1.70 us to
1.90 us) comes within 20% of the 2.0 us row. Every row is met there. The
least margins are the comparator pairs' headroom at 0.2 V, 55.1 mV at
fs_hot_high against 50 mV, where the W = 16, L = 2 rising pair over its
L = 1 legs has less drain margin than the earlier sheet's 97 mV, the
30-sample dead-zone edge, 62.8 mV at ff_cold (sample 18), the boost-loop
margin with 0.5 mA drawn, 50.0 degrees at fs_hot_high, and the smaller
dead-zone edge, 74.9 mV at tt_rc_low_cold_low. The rise is slowest at
sf_hot_high (1.90 us) and the worst line of the drive bench at fs_hot_low
(1.94 us).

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
times its threshold sigma. The table is from ``make signoff`` at commit
8704f67 at tt, on the extracted pair, with each device's units added up.

.. list-table::
   :header-rows: 1

   * - Device
     - W / L (um)
     - Offset sigma (mV)
     - Share of variance
   * - M1 and M2, pair, 8 units of 16 / 4 each
     - 128 / 4
     - 0.545 each
     - 25.1% each
   * - M3, mirror diode, 4 units
     - 64 / 4
     - 0.542
     - 24.9%
   * - M4, mirror output, 4 units
     - 64 / 4
     - 0.544
     - 25.0%
   * - all 58 others
     -
     - 0.003
     - under 0.01%

The predicted sigma is 1.087 mV at tt and 1.065 to 1.126 mV over the locked
corners (row offset_sigma_predicted, 1.2 mV). The 30 fixed-seed samples of the
mismatch bench give 1.083 mV at tt. Halving the tail to 10 uA left the pair's
share unchanged, because the pair runs in weak inversion, where its gm follows
the current, as the mirror's gm nearly does.

Comparator edges
----------------

The edge bench shifts each comparator threshold in turn by 1 mV and reads the
shift of each dead-zone edge at 2.5 V input, so the predicted edge sigma is the
root sum of each gain times its threshold sigma. The comparators were sized
from it. The table is from ``make blocks`` at commit 8704f67 and gives the
devices with the largest share of each edge's variance at tt.

.. list-table::
   :header-rows: 1

   * - Edge
     - Device
     - W / L (um)
     - Edge per threshold
     - Edge sigma (mV)
     - Share
   * - rising
     - MNrB, sense-side leg diode
     - 4 / 2
     - -1.30
     - 3.78
     - 32.3%
   * - rising
     - MRO, pull mirror
     - 8 / 2
     - 1.31
     - 2.69
     - 16.4%
   * - rising
     - MRQ, push mirror
     - 40 / 1
     - 1.42
     - 2.69
     - 16.3%
   * - rising
     - MNrA, in-side leg diode
     - 4 / 2
     - 0.63
     - 1.84
     - 7.6%
   * - rising
     - MTrB, sense-side tail
     - 28 / 11
     - -2.52
     - 1.72
     - 6.7%
   * - falling
     - MTfB, sense-side tail
     - 28 / 11
     - 3.28
     - 2.24
     - 20.3%
   * - falling
     - MNfB, sense-side leg diode
     - 8 / 4
     - 1.54
     - 2.23
     - 20.0%
   * - falling
     - MFD, pull-down replica
     - 5 / 1
     - -0.58
     - 2.11
     - 17.9%
   * - falling
     - MFQ, pull mirror
     - 11.2 / 4
     - -1.54
     - 1.89
     - 14.3%
   * - falling
     - MTfA, in-side tail
     - 28 / 11
     - -2.32
     - 1.59
     - 10.1%

The predicted sigma is 6.7 mV for the rising edge and 5.0 mV for the falling
edge at tt, and 6.3 to 6.9 mV and 4.6 to 5.5 mV over the locked corners. Four
sigma of the rising edge is therefore about 27 mV, over the 20 mV that the plan
allows. Every NMOS mirror carried 100 kohm of source degeneration at
8704f67, without which the mirrors' own mismatch dominated. The next commit
halved it and doubled the mirrors' widths, because the crossed configuration
showed the comparator pairs out of saturation at 0.2 V at the fs crossings
(doc/design_failures.rst), so the edge sigmas above read low for the final
sheet; the edge bench was not run again on it. The rising comparator's leg diodes
and pull mirror are L = 2 at half width, so that their poles sit above the
boost loop's crossover, and that shortening raised the rising sigma from
about 4.8 mV. Over 30 samples at ff_cold (crossed configuration, row
dead_zone_mismatch) the least edge is given in the crossing section above. A
30-sample run at ff_hot, the corner with the least nominal edge, was stopped
after 16 samples for machine time: those read a least edge of 61.7 mV, a mean
of 69.0 mV and a sigma of 4.4 mV, so that corner has little margin over the
60 mV row and has no row of its own yet.

The linear-drive sheet changed the rising comparator's devices (a W = 16,
L = 2 pair, L = 1 legs, mirrors and fold, a push at 10.5/6 of the fold), and
the table above still lists the 8704f67 sheet, because the edge bench was not
run again at every corner on the new one. A scratch edge-bench run of an
earlier cut of the rising comparator predicted 8.9 mV of rising-edge sigma at
tt and 15.5 mV at ss_cold. The 30-sample deadzone run at ff_cold (crossed
configuration, commit adc55ff) reads a rising-edge sigma of 9.99 mV and a
falling one of 2.94 mV, with the least edge of both at 62.8 mV (sample 18)
against the 60 mV row. The nominal edges at the locked corners are 83.4 mV
to 101.5 mV rising, with the widest of the three input levels at 106.9 mV
(ss_hot), and 78.1 mV to 103.9 mV falling (deadzone bench, adc55ff).

The comparator block bench (``make blocks`` at commit e321924, the sheet of
adc55ff) holds the pin and sense with sources and reads each auxiliary
current against in - sense, and the onset and release after a 400 mV step
past the edge and back. Currents beyond the edge are the lesser of the two
levels, limits and slopes span both.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rising edge, 0.5 V / 2.8 V (mV)
     - Falling edge, 0.5 V / 2.8 V (mV)
     - 50 mV beyond, up / down (uA)
     - 200 mV beyond, up / down (uA)
     - Limit, up / down (mA)
     - Largest slope, up / down (mS)
     - Onset / release, up (ns)
     - Onset / release, down (ns)
   * - tt
     - 96.6 / 92.7
     - 91.6 / 89.4
     - 185 / 185
     - 667 / 630
     - 0.94 to 1.01 / 0.84 to 0.85
     - 4.13 / 3.98
     - 82 / 298
     - 215 / 349
   * - ss_hot
     - 105.3 / 101.7
     - 106.0 / 104.0
     - 158 / 167
     - 560 / 571
     - 0.86 to 0.90 / 0.82 to 0.85
     - 3.67 / 3.63
     - 108 / 347
     - 243 / 403
   * - ss_cold
     - 103.2 / 97.7
     - 93.8 / 90.4
     - 175 / 210
     - 648 / 696
     - 0.92 to 1.01 / 0.91 to 0.93
     - 3.85 / 4.53
     - 93 / 271
     - 210 / 302
   * - ff_cold
     - 87.9 / 84.0
     - 82.0 / 79.7
     - 216 / 201
     - 793 / 688
     - 1.04 to 1.13 / 0.84 to 0.85
     - 4.87 / 4.34
     - 68 / 259
     - 193 / 288
   * - ff_hot
     - 87.0 / 84.5
     - 93.3 / 91.8
     - 177 / 156
     - 666 / 545
     - 0.96 to 1.03 / 0.74 to 0.76
     - 4.23 / 3.42
     - 74 / 338
     - 220 / 391

The block bench's onset counts from the start of a 400 mV step to 70 uA of
auxiliary current with the pin held, so it is longer than the settle bench's
onset, where the full 2.3 V edge overdrives the comparator. The falling onset
branch takes its charge from the input step through a 100 fF capacitor, so
a 400 mV step brings much less of it than the 2.3 V edge, and the falling
onset reads 193 ns to 243 ns here against 27 ns to 46 ns in the settle bench.
The rows on the transfer, the limit and the slope are judged from this
bench.

Supply branches
---------------

The branches bench prints the current of every PMOS whose source is on vdd,
with the input at 0.2 V, where M7 sees the most drain voltage. The table is
from ``make branches`` at commit e321924. The rising comparator's fold,
push, replica and onset branches sit behind source resistors, so the bench
does not list them, and the listed branches add to 107.4 uA of the 113.2 uA
that the supply delivers at tt. The deadzone bench gives 9.9 uA for both
comparators together at tt with the input at 1.5 V, those branches included.
The falling comparator draws from vdd through its tails alone.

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
     - 2.4
   * - input tail
     - MPT
     - 11.7
   * - output stage source
     - M7
     - 75.8
   * - o1 clamp references and tails, settled
     - MLS, MLT, MHX and switches
     - 2.7
   * - comparator tails
     - MTrA, MTrB, MTfA, MTfB
     - 4.5
   * - rising fold, push, replica and onset branches, behind source resistors
     - MRD, MRQ, MRR, MOX, MOS, MOR, MOB
     - 5.8 (supply less the listed branches)
   * - supply at tt
     -
     - 113.2
