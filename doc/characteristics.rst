Min, typical (tt) and max over the five locked corners, from ``make signoff`` at commit 55acafa, written by ``make characteristics``. Transistor figures simulate the extracted input pair with the other four leaves as schematics. Model figures come from bafsett/model.py with parameters from block runs at the same corner.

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
     - 1.17
     - 1.27
     - 1.38
     - at most 3.5
     - us
     - transistors, settle.rise_us
   * - Settling, falling, 2.8 V to 0.5 V, 10 mV at the pin
     - 0.455
     - 0.508
     - 0.552
     - at most 3.5
     - us
     - transistors, settle.fall_us
   * - Overshoot after the rising edge
     - 1.51
     - 4.9
     - 9.7
     - 
     - mV
     - transistors, settle.overshoot_mv
   * - Undershoot after the falling edge
     - 0.919
     - 1.47
     - 2.27
     - 
     - mV
     - transistors, settle.fall_overshoot_mv
   * - Systematic offset magnitude, input 1.0 V to 2.5 V
     - 0.0098
     - 0.0101
     - 0.031
     - at most 3
     - mV
     - transistors, offset.mid_mv
   * - Systematic offset magnitude, input 0.2 V to VDD - 1.6 V
     - 0.0098
     - 0.0107
     - 0.0675
     - at most 12
     - mV
     - transistors, offset.wide_mv
   * - Pin error at the end of each 10 us line, eight levels
     - 0.0244
     - 0.0326
     - 0.0614
     - at most 12
     - mV
     - transistors, drive.error_mv
   * - Random offset sigma predicted from threshold sensitivities, input 2.5 V
     - 1.07
     - 1.1
     - 1.14
     - 
     - mV
     - transistors, sensitivity.sigma_mv
   * - Phase margin, main loop, five settled levels
     - 69.4
     - 76.4
     - 82.3
     - at least 50
     - deg
     - transistors, loop.pm_deg
   * - Unity-gain frequency, main loop, five settled levels
     - 5.32
     - 7.22 to 10
     - 13.7
     - 
     - MHz
     - transistors, loop.ugf_mhz
   * - Phase margin at the rising handover, 128 uA drawn at the line's end
     - 60.9
     - 65.3
     - 71.3
     - 
     - deg
     - transistors, loop.pm_handover_deg
   * - Phase margin of the boost loop, 0.5 mA drawn at the pin
     - 77.4
     - 83.4
     - 92
     - 
     - deg
     - transistors, loop.boost_pm_deg
   * - Supply current, settled
     - 268.9
     - 276.9
     - 286.5
     - at most 400 at tt
     - uA
     - transistors, idle.iq_ua
   * - Auxiliary-device current, settled
     - 7.2e-08
     - 8e-05
     - 0.0148
     - at most 1
     - uA
     - transistors, idle.aux_ua
   * - Pin error 40 us after the supply ramp starts
     - 0.0034
     - 0.019
     - 0.0372
     - at most 12
     - mV
     - transistors, idle.startup_mv
   * - o1 clamp current, settled
     - 0.967
     - 1.34
     - 3.66
     - 
     - nA
     - transistors, idle.clamp_na
   * - Dead-zone edge, smaller of both comparators
     - 73.6
     - 91.7
     - 109.6
     - at least 60
     - mV
     - transistors, deadzone.edge_mv
   * - Settling, rising
     - 1.18
     - 1.28
     - 1.38
     - 
     - us
     - model, model.rise_us
   * - Settling, falling
     - 0.59
     - 0.64
     - 0.671
     - 
     - us
     - model, model.fall_us
   * - Rising settling against the transistor run of the same bench
     - 0.836
     - 0.836
     - 8.03
     - at most 15 at tt
     - %
     - model, model.rise_error_pct
   * - Falling settling against the transistor run of the same bench
     - 15.9
     - 25.8
     - 36.9
     - 
     - %
     - model, model.fall_error_pct
   * - Systematic offset magnitude, input 1.0 V to 2.5 V
     - 0.0096
     - 0.0103
     - 0.0324
     - 
     - mV
     - model, model.offset_mid_mv
   * - Systematic offset magnitude, input 0.2 V to VDD - 1.6 V
     - 0.0096
     - 0.0195
     - 0.0853
     - 
     - mV
     - model, model.offset_wide_mv
   * - Random offset sigma, input 2.5 V
     - 1.05
     - 1.08
     - 1.13
     - 
     - mV
     - model, model.offset_sigma_mv
   * - Output noise, 1 kHz to 1 GHz, estimate from .noise
     - 124.8
     - 136.1
     - 146.4
     - 
     - uV rms
     - model, model.noise_uv
   * - Phase margin, main loop, 0.5 V, 1.5 V and 2.8 V
     - 88.8
     - 96.4
     - 102.3
     - 
     - deg
     - model, model.pm_deg
   * - Dead-zone edge, smaller of both comparators
     - 73.4
     - 92.2
     - 109.7
     - at least 60
     - mV
     - model, model.edge_mv
   * - M7 current, pin at 1.65 V
     - 161.0
     - 163.8
     - 167.6
     - 
     - uA
     - model, model.i7_ua
   * - M6 current held by the low clamp
     - 12.4
     - 13.8
     - 16.4
     - 
     - uA
     - model, model.m6_clamped_ua
   * - Boost transconductance, largest slope
     - 1.24
     - 1.43
     - 1.68
     - 
     - mS
     - model, model.boost_ms
   * - Random offset sigma, input 2.5 V, fixed-seed mismatch
     - 
     - 1.09
     - 
     - at most 3 (1.5 stretch)
     - mV
     - transistors, mismatch, tt, sigma of 30 samples
