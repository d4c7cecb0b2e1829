Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures name the
run that showed them.

Regulator
---------

PMOS mirror ratios came out 25 to 55% low
   A width-ratioed PMOS mirror gave Is = 18.5 uA where 40 uA was meant (regulator unit bench, tt).
   The g5v0d10v5 PMOS threshold steps between width bins (0.894, 0.933 and 0.948 V at w = 2, 8 and
   72 um), so devices of different width do not mirror by their width ratio. Is is now ten identical
   copies of the reference device into one cascode, and the bias current itself is scaled by MODE.

First class-AB boost collapsed with ERDR
   The first boost was a PMOS that sensed ERDR, so its drive fell with the very voltage it had to hold
   up, and a 10 uA load took ERDR to -0.56 V in the unit bench. The boost now copies M2 on XG, sinks a
   0.25 uA reference and mirrors the excess from VDD into ERDR once X falls about 50 mV.

ERDR dipped 586 mV when MODE went from fast to low-power
   X had to move 140 mV at only 0.8 V/us because M2 kept its size while its current fell tenfold.
   Ib and M2 are now each split 1:9 and MODE switches the nine-tenths part, so X stays at about
   0.81 V in both modes.

ERDR followed BP after a MODE change
   With the PMOS reference scaled by MODE, Is trailed Ib by the roughly 20 ns that BP needs to
   settle, and the whole IP moved ERDR by 117 to 126 mV (mode_step, all three corners). Even with BN
   held ideal, fast to low-power gave +89 mV and low-power to fast -82 mV. BP now stays at one level
   in both modes, and Is and the OTA tail are switched at their drains in unit copies of the
   reference device.

M1's fast-mode drain node discharged into ERDR
   With M1 split and drain-switched, its fast-mode drain node charged from ERDR at every change to
   low-power (-48 mV with an ideal Is). M1 is now one 200 um device in both modes, so its Vsg moves by
   one decade of Ib at a MODE change. A 64 fF capacitor from a late copy of the low-power signal to
   VB steps VB by that amount (about 120 mV) at the edge, so the slow LP OTA has almost nothing left
   to correct. Driven from the first MODE inverter it moved VB before Ib switched (+33 mV), so it sits
   on a third inverter.

MODE edges kicked the bias lines
   Each MODE edge pulled about 42 fC out of BN within a nanosecond (17 fC from the switched Ib fingers,
   25 fC from the column load fingers) and put 5 fC on BP, and ERDR follows BN almost one to one
   through Ib. Small MIM capacitors from the mode signals (5 fF on BN, 2.6 fF on BP) return that
   charge, 0.5 pF bypasses hold BN and BP, and the column load fingers went from 4/2 to 2/1 um (the
   same squares, a quarter of the gate charge). An RC filter between BN and the column load fingers
   also removed the kick but stretched low-power start-up to 4.56 us at slow_cold, so it was dropped.
   The cancelling capacitors will need tuning again once the layout is extracted.

Switch charge reached ERDR
   A 10 um drain switch in the Is path put about 20 fC into the cascode and from there into ERDR
   (+40 mV). It is now 2 um wide, at a 0.18 V drop. A 20 um source switch under the fast M2 fingers
   pulled their source to -0.15 V on its gate edge and spiked M2 to 115 uA (-26 mV); it is now 6 um.
   After these changes the MODE step is 15 to 28 mV (mode_step, tt to fast_hot). Switching the Is
   fingers, the Ib fingers or the column load at their sources, driving the LP zero switch from the
   MODE pin, and moving the Is switches to the late inverter were each tried and made it worse.

Slow low-power recovery
   In LP mode ERDR took 200 ns to settle after a rising RDR edge and 590 ns after a falling one. A
   30 kOhm resistor in series with the 2.5 pF on X, switched in for LP mode only, adds a zero, and
   0.3 pF of MIM on ERDR holds the dump.

Bias lines kicked by switched PMOS fingers
   Switching PMOS fingers straight off the bias lines moved BP and BN at every MODE change. The
   first fix scaled the reference current on the NMOS side instead, which in turn made ERDR follow
   BP (see above). The present design keeps BP fixed and switches unit PMOS copies at their drains.

Reference collapse at ss
   A short-channel fast-mode reference device let Is fall to 12 uA at ss, 3.0 V, -20 C. It was put
   back to l = 2 um, like the BN diode.

Boost on at idle
   A narrow boost reference device gave 0.78 uA instead of 0.25 uA and kept the boost on, which
   stretched the LP rising-edge recovery to 146 ns. It was resized.

Bright pixel in low-power mode
   With one pixel drawing 10 uA through a 2 us LP reset, ERDR fell to 0.80 V at tt and 0.56 V at
   slow_cold (bright_pixel). A faster boost (0.37 uA reference, four times the mirror, a 16 um output
   device that slews faster than the first 80 um one) raised the floor to 1.09 V at tt (1.08 V once the power-down ties were added). X falls only
   Ib x 30 kOhm (60 mV) at once and then at about 0.8 V/us, so the boost acts 20 to 60 ns after the
   load appears while ERDR droops about 8 mV/ns. Meeting 1.36 V needs a response within a few
   nanoseconds, and the stretch row stays open.

Floating nodes with EN low
   With every bias off, the boost mirror, the OTA tail and mirror and the Is drains were left
   floating, and the start-up bench's DC point with EN low at slow_cold was found only by ngspice's
   transient fallback. Eight minimum ties, off while EN is high, now hold those nodes at a rail, and
   the fallback is gone from every corner. The extra gate load on boost_p lowered the LP bright-pixel
   floor from 1.09 to 1.08 V at tt.

Timed source in place of the boost
   The passive boost could not hold ERDR for a 10 uA pixel (0.850 V at tt in the release-3
   sign-off run), because a device biased in weak inversion multiplies its current by at most
   about 5 for a 40 mV fall. The load can only appear during a reset, so the regulator now takes
   RDRX and switches 24 unit PMOS (12 uA) into the Is cascode while RDRX is high. The boost and
   its 0.37 uA reference are removed. With an ideal timed source the end of a dark reset had cost
   207 mV and 655 ns, because M2 goes on sinking the timed current until Ib has pulled X down. The
   timed units are therefore drain-switched by a PMOS whose gate is released through a weak diode,
   so the current falls roughly as 1/t. Switching the units' gates instead was not tried, because
   every reconnection would dump the gate charge (about 50 fF times 1.1 V) onto bp.

Ramp too slow, then too costly
   With 0.2 pF on the ramp the low-power supply was 8.12 uA and 0.13 uA of timed current was still
   flowing 17 us after the reset (reset_lp at tt, schematic, with a sense source added in a copy).
   55 fF gave 7.55 uA and 436 ns of recovery on the schematic, and 7.76 uA and 630 ns once
   extracted, because the ramp node carries about 40 fF of wiring. With X's capacitance also halved
   in low-power mode (below), removing the ramp MIM altogether gave 378 ns and 7.54 uA (reset_lp at
   tt, extracted netlist edited in a copy), so the ramp now has only the generator's 2 um MIM.

Low-power unit current halved
   The low-power budget of 8 uA did not leave room for 12 uA of timed current at a 10% duty cycle
   with a 1 uA reference leg. The reference leg is now 0.5 uA (xref 2/2 um), so every unit on bp
   gives 0.5 uA and the existing unit counts give Is = 2 and 20 uA. Ib is 1.5 and 15 uA, so M1 and
   M2 keep their tenfold current step at a MODE change and xkick keeps its job. A start-up timer
   doubles the reference leg and runs the fast tail after EN, and low-power start-up went from 2.69
   to 2.24 us at slow_cold (startup, extracted). Without the doubled leg it took 3.54 us.

Start-up timer ran for 16 us
   The first timer, a 1/8 um PMOS on bp into 55 fF, ended 16 us after EN at tt and had not ended
   19 us after it at fast_hot (startup with the timer probed, extracted netlist in a copy), so the
   step at its end could fall on the first resets. At 1/1 um it ended 2.7 us after EN, and the
   step lay inside the start-up window at slow_cold (2.96 us). At 1/1.5 um it ends 3.2 to 3.5 us
   after EN, ERDR steps by at most 15 mV there and is within 0.3 mV again 5 us after EN.

Bright reset ripple held by X's capacitor
   With 2.5 pF on X in low-power mode, ERDR swung 29.5, 24.6 and 33.6 mV peak to peak after the
   first 100 ns of a bright reset (bright_pixel at tt, slow_cold and fast_hot, extracted). The
   dump of the dark pixels moves M2's current, and X then has to follow through cx at M1's excess
   current, which keeps ERDR about 20 mV high for 300 ns. Halving cx in both modes cut the swing to
   13.1 to 15.4 mV but let ERDR ring 55 mV below its level after a fast reset's dump (1.346 V at
   tt with no pixel). The second half of cx is now switched in for fast mode only (xcx_switch on
   modei), which gives 4.1, 10.1 and 5.4 mV (bright_pixel at tt, slow_cold and fast_hot,
   extracted) and keeps fast mode as it was.

MODE step at fast_hot once extracted
   With the halved unit current and the new layout the MODE step reached 48.4 mV at fast_hot
   (mode_step, extracted), 32.9 mV on the schematic. Removing the wiring of any one group of nets
   in a copy of the extracted netlist changed it by at most 5 mV, but both edges erred in the
   direction of too small a VB step. xkick went from 5.5 to 6 um (64 to 76 fF), giving 32.9, 25.4
   and 19.4 mV at fast_hot, tt and slow_cold in the same copies, and 6.5 um overshot (39.9 mV).

Cancel capacitors under the generator's minimum
   The 1.45 and 1.0 um cancel MIMs were drawn by hand below the generator's 2 um. On the schematic
   without them the MODE step read 23.0, 32.8 and 16.7 mV (tt, fast_hot, slow_cold) against 22.7,
   29.7 and 17.1 mV with them, while the smallest generator MIM (about 8 fF) would return twice the
   charge that xcancel_bn was sized for. They are removed, and the bypasses take the charge.

Ib copied the BN diode 30 % high at sf
   The crossings run on the timed-source regulator found no FVF loop gain in fast mode at sf_cold
   (sf, 3.0 V, -20 C): X sat at 0.24 V, M2 carried 0.08 nA and M1 all of Is (an operating point of
   the loop bench, schematic). In low-power mode Ib read 1.96 uA where 1.5 uA was meant, leaving M2
   0.13 uA. Ib's mirrors were at l = 1 um against the BN diode's l = 2 um, and at slow NMOS and
   cold the shorter device carries about 30 % more per square. With Is cut to 20 and 2 uA there
   was no longer room for it. xib and xib_fast now have the diode's length (6/2 and 54/2 um), and
   M2 carries 0.58 uA (low-power) and 4.3 uA (fast) at sf_cold. The change also ended a 26.9 mV
   bright-reset ripple at ss_passives_low and a 129 ns fast recovery at sf_cold.

Testbenches
-----------

OTA loop gain read with the wrong sign at fast_hot
   The first ``loop`` bench took the break resistance from the instance's ``resistance`` value. That
   value leaves out the kit model's temperature coefficient, and in the shunt-injection run nearly
   all of the injected current returns through the 0.063 ohm break, so a 1% error in R turned the
   OTA loop gain at fast_hot into -6.7 (phase -180 degrees at 100 Hz) while a DC sweep of VREF showed
   ERDR following VREF with a slope of 0.986, which needs a large positive loop gain. The bench now drives 1 mA of DC through each break, where it has no
   other path, and takes R = p / i^2 from the simulated resistor. The OTA loop gain in fast mode at no load
   then reads 131 at fast_hot, 115 at tt and 59 at slow_cold at 100 Hz, each with its phase near 0.

SN known answer does not hold on this kit
   In the dark, SN moves 92.9 mV from 1 pA to 10 pA at tt (log_response), 1.56 times Ut ln10. The
   g5v0d10v5 model's subthreshold slope factor is about 2.1 (gm/ID peak of 18.2 per volt in the
   sizing tables) against a body-effect slope of about 0.35 at this bias, and the ratio of the two
   sets the source-referenced slope. The same deck with gmin at 1e-12 reads 43.3 mV, so the check
   still separates good simulator settings from bad ones, but the limit of 0.8 to 1.2 Ut ln10 is out of
   reach. Three attempts with M1 at 0.42/1, 0.42/2 and 2/2 um (log_response at tt, run outside CI with
   the pixel edited in a copy) read 1.50, 1.51 and 1.45 Ut ln10, and a rerun of all three on
   2026-12-25 gave the same figures. The row stays open, with each attempt kept as its record
   ("Dark step at tt, attempt 1" to "attempt 3").

Select history offsets SN by up to 3 mV
   With the reads moved clear of every select edge, the dark pixel still read 0.22 mV (fast) and
   2.9 mV (low-power) below the 1 pA pixel (reset_fast and reset_lp at tt). Copies of both decks with
   every photocurrent removed, run in ngspice outside CI, showed the cause: each row's select history
   leaves its own offset on SN, 0.42 mV (fast) and 3.1 mV (low-power) for the row selected through
   the reset, and 20 to 30 mV for the row selected at the read. The row selected through the reset
   and the row selected at the read now carry the 1 nA and 316 pA pixels, whose light outweighs it.

Repeated time points stopped a post-script
   wrdata prints 9 digits by default, and an all-dark copy of reset_fast printed one instant twice at
   18.401 us, which the post-script rightly refused. Every transient bench now sets numdgt=15.

Start-up settled on whatever ERDR ended at
   The start-up post-script centred its 2% band on ERDR's last value, so a trace stuck at 2.30 V or
   one that never left 0 V settled within 0.05 us and passed both start-up rows (design review, R18).
   ERDR must now end within 40 mV of VREF, which the bench writes beside it, and stay in its band for
   the last 2 us of each mode's trace, or the script gives no figure. The real traces pass the new
   check unchanged, with settle_us 2.37, 2.69 and 2.03 us (the low-power mode in each case) at tt,
   slow_cold and fast_hot (``signoff sim signoff/logdrive.toml startup`` at each corner).

PSRR at 1 MHz fell by 3.5 dB with the bias mirror
   Taking IBIAS from a PMOS mirror on the VDD pin instead of an ideal source moved psrr_1mhz from
   58.3 to 54.8 dB and the low-power supply from 8.45 to 9.63 uA (psrr, reset_lp at tt). The mirror's
   reference leg adds 1 uA to the supply. Both rows still hold, so nothing was changed.

Bright pixels above 10 uA stop the simulator
   The highlight sweep runs to 100 uA. At 100 uA ngspice stopped at the RDRX edge with a timestep
   too small (tt, fast mode, extracted and schematic alike), with the bright SN at -0.1 V, and at
   slow_cold the 30 uA run in fast mode stopped the same way 1.4 us into the reset, once ERDR and
   every SN had fallen below VSS. The nodes named were the select gates of the unselected rows,
   whose follower nodes float once every SN is below VSS. Gear integration, itl4 = 100, a 1 ns
   step, a charge tolerance of up to 1e-10 and a reltol of 1e-3 each failed alone at slow_cold
   (copies of the deck, 2026-12-25). Gear integration, a charge tolerance of 1e-12 and a shunt of
   1 TOhm to 10 GOhm on every node, set in the control section for the 30 and 100 uA runs only,
   let one version of the regulator finish at every corner, but after the next small change
   (Ib's mirror length, the pass device's width) ngspice stopped again at other corners, and
   with a 1 GOhm shunt one run at slow_cold ran for over 15 minutes. A bench that can stop on any
   change cannot carry binding rows, so bright_pixel sweeps 1, 3 and 10 uA and the sweep on to
   100 uA is the highlight testbench, run outside CI by ``make highlight``. It repeats the 10 uA
   run with the loose settings and prints the shift, 0.04 mV at most so far. On this version it
   completed at fast_hot only, and the open item stays listed.

Drivers
-------

RST pass and pull-up overlapped at ff
   In the first cut of ``rst_driver`` the PMOS pass from ERST turned on for about 0.1 ns while the
   pull-up was still on, at ff, 3.6 V and 85 C (0.31 fC from VDD into ERST, driver unit bench). Both
   output devices are PMOS, so the pull-up gate needs the opposite phase and sits one inverter later
   than the pass gate. The pull-down of the pass gate inverter was lengthened from 1 um to 2 um, and
   the overlap fell to 0.01 fC.

RDR floats for a few hundred picoseconds on each edge
   Because the pull-up and the pass never conduct together, RDR is briefly driven by neither, and
   gate coupling lifts it to about 4.0 V before it falls at ff and drops it to 1.1 to 1.2 V as it
   rises (driver unit bench, ff, 3.6 V, 85 C). That pulls SN 10 to 14 mV under ERDR for about 1 ns.
   Halving the pass device (8 um to 4 um) and weakening the pull-up gate driver did not remove it,
   so it stays. It is inside the 5 V rating and ends well before the reset level is sampled.

RDR pass device dropped 11 mV at 10 uA
   The 4 um pass left the dark pixels 17.6 mV low after a 10 uA reset (bright_sn at slow_cold,
   extracted). At 12 um its turn-off pulled ERDR to 1.339 V at fast_hot as RDR rose, below the
   bright_erdr limit. At 8 um, with its gate inverter's devices scaled by two and a 4 um dummy on
   ERDR in the regulator, driven from rdrxb, that returns about half of the channel charge, the
   rows held at the three corners (bright_erdr 1.372 V and bright_sn 5.0 mV at fast_hot, 8.6 mV
   at slow_cold), but the crossings run left the dark pixels 12.0 mV low at fs_hot (3.0 V, 85 C).
   A 12 um pass with a 6 um dummy gave 8.1 mV there but took bright_erdr down to 1.3612 V at
   fast_hot, because the dip after the rising RDR edge grew. The pass is now 10 um with a 5 um
   dummy and its gate inverter scaled with it: bright_sn 4.5, 7.0 and 4.0 mV at tt, slow_cold and
   fast_hot, 9.7 mV at fs_hot, and bright_erdr at least 1.368 V (bright_pixel, extracted,
   2026-12-25). Delays from the RDRX pin to RDR stay under 2.1 ns (reset_fast and reset_lp).

Sizing tables
-------------

gm/ID peak taken from the leakage floor
   The first summary of ``tools/sizing_tables.py`` reported its gm/ID peak at Vgs = 0, where the
   drain current is leakage. The summary now looks only above 1e-10 A/um.

Layout
------

Magic's device generator wrote empty cells
   Run in batch right after ``load NAME``, the first ``magic::gencell`` complained that the box tool
   was missing and wrote an empty GDS. The layout scripts now set ``box 0 0 0 0`` after each load,
   and fail when a generated device is empty.

RDR driver drains missed their track
   The first RDR driver layout left PULLUP_GATE and PASS_GATE unmatched in LVS, with met2.2 spacing
   errors (2 in KLayout, 18 in Magic). One drain wire was drawn at the PMOS strip's x, but the l = 1
   devices have their strips at +/-0.645 um instead of +/-0.395 um, so it missed the NMOS drain and
   ran 0.02 um from a via pad. Each drain now has its own met2 wire to its output track. Where two of
   them then landed 0.25 um apart on one track, via.2 failed (0.10 against 0.17 um), so they share one
   via with a merged met2 pad.

Narrow pair fingers gave 22 mV of offset
   The first regulator layout split each input-pair device into four 2.5 um fingers. Extracted, fast
   ERDR rose to 1.4257 V and the fast mismatch row failed at 1.4424 V (erdr_dc at tt). Fingers of
   2.5 um fall in another model bin of the g5v0d10v5 PMOS, whose higher output conductance gave about
   22 mV of systematic offset. The pair is now drawn in 5 um fingers, two per device, and ERDR is
   back on its schematic value. The mirror's 1.5 um fingers move ERDR by only 0.9 mV.

Start-up 15% slower once extracted
   Start-up went from 1.34 to 1.55 us (fast) and from 2.11 to 2.39 us (LP) on the extracted
   regulator (startup at tt). Removing one net's parasitics at a time showed that most of it is the
   wiring of bp, BN, bpc and the tail, and 0.1 to 0.45 us of it is each bypass MIM's top plate
   fringing to its own bottom plate (52 fF on bp, 50 fF on BN), which no placement removes. Both
   rows keep more than half their margin, so nothing was changed.

MODE step tripled once the regulator was extracted
   The extracted regulator gave 27.3, 30.7 and 76.3 mV of ERDR excursion after a MODE change
   (mode_step at tt, slow_cold and fast_hot) against 15 to 28 mV on the schematic. At fast_hot,
   boost_ref sits at VDD in fast mode, where its switch is off. When low-power mode started, its
   17.6 fF of wiring emptied into boost_n and fired the boost, which lifted ERDR by 76 mV. At tt and
   slow_cold, the 90 fF on is_fast, held at VDD in low-power mode, emptied through the cascode into
   ERDR when fast mode returned. Each cell now sits at the top of its row, the switched drains take
   the tracks nearest their row, and boost_ref's tie sits beside xboost_ref. That cut boost_ref to
   6.3 fF and is_fast to 57 fF, and the step is now 21.9, 26.3 and 32.9 mV. Moving the mirror's tie
   beside the mirror as well gave 23.3, 27.4 and 31.7 mV, so it was dropped. What is left at tt and
   slow_cold is the low-power edge, where the deficit of Is and the kick through the slower modei and
   lowpower edges no longer overlap and show as two pulses of about 20 mV each.

Wiring on boost_n slows the boost
   With the regulator extracted, bright_pixel falls to 0.84 V at slow_cold (1.11 V on the
   schematic). The 21 fF of wiring on boost_n delays the boost, and without it ERDR holds at 1.09 V.
   The same capacitance keeps the boost from firing at the start of low-power mode (without it
   mode_step reads 209 mV at fast_hot), so it stays.


Model agreement on ERDR recovery
   The model's recovery time is compared with the transistors' by the model bench
   (``signoff sim signoff/logdrive.toml model``), which fits the model to the regulator alone at the
   corner and then runs both reset benches twice. The attempts, in order; the ninth row comes from
   the sign-off run of ``make test``, the others from ``signoff sim`` runs of the model bench:

   .. list-table::
      :header-rows: 1

      * - Model
        - Fit
        - recovery_error_pct (tt / slow_cold / fast_hot)
      * - linear output admittance (three low-pass branches) with current limits
        - AC and DC only
        - 107 / not run / not run (low-power 197 against 95 ns)
      * - plus a shunt whose sunk current grows exponentially
        - shunt bias by RMS of two charge steps
        - 74.6 / not run / not run (low-power 24 ns)
      * - plus a release limit on the shunt drive
        - same
        - 34.7 / not run / not run
      * - plus the follower's exponential law
        - recovery time of the steps plus RMS, whole waveform
        - 14.6 / 22.8 / 18.2
      * - same, the charge behind 2 kohm like the column
        - same
        - 11.0 / 23.3 / 39.5
      * - same, direct charge, timing of the full-size step only
        - same
        - 24.8 / 22.9 / 22.8
      * - weak-inversion terms in low-power mode only
        - same, both steps
        - 23.6 / 22.8 / 15.0
      * - plus a delayed source boost in low-power mode
        - same, in two stages
        - 23.4 / 22.8 / 14.2
      * - low-power mode as the follower itself: ERDR, VB, X and the compensation node with M1, M2,
          Ib, Is, the OTA and the boost
        - transfer impedances from ERDR to its four nodes, M2's law and the boost from X in the
          load sweeps, M1's slope from the charge steps
        - 5.6 / 11.9 / 6.1
      * - the same with each edge against its own time (floored at 10 ns), release-3 circuit
        - same
        - 5.4 / 11.3 / 5.9
      * - the regulator with RDRX and the timed source: the same model with the timed source, the
          pass return and its dump, boost dropped
        - plus RDRX source steps on the regulator alone
        - 57.3 / not run / not run
      * - plus a fast-mode admittance fitted with RDRX high, weighted by the timed share
        - same
        - 121.6 / not run / not run
      * - both modes as the follower, sharing its capacitances
        - same, both modes' follower from AC, charge steps and sweeps
        - 61.5 / stopped (fast slope at the end of its range) / 49.3
      * - same, only recoveries of 100 ns or more in the fits' costs, supply coupling also with
          RDRX high
        - same
        - 62.7 / 100 / 50.2
      * - plus the kick capacitor from MODE's low-power signal to VB
        - same, the kick sized from the two modes' VB levels
        - 62.7 / 100 / 50.2
      * - plus a hold of the timed current after RDRX falls
        - same, the hold from the source steps
        - 62.1 / 100 / 32.4
      * - the same on the circuit with the 10 um RDR pass and its 5 um return dummy
        - same
        - 58.0 / 36.0 / 401
      * - plus a 1 ns lag on MODE and RDRX
        - same
        - 58.1 / 24.5 / 63.5

   The first eight attempts described low-power mode from ERDR alone, and none came within 20 % at
   both tt and slow_cold. The linear model, fitted within 0.3 dB of the transistors' output
   impedance from 1 Hz to 1 GHz, recovered twice as slowly in low-power mode, because the shunt
   device works in weak inversion and sinks a reset's charge far faster than its small-signal
   conductance says. The weak-inversion terms added to it brought tt to 14.6 % but left slow_cold
   near 23 % in every variant.

   A run of the low-power reset at tt with VB, X and the compensation node saved (outside CI) showed
   why. 40 ns after the edge, when the charge has gone, X is still about 12 mV and the compensation
   node about 27 mV above rest, because Cc took charge through Rc during the spike and gives it back
   to X. M1 then carries less than Ib, so ERDR sits below VB plus M1's resting Vsg, and VB, coupled
   to ERDR through M1's gate, has dipped 4 mV too; together they make the 15 to 19 mV undershoot.
   The OTA then lifts VB by about 7 mV over 300 ns, which gives the slow positive tail.
   A terminal model cannot hold this state, so the ninth attempt models the follower's own nodes.
   Its small-signal part fits the transfer impedances from ERDR to ERDR, VB, X and the compensation
   node within 0.23 dB at ERDR at every corner, and the fitted Rc and Cc (36 kohm and 2.2 pF at tt)
   lie near the schematic's 30 kohm and 2.5 pF. Fast mode keeps the admittance model, which agrees
   within 7 % at every corner. At slow_cold the two waveforms lie on each other, but the first reset
   undershoots the 10 mV band by about 1 mV in both, so a fraction of a mV moves the recovery time by
   several ns (73.8 against 82.6 ns).

   Failures met on the way:

   * The saturated release of the shunt drive (attempts four to eight) left the operating point
     singular at slow_cold, and ngspice's transient fallback then ran for minutes. A leak of a tenth
     of a percent of the release rate kept it solvable.
   * An unknown model parameter is only a warning in ngspice, so the fit's own runs of the model fail
     on that warning.
   * The follower model's exponentials took ngspice's operating-point search from VSS to trial points
     with M1 carrying 1e29 A, and at some slopes it settled on X at 1e28 V and ERDR at 1e17 V, where
     the soft source and sink limits cancelled in floating point; one transient from such a point
     ran for minutes without ending. Each exponential now bends over to 1 mA, VB and X have soft rails
     (VSS to VDD, VSS to ERDR), the two limits are applied one after the other so that a current far
     beyond a limit comes out as the limit, and ERDR's own conductance stays outside the limits.
   * The first records run on the follower model (``make records``, outside CI) drove ERDR to 3.03 V
     at every change into fast mode. The fast branches, which run in both modes, saw fast mode's
     offset in low-power mode, 2.3 mV away from ERDR there, and the 626 mS branch wound up to a
     source current far past the limit. The error now takes the offset of the mode in force, as it
     did before the follower model.
   * The boost's largest current at first had a parameter of its own, which the source sweep cannot
     fix (the fit ran it to 6.8 A): the boost is largest when M2 has let go entirely, so it is now the
     gain times the let-go current.

Model runs stalled on a mode-switched capacitance
   One trial of M1's slope in the fit (``n_ut1`` 49.05 mV, ``signoff sim`` of the model bench at
   tt) ran for 384 s where every other trial took 0.05 s, and the whole bench took 7 min 55 s.
   ERDR sat still while ngspice accepted 548000 time points in 80 ns. ERDR's capacitance and its
   couplings to VB and X were each a mode-dependent factor times ``ddt``, which OpenVAF turns into
   an implicit equation, and the derivative held on it rang under trapezoidal integration. All
   three capacitances now stay in both modes, and fast mode's admittance fit takes their sum as
   its capacitance (0.667 pF against the free fit's 0.654 pF at tt), so the same trial runs in
   0.04 s and the bench in 1 min 21 s.

Recovery error hid the low-power rising edge
   The model bench divided each edge's recovery difference by the slower edge of its mode, so the
   low-power rising edge, 2.84 ns for the transistors against 2.21 ns for the model (22 % of its
   own time), counted as 0.7 % (model bench at tt). Each edge is now taken against its own time,
   floored at 10 ns (the reset benches' largest time step) and capped at the slower edge, so no
   edge reads looser than before.

The model's boost acted at once where the circuit's took 20 to 60 ns
   On the release-3 regulator the bright low-power reset (one pixel at 10 uA) fell to 1.241 V in
   the model against 0.850 V in the transistors at tt, 391, 439 and 322 mV apart at tt, slow_cold
   and fast_hot, and the transistors rang 75 mV peak to peak for the rest of the reset while the
   model settled, so its falling edge differed by 79 to 82 % (model bench at each corner, before
   the merge of the timed source). The model's boost followed M2's current with no delay and was
   fitted from DC sweeps alone. The circuit's timed source replaced the boost, and the model
   follows it.

The passive boost's fit failed on the timed source
   With the regulator taking RDRX and its passive boost removed, the model bench stopped on "the
   source sweep shows no boost" (``signoff sim`` of the model bench at tt after the merge). The
   boost is gone from the model and its fit, and the timed source takes its place.

A power-law ramp fitted to recovery times chose the wrong shape
   The first fit of the timed source's ramp-off minimised the recovery-time error of the source
   steps as the charge steps do. Fast-mode ERDR barely leaves the 10 mV band after RDRX falls, so
   the relative recovery error of one fast case (117 %) decided the fit, which chose a fall as
   1/t over 99 ns. ERDR then dipped 45 mV against the transistors' 23 mV in the low-power dark step
   (model runs of the fit at tt, outside CI). The ramp's power and scale are now fitted on the RMS
   of ERDR after RDRX falls, and the M2 current read back from X follows (1 + t / 0.7 us)^-2
   within a few percent, as a diode charging a capacitor in strong inversion does.

Fast-mode admittance missed the timed source
   With RDRX held high, the compiled model's output impedance in fast mode read 11.6 dB above the
   transistors' from 1 kHz to 1 MHz, and the fast falling-edge recovery took 30.4 against 19.3 ns
   (model bench at tt). The timed source raises M2's current about threefold while a reset is on,
   and the loop's gain with it, while the fitted admittance was taken with RDRX low. A second
   admittance fitted with RDRX high and weighted by the timed source's share brought the output
   impedance within 0.2 dB, but the fast falling edge then took 42.8 ns, because a linear
   admittance cannot follow M2's exponential sink through a reset's charge. Fast mode is now the
   follower too, with low-power mode's capacitances and its own currents and conductances, so M2's
   current follows the timed source as it does in the circuit.

PSRR with the reset on read 12 to 22 dB too good
   With both modes as the follower, the model's PSRR in the psrr and zout decks, which hold the
   reset, read 12.4 dB (fast) and 21.6 dB (low-power) above the transistors' at 1 kHz (model bench at
   tt). The timed source's path from VDD joins ERDR while RDRX is high, and the supply coupling had
   been fitted with RDRX low. Each mode's coupling is now fitted again with RDRX high and weighted
   by the timed source's share, and the errors are within 1.6 dB.

The fast slope fit ran to the end of its range at slow_cold
   At slow_cold the fit of M1's slope in fast mode ended at 0.1 V and stopped the bench (model bench
   at slow_cold). The half-size charge step recovers in 19 ns in the transistors, and the model's
   undershoot touched the 10 mV band at every slope up to 0.1 V (35 ns) and not above it (20 ns), so
   the recovery term jumped from 0.78 to 0.06 there while the RMS was best at 50 mV. Only steps
   that take 100 ns or longer to recover now enter a fit by their recovery time, which leaves fast
   mode's steps to the RMS alone.

The model's MODE step dipped 56 to 90 mV too deep
   With both modes as the follower, ERDR fell 72.8 mV below the transistors at the change into
   low-power mode (mode_step, the model bench's mode_lp condition at tt; 56.0 and 90.2 mV at
   slow_cold and fast_hot), and the reset after it recovered 36 % apart. VB stayed at fast mode's
   level, 0.12 V under low-power mode's, so M1 carried seven times its current and X and M2 pulled
   ERDR down. The circuit's kick capacitor steps VB by that amount at the edge. The model now has
   one, taken out of VB's fitted capacitance and sized from the two modes' VB levels, and the dip
   agrees within 0.8 mV at tt (model bench at tt). Its kick also reaches ERDR through M1's gate at
   the very instant MODE crosses in the model, a few ns before the circuit's inverters pass it on,
   so a window that a MODE edge ends now stops 20 ns before the edge.

The timed source's ramp-off started at once
   The power law of the timed share fell from the instant RDRX fell, while the circuit's ramp node
   first has to charge to where the switch starts to limit. On the regulator alone the model's
   low-power dip after RDRX fell came 18 % early in recovery time, and in the column it recovered in
   224 against 398 ns at tt (model bench at tt). The share now holds for a fitted time first, 50 ns
   at tt, which brings the regulator alone's recovery within 2.4 % and the column's to 282 ns (the
   low-power reset deck with the model alone at tt, outside CI).

A kick at the crossing instant read as a 1.8 us recovery
   After the merge of the 10 um RDR pass, the model's low-power rising edge at fast_hot read
   1765 against 352 ns (model bench at fast_hot) although its waveform lay within a few mV of the
   transistors'. The reset benches take the rising edge's final level where the next RDRX pulse
   starts, and the model's pass return, decoded at the pin, had already pulled ERDR 10 mV down at
   that instant, so a tail 1 mV off the final level counted as outside the band. MODE and RDRX
   now reach the model's switches through a 1 ns lag, as the regulator's inverters pass them on.

Fast-mode recovery in the column stays apart
   The follower matches the regulator alone in fast mode within 0.19 mV RMS on the charge steps
   with RDRX low and 0.13 mV with RDRX high, but in the whole column the model undershoots after
   the RDR falling edge (-5 mV at 25 to 30 ns against +2 to +5 mV), so the recovery reads 30.8
   against 19.1 ns at tt (model bench at tt). Raising the OTA's tail to the schematic's 4.5 uA left
   it at 31.7 ns and lowering ERDR's conductance made it 37.1 ns (the reset decks run with the
   model alone at tt, outside CI), and the fit may not use the column. The row model_recovery
   stays open.

Fast-mode recovery, three more attempts on the regulator alone
   Three changes to the fit's own decks, each run once through the model bench at tt on
   2026-12-25 and then dropped, left the fast falling edge where it was (19.3 ns in the
   transistors). Eight 55 fF loads behind 30 kOhm in place of 0.44 pF of the plain 0.5 pF step load,
   so that the steps see the column's sense nodes, gave 30.5 ns. The charge steps taken with RDRX
   high, as in a reset, gave 31.9 ns (65.7 %). A time constant of its own for the charge that the
   timed source's drain node dumps into ERDR, fitted over 0.3, 3 and 10 ns on the source steps
   (3 ns chosen), gave 31.6 ns. In every run the regulator alone still matched within a fraction
   of a mV, while in the column the model sat 6 to 9 mV below the transistors from 20 to 40 ns
   after the falling edge. The difference therefore comes from something the regulator alone does
   not show. It is not the supply's dip through the 100 ohm: with the resistor cut to 1 mOhm in
   copies of both fast reset decks (tt, outside CI) the transistors still undershot by 5.3 mV and
   the model by 12.7 mV, and the model's recovery read 31.5 against 19.1 ns.

The ramp's decay rests on its wiring
   The make compare run on this version put the low-power recovery at 1123 ns at fast_hot on the
   schematic, against 352 ns with the regulator extracted, over the 1000 ns margin, although every
   signed-off (extracted) figure holds. The rising edge is the slow one. The ramp node carries a
   10 fF MIM and, once drawn, 34 fF of wiring, so on the schematic the timed source lets go about
   four times sooner, and M2 is left sinking with X high. A 76 fF MIM on the ramp (reset_lp at each
   corner, 2026-12-25, outside CI) brought the schematic to 120 ns and the extraction to 231, 531
   and 231 ns at tt, slow_cold and fast_hot, with the low-power supply at 7.85 uA at tt. The same
   change in a whole make test run pushed the model's lowest bright-reset ERDR 12.5 to 16.8 mV off
   the transistors', over the 10 mV of model_highlight, because the fitted ramp law does not follow
   the slower release, so it was taken back. The ramp is to be resized together with the model's
   ramp law.

The fast-mode undershoot came from the drawn regulator's RDRX edges
   The column's regulator current, recorded in the fast reset deck at tt and replayed as a current
   source into the regulator alone (outside CI, 2026-12-25), gave the same 6 to 7 mV gap between
   the model and the extracted regulator 15 to 40 ns after RDR fell, so the column was not its
   cause. With RDRX held low in the same replay the two agreed within 1.2 mV through both charge
   pulses, and the schematic regulator behaved like the model, so the gap came from what the
   drawn block couples at the RDRX edges. The supply pin's current in the source steps shows it:
   switching the timed source on gives every PMOS source 10 to 14 % more current for about 100 ns
   (their shared gate line is kicked), RDRX falling gives 13 to 20 % more, and the extraction puts
   2.8 fF between RDRX's inverse and the OTA's mirror, which steps VB. The model now has the gate
   line's kick, fitted from the supply pin's current, and VB's step, fitted with the pass return on
   ERDR; the pass return follows a 0.3 ns lag of its own. On the regulator alone the fast dark
   step's peak after RDRX rises now reads 1441.8 against 1439.4 mV, where it was 7 mV low, and the
   two stay within 3.2 mV from 3 to 100 ns after the edge; model_recovery reads 8.8 % at tt (model
   bench at each corner, 2026-12-25).

Model recovery still grazes the band at slow_cold and fast_hot
   After that change model_recovery reads 8.8, 62.5 and 25.9 % at tt, slow_cold and fast_hot
   (model bench at each corner, 2026-12-25). The misses are low-power rising edges: at slow_cold
   the transistors' ERDR sags a second time 500 ns after RDRX falls and touches the 10 mV band,
   so their recovery reads 531 ns against the model's 199 ns, though the two waveforms lie within
   3 mV of each other from 200 ns on. A release law with a knee, fitted to the supply pin's current
   within 0.1 uA RMS, read 14.9, 68.8 and 19.5 % and broke model_highlight at tt and slow_cold (11.3
   and 13.7 mV), so the power law fitted on ERDR stays. Each run is listed under model_recovery's
   attempts in the pending list.

The ramp capacitor now outweighs its wiring
   The ramp node had 10 fF of MIM beside 34 fF of wiring, so the schematic released the timed source
   about four times sooner than the drawn block (The ramp's decay rests on its wiring, above). The
   MIM is now 76 fF (6 by 6 um, in the same row of the layout, which stays 27086 um2 and clean in
   DRC and LVS), so that the wiring is under a third of the node.

Operating modes (fifth release)
-------------------------------

The decode's tracks moved the gate line's coupling
   With the LIN and LOG decode first placed among the regulator's other logic, the bright
   low-power reset's ERDR swung 34.7 to 42.3 mV peak to peak after its first 100 ns against the
   20 mV of bright_ripple (make test, 2026-12-25), while the schematic read 3.0 mV (bright_pixel at
   tt on the schematic). The layout orders each channel's tracks by the leftmost pin, so the new
   devices moved the tracks beside bp, and the extraction lost the 2.3 fF from RDRX's inner inverse
   to bp that had offset the ramp node's and the timed drains' pull on it. The timed source then
   gave less current just after it switched on instead of more, and the model's fit of the supply
   current found the kick of the other sign. The decode's devices now sit at the end of their
   groups, which leaves the older tracks where they were: 8.7, 7.5 and 7.8 mV at tt, slow_cold
   and fast_hot (bright_pixel at each corner, 2026-12-25), and the model's timed kick takes either
   sign. The coupling remains a matter of routing until the regulator is redrawn with shields.

The RST pass overlapped the pull-up again once the pull-down gate was added
   The first cut hung the pull-down gate's weak 0.42/4 PMOS and a 2 um NMOS on BUFFERED and more
   than doubled its load, so the pull-up let go later on the falling RSTX edge: 0.016 to 0.022 fC
   per edge, peak 1.0 to 1.4 uA at fast_hot, against 0.008 fC before (driver scratch deck at each
   corner). The weak device now takes the static inverse of LIN next to the output, and BUFFERED
   sees only a minimum PMOS and a 1 um NMOS: 0.0064 fC, peak 0.35 uA.

Linear mode from its own DC point stopped ngspice
   With RST at VSS at the DC point every SN floats 0.1 to 0.4 V below VSS, and the first soft reset
   stopped ngspice on a too-small timestep at slow_cold. The linear benches start in logarithmic
   mode until 0.5 us.

RDR sagged through the soft resets of linear mode
   RST's full swing into the reset transistors and the soft reset's charging current pulled RDR
   42.3, 35.3 and 49.9 mV off VDD at tt, slow_cold and fast_hot (reset_linear_fast), through the
   2 um pull-up alone. Four 4 um fingers on LINLOG now hold RDR in linear and logarithmic mode
   (8 and 16 um in all were tried: 10.2 and 5.7 mV at tt on the schematic), and the driver's
   layout grows from 509 to 873 um2.

A crowbar counted at the pins read 27 to 47 fC
   The driver's pin charges also carry the pass device's gate charge, the driver's own RDR node and
   its gate drive, so they read 27 to 47 fC per edge while the output devices never conducted
   together. The crowbar is now the charge of the smaller of the pull-up's and the pass device's
   currents, from copies of the two driven by the driver's own terminals.
