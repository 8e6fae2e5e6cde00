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
     - The deadzone bench finds each 1 uA edge on bafsett_core at 0.2 V,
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

Review of the lean channel plan
-------------------------------

The plan for the channel beyond the specification (the lean channel, the
whole buffer drawn, the half-VDD pair) was read by one reviewer who had no
part in it, by hand analysis against the specification, the plan and the
landed netlists. Cases 19 to 23 came from that reading. Cases 19 and 21 belong
to the half-VDD pair, which is not built yet, and stand on signoff/pending
(half_vdd_pair). The figures of cases 20, 22 and 23 are from
``make signoff`` at commit 8704f67 (input pair extracted, other leaves
schematics), unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 19
     - Half-VDD pair on half rails. A PMOS pair fed from hvdd works only up to
       about 0.75 V at 4.5 V and ss_cold, and an NMOS pair with its tail on
       hvdd starts near 3.4 V, so about 1.3 V of the 3.7 V range works.
     - serious
     - Not built yet. The plan puts only the output devices on the half
       rails, with every pair, comparator and bias on vdd and vss, and makes
       the high buffer an NMOS pair with a folded-cascode load.
     - None yet: a half-VDD configuration with offset and headroom rows over
       each half at ss_cold 4.5 V and at fs and sf 105 C. On
       signoff/pending.
   * - 20
     - Boost drive from microampere comparators. A 2 uA steered current cannot
       swing a 1 mA auxiliary gate through a gate node of at most 200 kohm, so
       the boost never starts, and a higher resistance makes it slow. A 1 to
       2 mS boost cannot put more than 0.71 to 0.86 mA into the pin at the
       first instant.
     - serious
     - Each auxiliary gate is pre-biased from a replica diode (MRD, 1/3.25 of
       the pull-up; MFD, one of the pull-down's 16 fingers) through about
       350 kohm of res_high_po, and idles about 0.3 V short of conduction. The
       auxiliary devices are L = 1 without gate capacitors. Settled, they
       carry at most 0.16 uA (ff_hot) and 0.061 uA over 30 samples. The rising
       boost starts within 22 to 41 ns, the falling one within 40 to 75 ns,
       and the boost peaks at 0.37 to 0.70 mA with 0.047 to 0.086 nC in the
       first 0.3 us. Peak, charge and the falling onset miss the plan's
       0.7 mA, 0.1 nC and 50 ns. The replica loop halves the steered current,
       and every way to steer more cost boost-loop margin
       (doc/design_failures.rst, Lean comparators). They stand on
       signoff/pending.
     - settle bench: up_ and dn_peak_ma, charge_nc and onset_ns at every
       corner; boost bench (comparators and auxiliary devices alone) at every
       corner; idle bench: row aux_idle; mismatch bench: row
       aux_idle_mismatch; loop bench: row phase_margin_boost.
   * - 21
     - Polarity swap in the half-VDD pair. A column at 4.3 V arriving at the
       low buffer forward-biases its output PMOS drains in n-wells at hvdd.
     - serious
     - Not built yet. The plan defines the swap sequence and ties the output
       wells to vdd and vss.
     - None yet: a two-column swap bench at 4.5 V and 5.5 V, ff_hot. On
       signoff/pending.
   * - 22
     - Class-A approach at 40 to 60 uA. The rise ends only when the line's
       demand falls below M7's current less M6's, and a high clamp that also
       bounds M6 on a falling edge leaves only half of I7 to sink the line.
     - serious
     - M7 is six times the bias diode (W = 240, L = 2), and M6 settles at 71
       to 84 uA with the pin at 0.5 V over the locked corners. The high
       o1 clamp is enabled only while the rising boost holds up_n low, through
       en from a small copy of the pull-up, so M6 sinks up to 1.6 mA on a
       falling edge. The rise takes 1.96 to 2.35 us at the locked corners and
       2.11 to 2.34 us at the crossings, the fall 0.22 to 0.38 us. M6 stays
       at 0.41 to 0.62 of its settled current during the rising boost. The
       channel draws 110.1 uA at tt.
     - settle bench: rows settle_rise_lean, settle_fall_lean and
       m6_during_boost, release_us and release_error_mv of each edge,
       m6_fall_peak_ua; idle bench: row quiescent_current_lean; both
       configurations.
   * - 23
     - Gate-area budget against the dead zone and the unit rule. Shrinking
       the comparators alike puts four sigma of an edge at about 30 mV, and M6
       built from M4's units takes 2,560 um2.
     - serious
     - The comparators were sized from the edge-sensitivity bench. Every
       NMOS mirror has source degeneration (100 kohm at 8704f67, halved
       afterwards to keep the comparator pairs in saturation at 0.2 V at
       the fs crossings), and the built-in
       offsets come from mirror ratios that scale with the tails. The
       predicted edge sigma is 4.8 to 5.1 mV, and 30 samples at ff_cold give
       6.6 to 7.8 mV with the least edge at 75.6 mV. M6 is its own L = 1 unit
       (W = 192). The leaves hold 6,060 um2 of gate, of which the comparators
       2,650 um2.
     - deadzone bench: rows dead_zone and dead_zone_mismatch; edge bench
       table in doc/corners.rst; gatearea bench: row gate_area.

Review of the boost transfer plan
---------------------------------

The plan's subsection on the boost transfer at the lean current was read by
one reviewer who had no part in it, by hand analysis and the plan's own
line-impedance calculation, against the specification, the whole plan and
the cases above. Cases 24 to 28 came from that reading. Each auxiliary
device is now a source-degenerated mirror of a replica inside its
comparator, fed with the pair's differential current less a standing
offset current, so the transfer is linear beyond the edge and limited by
the tails. The figures are from ``signoff sim`` at the locked corners and
the crossings at commit adc55ff, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 24
     - Boost-loop margin where the transfer is steepest. Secant targets from
       the 1 uA edge let a bare transistor's slope reach 7 mS at 150 uA and
       14 mS at 0.5 mA, where the margin falls to 26 to 45 degrees, and only
       the pull-up's 0.5 mA case was read.
     - serious
     - MAP (degenerated by 340 ohm) mirrors a 1/190 replica and MAN (57 ohm)
       a 1/537 replica, so the slope is the comparator's gain times the
       ratio: 3.7 to 4.9 mS from 20 uA to the limit, limits 0.74 to 1.13 mA,
       156 to 201 uA at 50 mV beyond the edge and 545 to 688 uA at 200 mV.
       The 0.5 mA row holds 48.6 degrees at ff_hot, which it could not read
       before. The pull-up keeps 44.5 to 54 degrees over the six cases; the
       pull-down reads 22 to 46 degrees, because its weak-inversion replica
       puts a pole near the crossover. That target stands on
       signoff/pending.
     - boost bench: rows boost_transfer_50, boost_transfer_200,
       boost_limit_least, boost_limit_most and boost_slope; loop bench: row
       phase_margin_boost at every locked corner; boostloop bench: six cases
       printed, pending boost_loop_cases.
   * - 25
     - Onset against a 1 MHz gate pole with one linear drive. A drive of
       4 to 8 uS needs about 100 ns to bring the gate to conduction.
     - serious
     - The rising comparator has an onset branch that steers about 40 uA
       out of up_n while the drive asks for far more than MAP carries and
       stops at MOR's gate level for 100 uA. The falling comparator takes
       the input step's charge from a 100 fF MIM on its in-side tail node
       through its pair into the replica node. 70 uA flows 23 to 41 ns
       after the rising edge and 27 to 46 ns after the falling one.
     - settle bench: row boost_onset at every locked corner; boostloop
       bench with the onset branches present.
   * - 26
     - The 2.0 us expectation rested on a line sketch that reads 0.15 to
       0.4 us under the transistors, and M7 at 2.8 V and 4.5 V and M6 during
       the lift were not in it.
     - serious
     - The settle bench saves M7, M6, both clamps and the auxiliary
       currents and prints each one's charge over the rise. M7 is 6.3 times
       the bias diode, which brought the rise at fs_hot_low from 2.01 us to
       1.81 us. The rise takes 1.71 to 1.83 us at the locked corners and
       1.70 to 1.90 us at the crossings, so the rise and fall rows are 2.0 us.
     - settle bench: rows settle_rise_lean and settle_fall_lean at 2.0 us,
       rise_up_nc, rise_m7_nc, rise_m6_nc and the clamp peaks printed,
       band exits of each edge; drive bench: row line_settle.
   * - 27
     - CI time. The dead-zone sweep took 44 runs of 175 to 209 s, and the
       model bench, the block bench and more loop points come on top.
     - serious
     - The deadzone bench walks a 20 mV grid from the closed end of each
       edge and bisects the 1 uA crossing, at a sixth to an eighth of the
       sweep's CPU time with edges within 0.004 mV of it. The six boost-loop
       cases run in their own bench at the locked corners only. .ci/run
       prints its CPU time.
     - deadzone bench: rows dead_zone and dead_zone_mismatch unchanged in
       what they judge; .ci/run's closing cpu time line.
   * - 28
     - The stronger lift overruns the high clamp: Cc couples 2.8 to 4.8 pC
       into o1 on each rising edge, and a fast drive brings M6 back to 1.8 to
       4 times its settled current.
     - serious
     - M6 stays at 0.28 to 0.60 of its settled current during the rising
       boost at the locked corners and 0.28 to 0.47 at the crossings. The
       rising onset branch lifts the pull-up at 20 to 27 mA/us, over the
       plan's 10 mA/us, which stands on signoff/pending with its trade
       against onset. Before any boost, the input step itself kicks M6 to 3.9
       to 4.3 times its settled current through the drawn pair; that stands
       on signoff/pending as well.
     - settle bench: row m6_during_boost at every corner and crossing;
       up_rate_ma_us, dn_rate_ma_us and m6_edge_ratio printed.
