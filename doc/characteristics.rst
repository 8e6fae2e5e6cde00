Min, typical (tt) and max over the five locked corners, from ``make signoff`` at commit a98c26a, written by ``make characteristics``. Transistor figures simulate the extracted input pair with the other four leaves as schematics. Model figures come from bafsett/model.py with parameters from block runs at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 40 8 8 8 14 8 14

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Source
   * - Settling, rising, 0.5 V to 2.8 V, 10 mV at the pin
     - 1.71
     - 1.77
     - 1.83
     - at most 3.5 (2.0 lean)
     - us
     - transistors, settle.rise_us
   * - Settling, falling, 2.8 V to 0.5 V, 10 mV at the pin
     - 0.311
     - 0.406
     - 0.479
     - at most 3.5 (2.0 lean)
     - us
     - transistors, settle.fall_us
   * - Overshoot after the rising edge
     - 2.2
     - 6.84
     - 9.24
     - 
     - mV
     - transistors, settle.overshoot_mv
   * - Undershoot after the falling edge
     - 18
     - 28.3
     - 55.1
     - 
     - mV
     - transistors, settle.fall_overshoot_mv
   * - Boost peak, pull-up on the rising edge
     - 0.36
     - 0.381
     - 0.403
     - 
     - mA
     - transistors, settle.up_peak_ma
   * - Boost peak, pull-down on the falling edge
     - 0.356
     - 0.478
     - 0.544
     - 
     - mA
     - transistors, settle.dn_peak_ma
   * - Boost charge in the first 0.3 us, rising edge
     - 0.0689
     - 0.0777
     - 0.0885
     - 
     - nC
     - transistors, settle.up_charge_nc
   * - Boost charge in the first 0.3 us, falling edge
     - 0.0825
     - 0.106
     - 0.114
     - 
     - nC
     - transistors, settle.dn_charge_nc
   * - Boost onset, pull-up past 70 uA after the input edge
     - 23.5
     - 30.6
     - 41.1
     - at most 50
     - ns
     - transistors, settle.up_onset_ns
   * - Boost onset, pull-down past 70 uA after the input edge
     - 27
     - 37
     - 45.8
     - at most 50
     - ns
     - transistors, settle.dn_onset_ns
   * - Boost rise rate, pull-up, steepest 10 ns
     - 19.9
     - 22.8
     - 27.3
     - 
     - mA/us
     - transistors, settle.up_rate_ma_us
   * - Boost rise rate, pull-down, steepest 10 ns
     - 6.17
     - 7.57
     - 9.32
     - 
     - mA/us
     - transistors, settle.dn_rate_ma_us
   * - Boost current 50 mV beyond the edge, weaker device and level
     - 155.7
     - 184.8
     - 201.2
     - at least 150
     - uA
     - transistors, boost.transfer_50_ua
   * - Boost current 200 mV beyond the edge, weaker device and level
     - 545.5
     - 629.6
     - 687.7
     - at least 500
     - uA
     - transistors, boost.transfer_200_ua
   * - Boost current limit, weaker device
     - 0.743
     - 0.841
     - 0.907
     - at least 0.7
     - mA
     - transistors, boost.limit_least_ma
   * - Boost current limit, stronger device
     - 0.9
     - 1.01
     - 1.13
     - at most 1.2
     - mA
     - transistors, boost.limit_most_ma
   * - Boost slope from 20 uA up to the limit, largest
     - 3.67
     - 4.13
     - 4.87
     - at most 5
     - mS
     - transistors, boost.slope_ms
   * - M6 peak from the rising input edge over its settled current
     - 3.85
     - 4.32
     - 4.32
     - 
     - x
     - transistors, settle.m6_edge_ratio
   * - M6 peak during the rising boost over its settled current
     - 0.278
     - 0.278
     - 0.602
     - at most 1.5
     - x
     - transistors, settle.m6_peak_ratio
   * - Systematic offset magnitude, input 1.0 V to 2.5 V
     - 0.0041
     - 0.0041
     - 0.0746
     - at most 3
     - mV
     - transistors, offset.mid_mv
   * - Systematic offset magnitude, input 0.2 V to VDD - 1.6 V
     - 0.0265
     - 0.0265
     - 0.162
     - at most 12
     - mV
     - transistors, offset.wide_mv
   * - Pin error at the end of each 10 us line, eight levels
     - 0.0429
     - 0.0429
     - 0.154
     - at most 12
     - mV
     - transistors, drive.error_mv
   * - Settling of each 10 us line, worst line
     - 1.74
     - 1.8
     - 1.85
     - at most 3.5
     - us
     - transistors, drive.line_settle_us
   * - Random offset sigma predicted from threshold sensitivities, input 2.5 V
     - 1.07
     - 1.09
     - 1.13
     - 
     - mV
     - transistors, sensitivity.sigma_mv
   * - Phase margin, main loop, five settled levels
     - 76.6
     - 86
     - 96.8
     - at least 50
     - deg
     - transistors, loop.pm_deg
   * - Unity-gain frequency, main loop, five settled levels
     - 4
     - 5.46 to 6.54
     - 10.7
     - 
     - MHz
     - transistors, loop.ugf_mhz
   * - Phase margin at the rising handover, 0.8 I7 drawn at the line's end
     - 66.2
     - 72.3
     - 83.7
     - at least 45
     - deg
     - transistors, loop.pm_handover_deg
   * - Phase margin of the boost loop, 0.5 mA drawn at the pin
     - 48.6
     - 50.9
     - 53.6
     - at least 45
     - deg
     - transistors, loop.boost_pm_deg
   * - Supply current, settled
     - 113.3
     - 113.3
     - 132.9
     - at most 400 (120 lean) at tt
     - uA
     - transistors, idle.iq_ua
   * - Gate area, W L over the five leaves
     - 5412.4
     - 5412.4
     - 5412.4
     - at most 7000
     - um2
     - transistors, gatearea.total_um2
   * - Auxiliary-device current, settled
     - 5.8e-08
     - 3.8e-05
     - 0.0038
     - at most 1
     - uA
     - transistors, idle.aux_ua
   * - Pin error 40 us after the supply ramp starts
     - 0.0158
     - 0.0183
     - 0.0727
     - at most 12
     - mV
     - transistors, idle.startup_mv
   * - o1 clamp current, settled
     - 0.988
     - 1.37
     - 3.54
     - 
     - nA
     - transistors, idle.clamp_na
   * - Dead-zone edge, smaller of both comparators
     - 78.1
     - 88.4
     - 101.5
     - at least 60
     - mV
     - transistors, deadzone.edge_mv
   * - Rising dead-zone edge, widest input level
     - 91.3
     - 99.9
     - 106.9
     - at most 110
     - mV
     - transistors, deadzone.rise_edge_most_mv
   * - Settling, rising
     - 1.74
     - 1.98
     - 2.15
     - 
     - us
     - model, model.rise_us
   * - Settling, falling
     - 0.236
     - 0.317
     - 0.375
     - 
     - us
     - model, model.fall_us
   * - Rising settling against the transistor run of the same bench
     - 1.95
     - 11.6
     - 17.4
     - at most 15 at tt
     - %
     - model, model.rise_error_pct
   * - Falling settling against the transistor run of the same bench
     - 7.53
     - 22
     - 34.8
     - 
     - %
     - model, model.fall_error_pct
   * - Rising peak pull-up current against the transistor run
     - 0.682
     - 0.682
     - 3.03
     - at most 20 at tt
     - %
     - model, model.peak_error_pct
   * - Systematic offset magnitude, input 1.0 V to 2.5 V
     - 0.0041
     - 0.0041
     - 0.0749
     - 
     - mV
     - model, model.offset_mid_mv
   * - Systematic offset magnitude, input 0.2 V to VDD - 1.6 V
     - 0.0319
     - 0.0319
     - 0.171
     - 
     - mV
     - model, model.offset_wide_mv
   * - Random offset sigma, input 2.5 V
     - 1.05
     - 1.07
     - 1.12
     - 
     - mV
     - model, model.offset_sigma_mv
   * - Output noise, 1 kHz to 1 GHz, model estimate from the pair's and output stage's block .noise runs; it reads low at the pin, whose noise lies mostly above the loop's bandwidth
     - 145.3
     - 150.5
     - 158.9
     - 
     - uV rms
     - model, model.noise_uv
   * - Phase margin, main loop, 0.5 V, 1.5 V and 2.8 V
     - 99.4
     - 109.5
     - 121.7
     - 
     - deg
     - model, model.pm_deg
   * - Dead-zone edge, smaller of both comparators
     - 79.5
     - 89.1
     - 101.7
     - at least 60
     - mV
     - model, model.edge_mv
   * - M7 current, pin at 1.65 V
     - 71.6
     - 71.6
     - 76.4
     - 
     - uA
     - model, model.i7_ua
   * - M6 current held by the low clamp
     - 7.59
     - 7.59
     - 8.95
     - 
     - uA
     - model, model.m6_clamped_ua
   * - Boost transconductance, largest slope
     - 3.79
     - 4.27
     - 4.82
     - 
     - mS
     - model, model.boost_ms
   * - Random offset sigma, input 2.5 V, fixed-seed mismatch
     - 
     - 1.08
     - 
     - at most 3 (1.5 stretch)
     - mV
     - transistors, mismatch, tt, sigma of 30 samples
