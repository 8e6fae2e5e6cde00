Gray-level sweep
================

Written by ``make sweep`` (model from block runs at commit 74a6568). The model runs at each corner from the block runs of that corner, with the input pair extracted. The 256 levels span 0.2 V to VDD - 1.6 V at each corner's supply. Each level gets its systematic offset, three times its random-offset sigma, and the settling of the transition into it from the farther end of the range and out of it back to that end, to within 10 mV at the pin.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst systematic offset (mV)
     - Worst three sigma (mV)
     - Worst settling (us)
     - At level (V)
   * - tt
     - 0.019
     - 3.252
     - 1.654
     - 0.200
   * - ss_cold
     - -0.010
     - 3.400
     - 1.466
     - 0.200
   * - ss_hot
     - 0.085
     - 3.154
     - 1.551
     - 0.200
   * - ff_cold
     - -0.033
     - 3.386
     - 1.751
     - 0.200

Misses
------

No level misses a limit of the specification at the corners swept.
