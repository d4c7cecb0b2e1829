Design review
=============

The architecture was reviewed before any design work by reviewers who had no part in it. Each
finding below came with a failing case worked through the architecture, and each was fixed there
before the blocks were drawn up. The last column names the bench and row that now cover it. A
second round added R14, which is fixed in the testbenches. The review of the first release added
R15 to R17, which are fixed in the sign-off configuration and the testbenches. The findings of the
review of releases 2 and 3 on the regulator's source side, the RDR pass device and the cancel
capacitors follow R17.

.. list-table::
   :header-rows: 1
   :widths: 6 40 14 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With up to 1 pF of MIM on ERDR the ERDR pole falls to 27 to 30 MHz at full column load, so an
       FVF loop crossing at 50 MHz keeps only 31 to 40 degrees of margin.
     - blocks both phase-margin rows
     - MIM on ERDR at most 0.3 pF, Is raised to 40 uA (fast) and 4 uA (LP), FVF crossover near 20 MHz
       and 2 MHz, OTA loop at most a third of that, C(VB) at least three times M1's gate-to-well
       capacitance
     - ``loop``, both loops broken in turn at no load and full load, both modes (pm_fast, pm_lp)
   * - R2
     - A 2.02 us long LP reset does not fit a 20 us period, so RSTX never falls and the SN error has no
       sampling point. A recovery judged against the value at the end of its own window can pass a slow
       tail.
     - blocks sn_reset_lp and both recovery rows
     - The long reset runs in a stretched period of its own. The final value after a falling edge is
       ERDR at the same event of the long reset, after a rising edge ERDR just before the next falling
       edge. Supply current is averaged over normal periods only.
     - ``reset_fast``, ``reset_lp`` (sn_reset, recovery, function, supply rows)
   * - R3
     - With EN low, VB was left floating high, so ERDR overshot to the compliance of Is and then waited
       for the LP tail to slew VB down by 2.2 V (about 5.7 us at slow_cold against 5 us).
     - blocks startup_lp
     - EN low clamps VB, X and ERDR to VSS. The start-up budget adds bias settling, VB slew and ERDR
       charge, under 3 us in LP mode.
     - ``startup`` from a DC point with EN low, both modes (startup_fast, startup_lp)
   * - R4
     - The default gmin of 1e-12 S puts 3 to 3.6 pA across each SN, so the "1 pA" pixel runs at about
       4.5 pA and the log slope reads about 20% low.
     - corrupts the log response and the dim pixels
     - gmin and abstol at most 1e-15 and reltol 1e-4, set once in the configuration
     - ``log_response`` known answer: SN moves by Ut ln10 within 20% from 1 pA to 10 pA at tt
       (dark_step_tt)
   * - R5
     - The plan had SN settling to its log level within the frame. Simulated log levels lie at 1.73 to
       2.02 V at tt, and below 0.3 nA the approach from ERDR takes far longer than 20 us, so the in-frame
       response is nearly linear. SEL kicks SN down by 8 to 24 mV.
     - no row, but the stated operation was wrong
     - Operation restated. The log response is a DC property and the in-frame response is stated
       beside it. COL range corrected to 0.25 to 1.3 V.
     - ``reset_fast``, ``reset_lp`` print SN and COL per pixel against the dark pixel, ``log_response``
       gives the DC levels
   * - R6
     - Switching MODE from 1 to 0 cuts Ib tenfold, so Vsg(M1) and ERDR step by about 80 mV for the
       0.4 us the LP OTA needs to recover, and a reset in that window lands every SN 80 mV low.
     - breaks the 40 mV band in use
     - M1's fingers switch with Ib's, so M1's current density and ERDR stay put
     - ``mode_step`` (mode_step_erdr)
   * - R7
     - The source side of the FVF is class A. One pixel at 5 uA during a 2 us LP reset pulls ERDR
       towards 0 V and resets every SN of the column there.
     - beyond the 1 nA range, matters for an array
     - Class-AB boost from VDD when X reaches its floor
     - ``bright_pixel``, one pixel at 10 uA, both modes (bright_erdr)
   * - R8
     - The supply table left out the PMOS reference and cascode legs and overstated the drivers.
     - margin only
     - Table redone: 58 uA fast and 8 uA LP against 100 and 10
     - ``reset_fast``, ``reset_lp`` at tt (supply_fast, supply_lp)
   * - R9
     - The ERDR error budget assumed 60 dB of loop gain, beyond a 5T OTA of about 20 um2 devices.
     - margin only
     - One 5 mV term for systematic offset and finite gain at 40 dB, 21 mV in all of 40
     - ``erdr_dc`` with 30 mismatch samples at each corner (erdr rows)
   * - R10
     - At 85 C the 61 um2 junction leaks 41 pA at 1.4 V, so a slope fitted from 1 pA reads 55 mV per
       decade at fast_hot against 97 at tt.
     - distorts the stated slope
     - The slope is fitted from 100 pA to 1 nA, and the dark level is printed
     - ``log_response`` (slope_mv_per_decade, dark_v, log_monotonic)
   * - R11
     - With no row selected the column load draws nothing, so the supply figure reads about 10 uA low in
       fast mode.
     - supply rows would pass on a false figure
     - One row is always selected while supply current is averaged, and COL must stay above 0.25 V
       there
     - ``reset_fast``, ``reset_lp`` (supply rows, col_headroom_fast, col_headroom_lp)
   * - R12
     - The window after the falling RDR edge contains the fall of RST, which pulls 3 to 6 fC out of ERDR
       and would be counted against the edge.
     - recovery ill-defined
     - The falling-edge window ends where RST falls, with its final value from the same event of the
       long reset
     - ``reset_fast``, ``reset_lp`` (recovery rows)
   * - R13
     - Pixel M2 at 2/0.5 um and M3 at 0.42/0.5 um leave COL at 0.23 V with 10 uA at ss and -20 C, and the
       load falls out of saturation.
     - COL headroom at slow_cold
     - M2 at least 4/0.5 um and M3 at least 1/0.5 um
     - ``reset_fast`` at slow_cold (col_headroom_fast)
   * - R14
     - Both SN figures are taken when RSTX starts to fall, before the edges that can spoil the reset.
       If RST fell 15 ns after RSTX while RDR rose 1 ns after RDRX, RDR would sit at VDD with RST still
       high for 4 ns and pull SN up by about 0.7 V, and every row would still pass.
     - no row saw a lost reset
     - Both reset benches measure the guard on the lines themselves, from RDR at ERDR to RST rising and
       from RST back at ERST to RDR rising, and a row requires 5 ns at every corner
     - ``reset_fast``, ``reset_lp`` (guard_fast, guard_lp)
   * - R15
     - The locked goal named the bench figure ``log_response.slope_mv_per_decade``. A configuration
       of kind models collects only ``spec.ROW`` figures for its goals, so the goal was reported as not
       measured, and the run could close only with a pending row that put the fault on the tool.
     - no clean verdict
     - The locked limits hold a stretch row log_slope on that figure, and the goal names
       ``spec.log_slope``. The project's own copy of the row and its pending row are removed.
     - ``log_response`` at every corner (log_slope, goal ``spec.log_slope``)
   * - R16
     - Both reset benches read every SN at the long reset's RDRX edge (61 us), 100 ns after row 0's
       select rose and row 7's fell, and read COL at each row's select release. SEL0 moved SN0 down by
       31 mV, so the 1 pA pixel read 31 mV above the dark one.
     - in-frame figures of the wrong sign
     - The post-script finds every SEL edge, moves each read 200 ns before any edge within 150 ns of
       it, and fails if a read still lies within 100 ns of an edge. SN is read 200 ns before the last
       slot's select rises, and COL 200 ns before the end of each row's slot. Each row's select
       history still leaves up to 3 mV on its SN, so the rows selected through the reset and at the
       read carry the two brightest pixels, and SN then falls with light pixel by pixel at tt.
     - ``reset_fast``, ``reset_lp`` (sn_read_at_us and the per-pixel reads), and a post-script test
       with a SEL edge and a 30 mV kick on SN0 at the old read time
   * - R17
     - IBIAS came from an ideal current source in the harness, so supply ripple and start-up never
       reached the bias path, and PSRR and start-up were judged without it.
     - PSRR and start-up optimistic
     - Every bench takes IBIAS from a PMOS mirror of two pfet_g5v0d10v5 (W/L = 4/4 um) on the VDD pin
       behind the 100 ohm, with its diode sunk by an ideal 1 uA. Both legs count in the supply current.
     - ``psrr``, ``startup``, ``reset_fast``, ``reset_lp``, ``erdr_dc`` and ``regulator_dc`` (psrr,
       startup, supply, erdr and regulator_erdr rows)
   * - R26
     - The two cancel MIMs (1.45 and 1.0 um) were drawn by hand below the generator's 2 um minimum.
     - unmodelled values on precision capacitors
     - Both removed. The MODE step moved by under 3 mV without them on the schematic, and the
       smallest generator MIM would return about twice the charge. xkick was re-tuned to 76 fF.
     - ``mode_step`` at every corner (mode_step_erdr)
   * - R20, R29, R31
     - One pixel at 10 uA through a low-power reset pulled ERDR to 0.85 V, a passive boost cannot
       give 10 uA from a small standing current, and fast mode held by only 4 to 5 mV.
     - one sunlit pixel spoils its column
     - The regulator takes RDRX and adds 24 unit PMOS (12 uA) while it is high, in both modes. The
       boost is removed. bright_erdr is binding.
     - ``bright_pixel`` at every corner, both modes (bright_erdr)
   * - R30
     - ERDR rang through the bright reset, and no loop case had the active source conducting.
     - an unchecked loop
     - The loop bench adds a held reset with one pixel at 10 uA in both modes, inside pm_fast and
       pm_lp. Half of cx is switched out in low-power mode, so X follows a bright reset's dump in
       time.
     - ``loop`` (pm_fast, pm_lp), ``bright_pixel`` (bright_ripple)
   * - R32
     - Cutting the low-power tail or reference leg would lengthen start-up past its row.
     - start-up row
     - A timer of g5v0d10v5 devices and a 55 fF MIM runs the fast tail and a second reference leg for
       about 2 us after EN.
     - ``startup`` at every corner (startup_fast, startup_lp)
   * - R35
     - At the end of a dark reset M2 keeps sinking the timed current while only Ib pulls X down, so
       ERDR dipped 207 mV with an ideal timed source.
     - breaks the low-power recovery row
     - The timed units are drain-switched by a PMOS whose gate is released through a weak diode, so
       the current falls roughly as 1/t over a few hundred ns.
     - ``reset_fast``, ``reset_lp`` at every corner (recovery rows and their margins)
   * - R36
     - A 10 uA pixel dropped 11 mV across the 4 um RDR pass device, so ERDR could pass with every SN
       low.
     - the highlight limit reads high
     - Pass device 8 um, with a dummy of half its width on ERDR in the regulator to return its
       channel charge at the rising RDR edge. The bench sweeps 1, 3 and 10 uA and prints the
       highlight limit per mode.
     - ``bright_pixel`` at every corner (bright_sn, highlight_fast_ua, highlight_lp_ua)
