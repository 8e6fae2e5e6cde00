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
     - The pair devices are 128 um2 and the mirror devices 64 um2. The
       measured sigma still misses the stretch row and is listed in
       signoff/pending.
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
       rise_error_pct will be the magnitude of the relative difference.
     - tests/test_idle.py and tests/test_drive.py with errors of both signs;
       the model is listed in signoff/pending.
