Model design notes
==================

The model bench now reads the comparators' dynamics from block runs at the
corner. Each auxiliary gate integrates its comparator's table current into a
capacitance that depends on the gate's depth below its idle rail, plus the
share that the pin couples in. Each comparator acts on the input error as it
stood one delay earlier, its onset delay while it turns on and its release
delay while it turns off. The o1 clamps are tabled over up_n as well as o1 and
the pin, so an output stage whose high clamp is enabled from up_n is modelled
by the same equations. The figures below are from ``signoff sim -j 2
signoff/bafsett.toml model`` on the schematic leaves and the drawn input pair.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_cold
   * - rise_error_pct
     - 1.98
     - 1.61
     - 3.27
   * - fall_error_pct
     - 55.9
     - 36.6
     - 46.0
   * - rise_peak_aux_ua, model / transistors
     - 539 / 448
     - 550 / 483
     - 659 / 536
   * - peak_error_pct
     - 20.5
     - 13.9
     - 22.9
   * - fall_peak_aux_ua, model / transistors
     - 253 / 264
     - 274 / 272
     - 247 / 267
   * - onset_delay_up_ns / release_delay_up_ns
     - 42.4 / 69.3
     - 38.7 / 62.7
     - 34.8 / 61.6
   * - onset_delay_down_ns / release_delay_down_ns
     - 0 / 90.9
     - 0 / 75.0
     - 0 / 73.5
   * - c_up_pf at rest / at 2 V of depth
     - 2.13 / 1.66
     - 2.33 / 1.84
     - 1.94 / 1.49
   * - edge_mv
     - 99.0
     - 105.1
     - 85.4

The tt column is from commit bde73e3, and the ss_cold and ff_cold columns
from the commit that adds this file, whose model differs from bde73e3 only
in the check on the gate-to-pin capacitance. The output stage on this
branch has no up_n port, so its clamps are read as one layer and
high_clamp_idle_ua equals high_clamp_boost_ua.

Design failures
---------------

Gate capacitance read at one depth
   The first model read each auxiliary gate's capacitance once, at its
   settled depth (2.13 pF at tt). The gate run over depth shows 2.26 pF at the
   rail falling to 1.66 pF beyond 0.5 V, because the comparator's L = 16
   output device leaves triode as the gate moves. With the settled value the
   gate charged too slowly once it was under way. The model now takes the
   capacitance at the gate's own depth from an ac run at 1 MHz over 0 V to
   2.5 V of depth.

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
   ss_cold and ff_cold, where the falling gate reads -4.9 fF at the rail.
   That value is a transcapacitance of the device charge model with the
   pull-down off, not a fault, so only its magnitude is now held below the
   gate's own capacitance.

Clamp lag does not explain the fall
   A first-order lag on both o1 clamps was tried with time constants of 30,
   60 and 100 ns at tt. The fall error moved from 56% to 55%, 49% and 58%, so
   the lag is not the cause, and it was removed because no block run stood
   behind its constant.

Model bench without scipy
   signoff runs the bench with the system Python, which had numpy but not
   scipy, so the first run at tt stopped on the import. The machine's
   python3-scipy package was installed. A fresh machine needs scipy for the
   interpreter that signoff starts, not only for the one on the user's path.

Open items
----------

The fall still reads 56% slow at tt. Once the pull-down releases, the
model's o1 falls to 0.92 V while the transistors hold it near 0.97 V, so M6
sinks about 210 uA rather than 366 uA and the pin rebounds by 25 mV before
the linear tail. The clamps, the pair and the Miller branch remain static
there. The rising peak is 20% high, because the model's pull-up gate reaches
1.225 V of depth against 1.19 V in the transistors, and a few tens of
millivolts there move the auxiliary current by a fifth.
