Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and who worked concrete cases by hand. A second reading of the plan against
the specification added cases 10 and 11. Each case below held for the plan.
The last column names the bench or test that covers it, with the figure it
prints, and the result of ``signoff run signoff/bafsett.toml`` on the
schematic netlists where the README's results table quotes it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - Rising handover. While the rising boost holds the pin below the input,
       o1 sits at vss and M6 is off. After release M7 keeps lifting the pin
       while o1 recovers at I_tail/Cc, so the pin overshoots by 90 to 200 mV,
       past the falling threshold, and the pull-down fires on every rising
       edge.
     - serious
     - A low clamp on o1 (MLC, biased by the replica MLR and MR6) holds M6 at
       about a fifth of its current during the boost. The dead zone is 80 mV
       nominal and at least 60 mV at every corner.
     - settle bench: rise_us (row settle_rise), overshoot_mv and overlap_ua
       printed at every corner.
   * - 2
     - Boost-loop stability. A comparator with two gain stages in the loop
       through the auxiliary device, the pin and the sense input runs as a
       relay whose ripple spans both thresholds, so both auxiliary devices
       conduct.
     - serious
     - The boost is a proportional transconductor beyond the edge, about
       1.2 mS, set by the 60 kohm poly between the comparator sources and the
       40:1 and 20:1 gate mirrors. Every other comparator node is held by a
       diode or a source, so the auxiliary gate, with its small diode and the
       large gate capacitance of the auxiliary device, sets the dominant pole.
     - loop bench: boost_pm_deg with the probe in the sense wire and 0.5 mA
       drawn; settle bench: overlap_ua.
   * - 3
     - Pair polarity. With inp on the diode side the loop is positive and the
       buffer latches at a rail.
     - moderate
     - M1 (gate inn) is the diode side and M2 (gate inp) drives o1. The sign
       chain is written in netlist/bafsett.spice.
     - idle bench: startup_mv (row startup).
   * - 4
     - Cc coupling. When the boost lifts the pin by about 2 V in tens of
       nanoseconds, Cc lifts o1 past the threshold of M6, which then sinks
       milliamperes against the auxiliary PMOS.
     - moderate
     - A high clamp on o1 (MHC, referenced by MHS, MHR, MHP and MHN) bounds
       the gate of M6 near three times its settled current density. The
       auxiliary PMOS is sized for the line current plus that current.
     - settle bench: m6_peak_ua printed at every corner; rise_us.
   * - 5
     - Unity gain, Cc and gm1 do not close, and the mirror pole costs 8 to
       10 degrees.
     - moderate
     - Cc is a 2.9 pF MIM capacitor. The mirror devices are W/L = 4, which
       keeps their pole well above the unity-gain frequency.
     - loop bench: ugf_mhz printed, pm_deg (row phase_margin).
   * - 6
     - Main loop at the handover. With M6 at a fifth of its current, an Rz
       set for full current leaves a right-half-plane zero and the margin
       falls to about 35 degrees.
     - moderate
     - Rz is about 3.3 kohm, above 1/gm6 at a fifth of its current.
     - loop bench: pm_handover_deg with 128 uA drawn at the line's end.
   * - 7
     - Random offset budget. A 64 um2 pair with the mirror misses the 1.2 mV
       target and the 1.5 mV stretch row.
     - moderate
     - The pair devices were made 128 um2 and the mirror devices 64 um2.
       That still missed the stretch row, and case 16 sized them again to
       512 um2 and 256 um2, which meets it.
     - mismatch bench, 30 samples: rows offset_sigma and
       offset_sigma_stretch.
   * - 8
     - The loop bench could not reach the out-to-inn wire.
     - moderate
     - bafsett_core has inn and sense as ports, and bafsett ties them to out.
     - loop bench: pm_deg (row phase_margin).
   * - 9
     - Power-up with the input present. While the pairs are starved a
       floating comparator output holds its auxiliary device on, and both
       devices conduct milliamperes when the pairs wake.
     - moderate
     - A 1 uA standing current at each comparator output (MRS, MFS) pulls it
       to its idle state when the pair is starved. The offset ratio of each
       comparator comes from its own pair, so a starved pair gives no drive.
     - idle bench: powerup_overlap_ua printed, startup_mv (row startup);
       mismatch bench: aux_ua (row aux_idle_mismatch).
   * - 10
     - No bench measured the dead zone, so the auxiliary-current rows passed
       with an edge narrower than the settled offset stack at the ends of the
       input range.
     - moderate
     - The deadzone bench sweeps sense against in on bafsett_core at 0.2 V,
       2.5 V and vdd - 1.6 V, and the project row dead_zone holds the smaller
       edge of both comparators to 60 mV at every corner. The first cut failed
       it (see doc/design_failures.rst).
     - deadzone bench: edge_mv (row dead_zone).
   * - 11
     - Error figures with only an upper limit could pass by being negative
       (a model that settles 40% early, a pin stuck at 0 V).
     - moderate
     - startup_mv, error_mv and the offset figures are magnitudes. The model's
       rise_error_pct is the magnitude of the relative difference.
     - tests/test_idle.py and tests/test_drive.py with errors of both signs;
       model bench: rise_error_pct (row model_agreement).

Review of the first cut
-----------------------

The first cut, with every leaf a schematic, was read and simulated again
outside CI at its operating points, in its settle waveforms, by threshold
sensitivity and at crossings of process, supply and temperature. Cases 12 to
18 came from that review. The figures in the last column are from
``make signoff`` at commit da93f68 (input pair extracted from its layout,
other leaves schematics), unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 12
     - Bottom of the range at fs and 105 C. With 0.2 V at the input the
       pair left saturation and the offset reached 14.36 mV at 5.5 V and
       12.70 mV at 4.5 V, beyond the 12 mV limit.
     - serious
     - The mirror is W/L = 16 (W = 64, L = 4), so its gate-source voltage
       at fs and 105 C fell from 1.02 V to about 0.86 V. M6 follows at
       W/L = 256 to keep the systematic condition. The least pair margin
       at 0.2 V is 127 mV (fs_hot_high) and the wide-range offset 0.20 mV.
     - headroom bench, rows pair_headroom (50 mV at every locked corner and
       kept crossing); offset_wide and function in signoff/bafsett.toml and
       signoff/bafsett_crossed.toml; doc/corners.rst.
   * - 13
     - Rising comparator at the bottom of the range, fs and 105 C: no edge
       within 300 mV of overdrive at 0.2 V.
     - serious
     - The comparator leg diodes are W/L = 12. The least comparator pair
       margin is 152 mV and the edges at fs_hot_high and fs_hot_low are
       93.0 and 103.7 mV.
     - headroom bench, row comparator_headroom; dead_zone in both
       configurations.
   * - 14
     - M6 fights the rising boost. The Miller capacitor lifted o1 while the
       boost lifted the pin, and M6 peaked at 379 to 519 uA against the
       auxiliary PMOS.
     - serious
     - The cause was found in the pair's tail node (doc/design_failures.rst).
       The Miller capacitor is 1.5 pF with a 6.5 kohm nulling resistor, each
       auxiliary gate carries a 1.5 pF MIM capacitor, and a comparator-type
       high clamp sinks o1 above twice M6's settled density. M6's peak during
       the boost is 31 to 42 uA, a quarter of its settled 165 to 175 uA, and
       o1 stays below its settled level. The phase margin is 69.4 degrees or
       more.
     - settle bench: m6_peak_ua against m6_settled_ua and o1_rise_mv at
       every corner; loop bench: pm_deg.
   * - 15
     - The low clamp leaked 70 to 106 nA into o1 when settled, which set the
       whole systematic offset, and held M6 at 4 uA during the handover.
     - moderate
     - Both clamps compare o1 with a replica reference and act only past it.
       Settled they carry at most 3.7 nA (ff_hot), and the systematic offset
       is under 0.07 mV at every locked corner. During the handover M6 holds
       13 to 18 uA. That is a seventh to a tenth of its settled current, not
       a fifth, because a clamp referenced at a fifth acts in the loop bench's
       handover case. The rising overshoot stays under 11 mV.
     - idle bench: clamp_na; settle bench: m6_least_ua (least M6 current
       once the pull-up falls below M6's settled current), overshoot_mv.
   * - 16
     - Random offset 2.10 mV sigma over 30 samples against the 1.5 mV
       stretch row.
     - moderate
     - The pair devices are 512 um2 and the mirror devices 256 um2. The
       sigma predicted from threshold sensitivities is 1.07 to 1.14 mV over
       the locked corners, and the 30 samples give 1.09 mV at tt. The
       stretch row is met.
     - mismatch bench, rows offset_sigma and offset_sigma_stretch;
       sensitivity bench, row offset_sigma_predicted (1.2 mV);
       doc/corners.rst.
   * - 17
     - Quiescent current 318.7 uA at tt against the plan's 255 uA.
     - moderate
     - M7, the tail and the reference diode are L = 4, which removes most of
       the channel-length lift at the bottom of the range, and the comparator
       folds run at half the leg current. The supply draws 277.0 uA at tt.
     - idle bench, row quiescent_current; branches bench (``make branches``)
       for the table in doc/corners.rst.
   * - 18
     - Falling undershoot of 11.3 to 12.1 mV at the hot corners, past the
       10 mV band.
     - minor
     - The high clamp and the auxiliary gate capacitors hold it at 2.3 mV or
       less at every locked corner and kept crossing. The fall takes 0.46 to
       0.55 us, longer than the first cut's 0.25 to 0.32 us, because the high
       clamp also bounds M6 on the falling edge.
     - settle bench: fall_overshoot_mv at every corner; row settle_fall.
