Crossings of the ranges
=======================

The three sign-off corners pair slow devices with low supply and cold, and fast devices with high
supply and heat, each with the resistors and capacitors moving the same way. We also ran the
regulator, driver and column benches once at the crossings of the specification's ranges, outside
CI, with ``make crossings``. Four extra corners are defined in ``crossings/crossings.toml``, and
the fast_hot corner was run again at 3.0 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - sf_cold
     - sf
     - 3.0 V
     - -20 C
     - nominal
   * - fs_hot
     - fs
     - 3.0 V
     - 85 C
     - nominal
   * - ss_passives_low
     - ss
     - 3.0 V
     - -20 C
     - low
   * - ff_passives_high
     - ff
     - 3.6 V
     - 85 C
     - high
   * - fast_hot 3.0 V
     - ff
     - 3.0 V
     - 85 C
     - low

Every row of the specification that these benches print was met at every crossing, on the
schematic, without mismatch samples. The dark-step row (Ut ln10 known answer) is defined at tt
only and is left out here. The figures below are from that run, on the commit that added this
page.

.. list-table::
   :header-rows: 1

   * - Row
     - sf_cold
     - fs_hot
     - ss_passives_low
     - ff_passives_high
     - fast_hot 3.0 V
   * - ERDR, fast / low-power (V)
     - 1.405 / 1.403
     - 1.402 / 1.400
     - 1.407 / 1.404
     - 1.402 / 1.400
     - 1.401 / 1.400
   * - SN reset level, fast / low-power (V)
     - 1.405 / 1.403
     - 1.402 / 1.400
     - 1.407 / 1.404
     - 1.402 / 1.400
     - 1.402 / 1.400
   * - SN error, fast / low-power (mV)
     - 0.40 / 0.036
     - 0.57 / 0.11
     - 0.41 / 0.059
     - 0.78 / 0.053
     - 0.70 / 0.074
   * - ERDR recovery, fast / low-power (ns)
     - 27 / 37
     - 44 / 184
     - 31 / 115
     - 35 / 78
     - 36 / 135
   * - PSRR at DC / 1 MHz (dB)
     - 61.9 / 52.2
     - 69.1 / 56.6
     - 58.3 / 55.6
     - 68.5 / 57.9
     - 68.4 / 55.2
   * - Phase margin, fast / low-power (deg)
     - 88.5 / 87.2
     - 85.8 / 84.5
     - 85.8 / 86.3
     - 87.7 / 85.3
     - 87.2 / 85.1
   * - Start-up to 2%, fast / low-power (us)
     - 1.42 / 2.06
     - 1.33 / 2.32
     - 1.31 / 1.90
     - 1.38 / 2.26
     - 1.17 / 2.02
   * - Shortest guard, fast / low-power (ns)
     - 8.98 / 8.98
     - 8.46 / 8.46
     - 8.60 / 8.59
     - 9.31 / 9.31
     - 8.85 / 8.84
   * - Lowest COL, fast / low-power (V)
     - 0.466 / 0.601
     - 0.399 / 0.532
     - 0.362 / 0.458
     - 0.525 / 0.690
     - 0.508 / 0.678
   * - Supply current, fast / low-power (uA)
     - 53.3 / 8.02
     - 50.6 / 8.49
     - 48.3 / 8.08
     - 56.7 / 8.85
     - 54.3 / 8.48
   * - COL monotonic, 1 pA to 1 nA
     - yes
     - yes
     - yes
     - yes
     - yes
