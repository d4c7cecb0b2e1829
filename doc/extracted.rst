Extracted figures
=================

The regulator and the RDR driver are simulated from Magic's extraction of their layouts in every
bench, with capacitance only (1146 fF of wiring in the regulator, 27.6 fF in the driver). The RST
driver, the pixels and the column load are still schematics with estimated wire loads. The table
below gives each row's figure at its worst corner, nearest its limit, once from the schematic of
every block and once with the two blocks extracted. The schematic side comes from ``make
compare`` (``signoff sim --schematic`` for every bench at tt, slow_cold and fast_hot) and the
extracted side from the whole ``signoff run`` of each configuration in ``make test``, both on the
commit that last changed the table. Mismatch rows give mean plus or minus 3 sigma of 30 samples.

.. include:: extracted_table.rst

Shifts of more than 10%
-----------------------

Each cause below was found by rerunning the bench's deck from its run folder in ngspice, outside
CI, with the extracted capacitance of one block or one net removed.

driver_low_level
   RDR ends 0.24 mV from ERDR instead of 0.16 mV. Only the driver's own 27.6 fF of wiring differs
   between the two runs, and the figure stays under 3% of its limit.

sn_reset_fast and sn_reset_lp
   The SN error grows by about a fifth (0.52 to 0.62 mV in fast mode at fast_hot) because ERDR
   settles a little more slowly with the regulator's wiring. Without the regulator's extracted
   capacitance the error is 0.53 mV, and without the driver's it stays at 0.61 mV.

psrr_1mhz
   The 1 MHz PSRR falls from 53.1 dB (slow_cold, schematic) to 47.3 dB (fast_hot, extracted)
   because the regulator's wiring couples VDD into its bias lines. At fast_hot, removing the wiring
   of BN, bp, bpc or VDD alone gives back 1.1 to 2.8 dB each, and removing all of it gives 54.8 dB.

startup_fast and startup_lp
   Start-up is 13 to 15% slower. Most of it is the wiring of the bias nodes bp, BN and bpc and of
   the OTA tail, and part is each bypass MIM's top plate fringing to its own bottom plate (52 fF on
   bp, 50 fF on BN), which no placement removes.

guard_fast and guard_lp
   The shortest guard falls by 0.9 ns at slow_cold because the driver's wiring slows its output
   edges. Without the driver's extracted capacitance the guard at fast_hot goes back from 8.80 to
   9.31 ns.
