Extracted figures
=================

The regulator and the RDR driver are simulated from Magic's extraction of their layouts in every
bench, with capacitance only. The RST
driver, the pixels and the column load are still schematics with estimated wire loads. The table
below gives each row's figure at its worst corner, nearest its limit, once from the schematic of
every block and once with the two blocks extracted. The schematic side comes from ``make
compare`` (``signoff sim --schematic`` for every bench at tt, slow_cold and fast_hot) and the
extracted side from the whole ``signoff run`` of each configuration in ``make test``, both on the
commit that last changed the table. Mismatch rows give mean plus or minus 3 sigma of 30 samples.

.. include:: extracted_table.rst

Shifts of more than 10%
-----------------------

The causes below were found on the third release's layouts, by rerunning each bench's deck from
its run folder in ngspice, outside CI, with the extracted capacitance of one block or one net
removed. The table above is from this version, whose regulator carries the timed source, but that
analysis was not repeated on it, so the figures quoted below are the third release's.

driver_low_level
   RDR ends 0.24 mV from ERDR (tt) instead of at most 0.17 mV (slow_cold). Only the driver's own 27.6 fF of wiring differs
   between the two runs, and the figure stays under 3% of its limit.

sn_reset_fast and sn_reset_lp
   The SN error grows by about a fifth (0.52 to 0.62 mV in fast mode at fast_hot) because ERDR
   settles a little more slowly with the regulator's wiring. Without the regulator's extracted
   capacitance the error is 0.53 mV, and without the driver's it stays at 0.61 mV.

startup_fast and startup_lp
   Start-up is 13 to 15% slower. Most of it is the wiring of the bias nodes bp, BN and bpc and of
   the OTA tail, and part is each bypass MIM's top plate fringing to its own bottom plate (52 fF on
   bp, 50 fF on BN), which no placement removes.

guard_fast and guard_lp
   The shortest guard falls by 0.9 ns at slow_cold because the driver's wiring slows its output
   edges. Without the driver's extracted capacitance the guard at fast_hot goes back from 8.80 to
   9.31 ns.

mode_step_erdr (stretch)
   The first drawn regulator gave 76 mV at fast_hot, where the wiring of boost_ref, held at VDD in
   fast mode, emptied into boost_n at the start of low-power mode and fired the boost. Placing every
   cell at the top of its row and the switched drains on the nearest tracks brought it to 32.9 mV.
   What is left at tt and slow_cold comes from the low-power edge, where the deficit of Is and the
   kick through the slower modei and lowpower edges no longer overlap.

bright_erdr (stretch)
   The lowest ERDR with a 10 uA pixel falls from 1.09 V to 0.84 V because the 21 fF of wiring on
   boost_n delays the boost's onset. Without it ERDR holds at 1.09 V, but the same capacitance keeps
   the boost from firing at the start of low-power mode, so it stays. The row was missed on the
   schematic already and is listed as open.

