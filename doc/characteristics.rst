Min, typical (tt) and max over the five locked corners, from ``make signoff`` at commit 8704f67, written by ``make characteristics``. Transistor figures simulate the extracted input pair with the other four leaves as schematics. Model figures come from bafsett/model.py with parameters from block runs at the same corner.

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
     - 1.96
     - 2.16
     - 2.35
     - at most 3.5 (2.4 lean)
     - us
     - transistors, settle.rise_us
   * - Settling, falling, 2.8 V to 0.5 V, 10 mV at the pin
     - 0.217
     - 0.296
     - 0.381
     - at most 3.5 (2.4 lean)
     - us
     - transistors, settle.fall_us
   * - Overshoot after the rising edge
     - 1.34
     - 5.71
     - 9.05
     - 
     - mV
     - transistors, settle.overshoot_mv
   * - Undershoot after the falling edge
     - 3.37
     - 4.14
     - 29.2
     - 
     - mV
     - transistors, settle.fall_overshoot_mv
   * - Boost peak, pull-up on the rising edge
     - 0.365
     - 0.485
     - 0.603
     - 
     - mA
     - transistors, settle.up_peak_ma
   * - Boost peak, pull-down on the falling edge
     - 0.376
     - 0.582
     - 0.696
     - 
     - mA
     - transistors, settle.dn_peak_ma
   * - Boost charge in the first 0.3 us, rising edge
     - 0.0475
     - 0.0589
     - 0.071
     - 
     - nC
     - transistors, settle.up_charge_nc
   * - Boost charge in the first 0.3 us, falling edge
     - 0.0662
     - 0.086
     - 0.086
     - 
     - nC
     - transistors, settle.dn_charge_nc
   * - Boost onset, pull-up past 70 uA after the input edge
     - 22
     - 30.6
     - 41.3
     - 
     - ns
     - transistors, settle.up_onset_ns
   * - Boost onset, pull-down past 70 uA after the input edge
     - 39.9
     - 51.4
     - 74.6
     - 
     - ns
     - transistors, settle.dn_onset_ns
   * - M6 peak during the rising boost over its settled current
     - 0.414
     - 0.622
     - 0.622
     - at most 1.5
     - x
     - transistors, settle.m6_peak_ratio
   * - Systematic offset magnitude, input 1.0 V to 2.5 V
     - 0.0041
     - 0.0041
     - 0.0758
     - at most 3
     - mV
     - transistors, offset.mid_mv
   * - Systematic offset magnitude, input 0.2 V to VDD - 1.6 V
     - 0.0265
     - 0.0265
     - 0.163
     - at most 12
     - mV
     - transistors, offset.wide_mv
   * - Pin error at the end of each 10 us line, eight levels
     - 0.0461
     - 0.0461
     - 0.153
     - at most 12
     - mV
     - transistors, drive.error_mv
   * - Random offset sigma predicted from threshold sensitivities, input 2.5 V
     - 1.07
     - 1.09
     - 1.13
     - 
     - mV
     - transistors, sensitivity.sigma_mv
   * - Phase margin, main loop, five settled levels
     - 76.6
     - 85.9
     - 96.7
     - at least 50
     - deg
     - transistors, loop.pm_deg
   * - Unity-gain frequency, main loop, five settled levels
     - 3.94
     - 5.4 to 6.46
     - 10.5
     - 
     - MHz
     - transistors, loop.ugf_mhz
   * - Phase margin at the rising handover, 0.8 I7 drawn at the line's end
     - 64.9
     - 70.2
     - 81.4
     - at least 45
     - deg
     - transistors, loop.pm_handover_deg
   * - Phase margin of the boost loop, 0.5 mA drawn at the pin
     - 51.5
     - 64.9
     - 163.5
     - at least 45
     - deg
     - transistors, loop.boost_pm_deg
   * - Supply current, settled
     - 110.1
     - 110.1
     - 128.0
     - at most 400 (120 lean) at tt
     - uA
     - transistors, idle.iq_ua
   * - Gate area, W L over the five leaves
     - 6060.2
     - 6060.2
     - 6060.2
     - at most 7000
     - um2
     - transistors, gatearea.total_um2
   * - Auxiliary-device current, settled
     - 0.0047
     - 0.0454
     - 0.163
     - at most 1
     - uA
     - transistors, idle.aux_ua
   * - Pin error 40 us after the supply ramp starts
     - 0.0154
     - 0.0187
     - 0.0608
     - at most 12
     - mV
     - transistors, idle.startup_mv
   * - o1 clamp current, settled
     - 0.997
     - 1.39
     - 3.56
     - 
     - nA
     - transistors, idle.clamp_na
   * - Dead-zone edge, smaller of both comparators
     - 68.4
     - 97.3
     - 135.3
     - at least 60
     - mV
     - transistors, deadzone.edge_mv
   * - Settling, rising
     - 1.94
     - 2.18
     - 2.47
     - 
     - us
     - model, model.rise_us
   * - Settling, falling
     - 0.263
     - 0.263
     - 0.521
     - 
     - us
     - model, model.fall_us
   * - Rising settling against the transistor run of the same bench
     - 0.985
     - 0.985
     - 5.08
     - at most 15 at tt
     - %
     - model, model.rise_error_pct
   * - Falling settling against the transistor run of the same bench
     - 11.1
     - 11.1
     - 140.6
     - 
     - %
     - model, model.fall_error_pct
   * - Rising peak pull-up current against the transistor run
     - 3.98
     - 9.25
     - 37.4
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
     - 0.032
     - 0.032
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
   * - Output noise, 1 kHz to 1 GHz, estimate from .noise
     - 149.3
     - 316.8
     - 371.5
     - 
     - uV rms
     - model, model.noise_uv
   * - Phase margin, main loop, 0.5 V, 1.5 V and 2.8 V
     - 105.5
     - 127.9
     - 131.8
     - 
     - deg
     - model, model.pm_deg
   * - Dead-zone edge, smaller of both comparators
     - 66.4
     - 99.4
     - 133.0
     - at least 60
     - mV
     - model, model.edge_mv
   * - M7 current, pin at 1.65 V
     - 68.2
     - 68.2
     - 72.8
     - 
     - uA
     - model, model.i7_ua
   * - M6 current held by the low clamp
     - 7.23
     - 7.23
     - 8.53
     - 
     - uA
     - model, model.m6_clamped_ua
   * - Boost transconductance, largest slope
     - 1.33
     - 2.19
     - 3.36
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
