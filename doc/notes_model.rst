Model design notes
==================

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
---------------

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
----------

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
