Design review
=============

The architecture was reviewed before any design work by reviewers who had no part in it. Each
finding below came with a failing case worked through the architecture, and each was fixed there
before the blocks were drawn up. The last column names the bench and row that now cover it. A
second round added R14, which is fixed in the testbenches. The review of the first release added
R15 to R17, which are fixed in the sign-off configuration and the testbenches.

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

Review of releases 2 and 3
--------------------------

The third release, as landed, was reviewed together with the plan for the work beyond the
specification. Three readers each took one part (circuits and benches, layout, model and documents),
and a fourth read the plan. Each finding was checked against the files, a CI run or a rerun, and
R18 to R40 below are those findings. Most belong to release 4, and the ones that belong to a later
release say so in the last column. That column names the test, bench or row that
covers a finding, that is, what would show the fault. Whether a row is met is for the sign-off run
to say.

.. list-table::
   :header-rows: 1
   :widths: 6 40 14 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - The start-up post-script used ERDR's own last value as the centre of its 2% band. A regulator
       stuck at 2.30 V, or one that never left 0 V, therefore settled almost at once and passed both
       start-up rows (0.045 us and 0 us against 5 us).
     - a stuck or dead regulator passes
     - The bench writes VREF beside ERDR. The post-script gives no figure unless ERDR ends within
       40 mV of VREF and stays inside its 2% band for the last 2 us of the trace, in each mode, and it
       also prints the worse mode as settle_us.
     - post_startup tests (stuck at 2.3 V, never leaving 0 V, the band left in the last 2 us, a known
       settling time in both orders, missing and garbled traces); ``startup`` at every corner
       (startup_fast, startup_lp, startup_margin)
   * - R19
     - The RDR driver's own configuration feeds ERDR from an ideal 1.4 V source and RST from a PWL, and
       judges only RDR against ERDR at the end of a reset, when no current flows (0.15 to 0.24 mV
       against 10 mV).
     - the drawn driver's crowbar charge, excursion and delay go unmeasured
     - A second driver bench, ``driver_neighbours``, runs the extracted driver between the
       regulator's schematic and the RST driver's, with the column and its load, in fast mode. Per RDR
       edge it prints the charge drawn from VDD and from ERDR, RDR's peak above VDD and below ERDR,
       the delay, and the crowbar, the charge that the pull-up and the pass device carry at once
       (read from copies of the two devices, because the extraction renames them). Project rows hold
       the crowbar to 10 fC and the delay to 5 ns, and the reset benches hold the RDR-to-RST skew to
       3 ns.
     - ``driver_neighbours`` at every corner (driver_crowbar, driver_delay), ``reset_fast`` and
       ``reset_lp`` (skew_fast, skew_lp), and the tests of post_driver_neighbours and post_skew
   * - R20
     - One pixel at 10 uA through a low-power reset pulls ERDR down to 0.850 V at tt and 0.838 V at
       slow_cold. bright_erdr was a stretch row, so the run still passed.
     - one bright pixel spoils its whole column
     - See R29 to R31.
     - ``bright_pixel`` in both modes with the timed source (bright_erdr, now binding, and bright_sn)
   * - R21
     - Fitted at tt, the model gives 1.242 V for the bright-pixel reset where the transistors fall to
       0.850 V, because its boost has no dynamics. The low-power fit also tunes M1's slope on charge
       steps shaped like the resets that it is then judged on, and is still 9.2% off on those.
     - the long records on the model look better than the circuit
     - The boost's dynamics are fitted from a source step, and the model is judged on column
       conditions that the fit never uses, the bright-pixel reset among them.
     - ``model`` on unfitted conditions (model_unfitted, model_highlight)
   * - R22
     - recovery_error_pct divides each edge's difference by the slower edge of the mode, so the
       low-power rising edge, 22% off its own recovery time, hides inside a reported 5.6%.
     - the figure is looser than it reads
     - The error of every edge is printed, and the model's documentation states the definition and any
       absolute floor.
     - ``model``, per-edge errors (model_recovery)
   * - R23
     - The output impedance and PSRR errors of the fit are computed on the fit's own expressions, not
       on the compiled model, which adds 44 fF on ERDR. Low-power PSRR is never compared with the
       transistors.
     - the model's AC claims are unproven
     - The model bench runs the zout and psrr benches in both modes with the compiled model in place of
       the regulator and compares them with the transistors at each corner.
     - ``model``, zout and psrr with the compiled model at every corner
   * - R24
     - The README named 1.3996 V (fast_hot) as the worst low-power SN and ERDR level, where 1.4048 V
       at slow_cold lies nearer the limit.
     - copied tables drift
     - The README's results table is generated from the last ``make test`` run's values by a
       committed script (``make readme-table``), which fails on a missing file, a missing row or a
       garbled value.
     - the README generator's tests (a known table, the worst corner with the records in both
       orders, each failure)
   * - R25
     - In the regulator's layout the MODE switches sit 30 to 80 um from the fingers that they switch
       (57 fF of wiring on is_fast, 37 fF on tail_fast). Tracks are ordered by their leftmost pin, so
       X runs 0.32 um from modei for 29 um, bp couples 3.2 fF to modei (more than its 2.6 fF
       cancelling capacitor) and BN 5.4 fF to ib_fast. The VREF track lies between the tail and the
       mirror while ERDR's does not (4.75 against 3.94 fF to the tail, 2.73 against 0.51 fF to the
       mirror). Devices fill 23% of the 19517 um2.
     - MODE-edge cancellation set by routing, unequal kick-back on the pair's inputs, four times the
       area needed
     - Switches beside their fingers, tracks in groups with VSS or VDD shields, the pair wired as
       mirror images, the units in a two-dimensional array, at most 8000 um2 (aim 5000) and 500 fF of
       wiring
     - release 6, not built yet
   * - R26
     - The MIMs that cancel the MODE kick (1.45 and 1.0 um a side) are drawn by hand below the kit
       generator's 2 um minimum, and the KLayout deck checks only capm.1 at 1 um.
     - unmodelled, edge-dominated values on precision capacitors
     - Both cancelling capacitors are removed. Without them the MODE step moved by under 3 mV on
       the schematic, and the smallest generator MIM would return about twice the charge. The VB
       kick capacitor was re-tuned to 76 fF on the extraction.
     - the regulator's LVS and ``mode_step`` on its extraction (mode_step_erdr)
   * - R27
     - A patch backup of the regulator's layout script, identical to the script, was committed.
     - stale duplicate source
     - Removed, and patch leftovers (``*.orig``, ``*.rej``) are ignored by git.
     - the repository's ignore list
   * - R28
     - dark_step_tt has been shown out of reach with three attempts but has no out_of_reach record,
       so ``signoff run --release`` fails on it.
     - a release can never pass
     - The three attempts (the pixel's reset transistor at 0.42/1, 0.42/2 and 2/2 um, log_response at
       tt) were rerun and each is kept as a record, named by the row's out_of_reach. The row stays
       pending.
     - the out_of_reach records on dark_step_tt, read by ``signoff run --release``
   * - R29
     - In weak inversion a 40 mV fall raises a passive boost's current at most 4.7 times (ERDR on its
       source) or about twice (ERDR on its gate), so sourcing 10 uA needs 2 to 5 uA standing, the
       whole low-power budget, and such a boost would also fire on the RDR edges and the MODE step.
     - the highlight row cannot be met inside the supply row
     - The regulator takes RDRX and adds 24 unit PMOS (12 uA) into ERDR while it is high, in both
       modes, since the load can only appear during a reset. The passive boost is removed and the
       supply budget is redone with every unit on bp at 0.5 uA.
     - ``bright_pixel`` in both modes with the timed source (bright_erdr, bright_sn), and the supply
       rows
   * - R30
     - In the CI bright_pixel runs ERDR rings for the rest of the low-power reset with a 62 ns period,
       between 1.358 and 1.448 V at fast_hot. The loop bench reports 83 to 86 degrees because both of
       its load cases leave the boost idle.
     - the active source closes a loop that no row checks
     - A loop case with the timed source conducting (reset held, one pixel at 10 uA) in both modes,
       and a row on ERDR's peak to peak during the bright reset. Half of the X capacitor is switched
       out in low-power mode, so X follows the bright reset in time.
     - bright_ripple; the ``loop`` bench's bright case in pm_fast and pm_lp
   * - R31
     - Fast mode holds the bright pixel by only 4 to 5 mV (1.3651 V at tt, 1.3639 V at fast_hot), and
       a smaller fast Is would lose it.
     - the row becomes binding in both modes
     - The same 12 uA timed source runs in fast mode too.
     - ``bright_pixel`` in fast mode (bright_erdr, bright_sn)
   * - R32
     - Low-power start-up takes 2.69 us at slow_cold, about 1.3 us of it charging BN and bp and 1 us
       slewing VB. A quarter of the reference current and half the tail would stretch it to 5 to
       6 us, and switching the reference legs with MODE moved ERDR by 117 to 126 mV in release 2.
     - breaks the binding start-up row
     - The reference legs keep their current in both modes. A timer of g5v0d10v5 devices and a 55 fF
       MIM runs the fast tail and a second reference leg for 3.2 to 3.5 us after EN, so the 0.5 uA
       low-power tail does not lengthen start-up.
     - ``startup`` at every corner (startup_margin); the supply rows supply_lp_budget,
       supply_lp_corners and supply_fast_budget
   * - R33
     - With eight columns on one ERDR (release-3 regulator, tt, first reset from the DC point) ERDR
       peaks at 1.626 V and dips to 1.163 V, every SN ends 16.8 mV off, and the phase margin falls to
       60 degrees (fast) and 65 degrees (low-power).
     - the array misses the binding SN and recovery rows
     - An output stage per column sharing VB, or column resets staggered in time, chosen when the
       array is planned again, with the supply budget redone
     - release 7, not built yet
   * - R34
     - The planned column row (SN within 10 mV of RDR at the end of a 200 ns reset from ideal lines)
       cannot fail, because SN settles with a time constant of about 1.5 ns.
     - a row that cannot fail
     - A row that the drawing moves, such as COL settling after a SEL edge or the kick of an edge on
       SN
     - release 6, not built yet
   * - R35
     - A source timed by RDRX gives 12 uA while a reset is on. In a dark column M2 absorbs it and X
       rises from 0.74 to 0.96 V (about 0.55 pC on cx), and after RDRX falls only Ib pulls X back. In
       two ngspice runs of the review at tt in low-power mode ERDR dipped 207 mV and took 655 ns to
       recover with the release-3 regulator, and fell to 0.21 V and took 3.9 us with Is cut to 1 uA
       and Ib to 0.5 uA.
     - breaks the locked low-power recovery row
     - The timed units are drain-switched by a PMOS whose gate is released through a weak diode when
       RDRX falls, so their current falls roughly as 1/t over a few hundred ns while Ib brings X
       down. Ib is 1.5 uA in low-power mode, because 2 uA with a matching Is put the low-power
       supply over its 8 uA row. Both reset benches ran at every corner before the way was kept.
     - ``reset_fast`` and ``reset_lp`` at every corner (recovery_fast, recovery_lp,
       recovery_fast_margin, recovery_lp_margin)
   * - R36
     - The bright pixel's current flows through the RDR pass device (about 1.15 kOhm). At 10 uA ERDR
       ends the reset at 1.401 V while RDR and every SN end at 1.390 V, and the drop grows to about 35
       and 115 mV at 30 and 100 uA.
     - ERDR can pass while the stripe is there, and the highlight limit reads high
     - A row on the dark pixels' SN at the end of the bright reset against their SN after a dark
       reset, within 10 mV, and the highlight limit taken on the same figure. The pass device is
       10 um, and a 5 um dummy on ERDR, driven from the opposite phase in the regulator, returns half
       of its channel charge when RDR rises.
     - ``bright_pixel`` (bright_sn, 1 to 10 uA) and ``highlight`` (the sweep to 100 uA that gives the
       highlight limit, run outside CI by make highlight)
   * - R37
     - The planned mode_change row (SN within 10 mV of ERDR at the first lin-log reset) cannot fail,
       with a time constant of about 1.5 ns, and its check time follows the datasheet.
     - a row that cannot fail
     - SN at the end of the first lin-log reset 5 us after the change against SN after a settled
       reset, within 10 mV, including the return from logarithmic mode (about 0.5 pC into ERDR)
     - ``mode_change_fast`` and ``mode_change_lp`` at every corner (mode_change_fast,
       mode_change_lp)
   * - R38
     - The planned log_mode row (a monotonic DC sweep) cannot fail, and the planned levels were wrong:
       SN sits about 0.6 V above the lin-log levels (2.3 to 2.6 V at tt), COL near 1.2 to 1.4 V, the
       slope is about 93 mV per decade, and without a reset a pixel settles in about 0.2 ms at 10 pA.
     - a row that cannot fail, and wrong figures
     - A row per mode on the line levels that fails when the decode is wrong, COL inside the column
       load's range, and the settling after a light step stated
     - ``reset_linear_fast`` and ``reset_linear_lp`` (linear_rdr_fast, linear_rdr_lp,
       linear_rst_fast, linear_rst_lp, linear_col_fast, linear_col_lp) and ``log_mode``
       (log_mode_rdr, log_mode_rst, log_mode_monotonic, log_mode_col, and log_mode_settle stated)
   * - R39
     - With BN kept alive in linear and logarithmic mode, xref (gate on BN) still draws 1 uA, so the
       supply is 4.1 uA (low-power) and 13.1 uA (fast) against planned rows of 3.5 and 13 uA.
     - rows that the planned circuit misses
     - Rows at 4.5 and 13.5 uA, and xref's leg switched out whenever the regulator is off (LIN or
       LOG high)
     - ``reset_linear_fast``, ``reset_linear_lp`` and ``log_mode`` at tt (linear_supply_fast,
       linear_supply_lp, log_mode_supply_fast, log_mode_supply_lp)
   * - R40
     - No bench measures fixed-pattern noise, which is the figure that reset-drain actuation exists to
       reduce. The column's reset accuracy is judged, but never its spread across pixels.
     - the IP's purpose is unmeasured
     - An fpn bench with 30 mismatch samples, COL sampled at S1 and S2 where figure 10 of the reference
       dissertation places them, S2 alone against S2 - S1 in lin-log and logarithmic mode, and a row
       on the reduction
     - ``fpn`` at tt with 30 samples (fpn_cds, and the spreads stated)
   * - R41
     - The documents said the off regulator draws nothing, yet with RDRX high its ramp diode conducts
       from VDD to VSS.
     - documents wrong
     - Sentences narrowed
     - none: no requirement or bench sets the off-state current
