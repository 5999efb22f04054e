.. written by scripts/datasheet.py from the noise and alpha testbenches of the CI run of commit 54433ff

.. list-table:: One reading, two gates of 15,000 cycles (300 us), rms in % of C, extracted core and clock generator with the ring's schematic, CI run of commit 54433ff
   :header-rows: 1
   :widths: 12 14 12 12 16 14

   * - Corner
     - Noise, estimate from .noise
     - Ring frequency
     - Counts a gate
     - Quantization, gate edges at random
     - Both
   * - tt
     - 0.054%
     - 10.78 MHz
     - 3,235
     - 0.011%
     - 0.055%
   * - ss_cold
     - 0.060%
     - 7.51 MHz
     - 2,254
     - 0.016%
     - 0.062%
   * - ff_hot
     - 0.053%
     - 13.85 MHz
     - 4,156
     - 0.010%
     - 0.054%

.. list-table:: Drift at tt, from the alpha testbench by scripts/sensitivities.py (make sensitivities) at commit 0b0b515 on 2026-12-26 15:50 UTC
   :header-rows: 1
   :widths: 18 16 20 22

   * - Quantity
     - Points
     - f, ppm per unit
     - One reading, % of C per unit
   * - VDD
     - -20 and +20 mV
     - -158 per mV
     - -0.0143 per mV
   * - Temperature
     - -10 and +10 C
     - +4,473 per degree C
     - +0.4062 per degree C
   * - Clock frequency
     - -1 and +1 %
     - +14,947 per % of the clock
     - +1.3573 per % of the clock
