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

Every binding row that these benches print was met at every crossing, without mismatch samples,
with the regulator and the RDR driver extracted and the other blocks on their schematics. The
dark-step row (Ut ln10 known answer) is defined at tt only and is left out here. The supply rows
are the specification's at the typical corner only. At ff_passives_high the low-power supply reads
10.16 uA, above the 10 uA that holds at tt. The schematic reads 10.11 uA at fast_hot too, so this
is the circuit's own current at 85 C and not an effect of the layout. The figures below are
from ``make crossings`` on the commit that last changed this page.

.. list-table::
   :header-rows: 1

   * - Row
     - sf_cold
     - fs_hot
     - ss_passives_low
     - ff_passives_high
     - fast_hot 3.0 V
   * - ERDR, fast / low-power (V)
     - 1.406 / 1.403
     - 1.402 / 1.400
     - 1.408 / 1.405
     - 1.402 / 1.400
     - 1.402 / 1.400
   * - SN reset level, fast / low-power (V)
     - 1.406 / 1.403
     - 1.403 / 1.400
     - 1.408 / 1.405
     - 1.403 / 1.400
     - 1.402 / 1.399
   * - SN error, fast / low-power (mV)
     - 0.37 / 0.034
     - 0.55 / 0.11
     - 0.20 / 0.061
     - 0.73 / 0.053
     - 0.67 / 0.079
   * - ERDR recovery, fast / low-power (ns)
     - 26 / 45
     - 45 / 194
     - 32 / 121
     - 36 / 83
     - 37 / 141
   * - PSRR at DC / 1 MHz (dB)
     - 58.7 / 45.5
     - 65.5 / 46.6
     - 56.0 / 49.9
     - 64.9 / 47.3
     - 65.0 / 46.0
   * - Phase margin, fast / low-power (deg)
     - 88.0 / 86.6
     - 85.1 / 83.5
     - 85.2 / 85.6
     - 87.0 / 84.4
     - 86.4 / 84.1
   * - Start-up to 2%, fast / low-power (us)
     - 1.64 / 2.36
     - 1.49 / 2.58
     - 1.52 / 2.21
     - 1.52 / 2.48
     - 1.33 / 2.28
   * - Shortest guard, fast / low-power (ns)
     - 8.24 / 8.24
     - 7.51 / 7.50
     - 7.68 / 7.67
     - 8.80 / 8.80
     - 8.08 / 8.09
   * - Lowest COL, fast / low-power (V)
     - 0.466 / 0.601
     - 0.397 / 0.531
     - 0.361 / 0.458
     - 0.522 / 0.688
     - 0.506 / 0.677
   * - Supply current, fast / low-power (uA)
     - 55.1 / 9.17
     - 52.8 / 9.70
     - 50.1 / 9.23
     - 59.6 / 10.16
     - 56.6 / 9.69
   * - COL monotonic, 1 pA to 1 nA
     - yes
     - yes
     - yes
     - yes
     - yes
