Behavioural model of the regulator
==================================

``model/erdr_regulator.va`` is a continuous-time Verilog-A model of ``erdr_regulator`` with the
same pins (VDD VSS EN MODE LIN LOG IBIAS VREF RDRX ERDR BN), so it can stand in the regulator's place in
the whole column. OpenVAF compiles it (``make model`` writes ``build/erdr_regulator.osdi``), and
every simulation of ``signoff/logdrive.toml`` loads it through ``[spice] osdi``. It uses no cross,
timer, transition, idtmod or absdelay. Its parameters are fitted at each corner by
``model/regulator_fit.py`` from simulations of the regulator alone, as signoff gives it
(extracted), and the model bench compares it with the transistors in the whole column, on the
reset benches and on conditions that the fit never sees.

Equations
---------

MODE, EN, LIN, LOG and RDRX are decoded by tanh steps 50 mV wide around half the supply, and MODE and RDRX
then pass a first-order lag of 1 ns, as the regulator's own inverters delay them. The sourced current
is taken from VDD and the sunk current goes to VSS. Both are clamped softly at ``i_source`` and
``i_sink``, one after the other, and the source limit is raised by the timed source's present
current.

**The follower.** Both modes are the flipped voltage follower itself, on internal nodes that hold
VB, X, the compensation node, fast mode's half of the compensation capacitor and M2's degenerated
source. Every current and conductance has a low-power and a fast value, weighted by the decoded
MODE, while the capacitances are shared by both modes. With ``e = ERDR - VREF - offset``:

* M1 (gate VB, source ERDR, drain X) in weak inversion: ``i_m1 = i_b exp((e - VB + v_vb) / n_ut1)``;
* M2 (gate X, drain ERDR) in weak inversion behind a source resistance:
  ``X - v_x = n_ut2 ln(i_m2 / i_m2,rest) + r_s2 (i_m2 - i_m2,rest)``;
* X: ``c_x dX/dt + (X - cx) / r_c + g_x (X - v_x) = i_m1 - Ib``, with Ib falling as X nears VSS, and
  ``c_c dcx/dt = (X - cx) / r_c``, plus ``c_c_fast`` linked to cx in fast mode only;
* VB: ``c_vb dVB/dt + g_vb (VB - v_vb) = -i_tail tanh(g_ota e / i_tail)``, the OTA lowering VB as
  ERDR rises, with ``c_vb_erdr`` from VB to ERDR (M1's gate), ``c_vb_x`` from VB to X, and the kick
  capacitor ``c_kick`` from MODE's low-power signal (the supply in low-power mode, VSS in fast
  mode), which steps VB at a MODE edge as the circuit's kick capacitor does;
* ERDR: ``Is = i_b + i_m2,rest`` in, ``i_m1`` and ``i_m2`` out, ``c_erdr``, ``g_erdr`` and ``g_ds1``
  (M1's drain-source) to their nodes, and ``c_erdr_x`` to X (M1's drain to its well).

Each exponential bends over smoothly at 1 mA (``i_ceiling``), far above any current of regulation,
and VB and X have soft rails at VSS, VDD and ERDR, so that a solver's trial point stays finite.
While the regulator is off (EN low, or LIN or LOG high), VB and X are held at their operating point
by ``g_hold``.

**The timed source.** Its present current is ``i_timed h``, where the share ``h`` is a node of
its own:

* while RDRX is high, ``timed_on dh/dt = 1 - h``, so the source switches on within a nanosecond;
* after RDRX falls, ``h`` stays at one for ``timed_hold``, while the ramp node charges up to where
  the switch starts to limit, and then ``dh/dt = -(timed_power / timed_off) h^(1 + 1/timed_power)``,
  so that ``h = (1 + (t - timed_hold) / timed_off)^-timed_power``, the fall of a diode charging the
  ramp capacitor. A second node counts the time since RDRX fell and gates the fall.

As it switches on, the source's drain node empties ``q_timed`` into ERDR (the current
``q_timed r (1 - h) / timed_on``, where ``r`` is the decoded RDRX), and the pass-return device is a
capacitance ``c_rdrx`` from ERDR to the inverse of RDRX. The timed source runs in both modes.

Every PMOS source shares one gate line, and the drawn block couples the timed source's drains and
RDRX's inner inverters to it. Its kick is a node ``k`` of its own, a share of the current of every
source: ``k + timed_kick_time dk/dt = timed_kick_time d/dt ((timed_kick + rdrx_kick) h - rdrx_kick e)``,
where ``e`` is RDRX as its first inverter passes it on. The standing source and the timed source
both carry ``k`` more, ``k (i_source + i_timed h)``, so the source gives ``timed_kick`` more just
after it switches on, ``rdrx_kick`` more just after RDRX falls, and each kick decays with
``timed_kick_time`` as the line settles. The same inverse of RDRX steps VB through
``c_rdrx_vb``, as its wiring does past the OTA's mirror and tail. The pass return, the kick of
RDRX on the gate line and VB's step follow ``e``, which lags the pin by ``return_delay``; the share
``h`` follows RDRX through ``logic_delay``, as the ramp node falls a few stages later.

The supply reaches ERDR as a current
``s c_supply (VDD - ERDR) + (gs_direct + sum_k gs_k / (1 + s / (2 pi fs_k))) (VDD - vdd_nominal)``
in both modes. Each mode has a second set of branches (``reset_gs``, ``reset_fs``) fitted with
RDRX high, where the timed source's path from VDD joins ERDR, and the coupling moves to it with the
share ``h``. Each mode draws ``i_quiescent`` from VDD. BN is a diode with
``I = bn_current exp(bn_gm_id (V - bn_voltage))`` and ``c_bn`` to VSS, linked to IBIAS by
``r_link``. With EN low, or LIN or LOG high, the regulation current is off and ERDR is clamped to
VSS by ``g_off``, and with EN low BN is clamped too. In linear and logarithmic mode BN stays a
diode, as the circuit keeps it to bias the column load, and the quiescent current is left out.

No capacitance is multiplied by a mode-dependent factor. OpenVAF turns such a product into an
implicit equation whose derivative rings under trapezoidal integration, and one such run stalled
for 384 s (Design notes, model runs stalled on a mode-switched capacitance).

Parameters that are not fitted
------------------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Reason
   * - ``logic_width``
     - 50 mV
     - MODE, EN and RDRX switch within a few ns through their 1 kohm pin resistors, so any width
       well under the logic swing gives the same edges; 50 mV keeps the decode smooth for the solver
   * - ``logic_delay``
     - 1 ns
     - the ramp node falls 0.5 to 1 ns after RDRX crosses in the source steps; without a lag the
       model's kicks would reach ERDR at the very instant the pin crosses, where the benches take
       their final levels
   * - ``return_delay``
     - 0.3 ns
     - RDRX's first inverter, which drives the pass return, switches within a few hundred ps; the
       return's dip in the source steps is over within a nanosecond of the pin's edge. 0.6 ns
       was also run (model bench at each corner, 2026-12-25) and smeared the dip, so that
       model_highlight read 12.7 and 13.4 mV at tt and slow_cold
   * - ``ib_saturation``
     - 0.1 V
     - Ib's sink leaves saturation about 0.1 V above VSS (a few Ut for the BN-biased NMOS); X only
       goes there under a load beyond the source limit
   * - ``g_hold``
     - 1 mS
     - holds VB and X while EN is low, and links fast mode's half of the compensation capacitor
       (1.25 ns with 1.25 pF); it only needs to be far above every small-signal conductance of the
       follower (tens of uS)
   * - ``rail_width``
     - 20 mV
     - soft rails of VB and X, a few Ut wide, reached only far from regulation
   * - ``i_ceiling``
     - 1 mA
     - bound of M1's and M2's exponentials, above both modes' sink limits (0.11 and 0.60 mA at tt)
   * - ``limit_width``
     - 2 %
     - width of the soft source and sink limits; the load sweeps fix the limits themselves
   * - ``g_off``
     - 1 mS
     - ERDR and BN clamps while EN is low, as stiff as the regulator's own pull-downs
   * - ``r_link``
     - 0.06 ohm
     - the metal link that joins IBIAS and BN in the regulator
   * - leak of the timed share
     - 1/1000 of its fall rate
     - gives the share node a DC path at zero; the leak's time constant is a thousand times
       ``timed_off``, far past a frame
   * - end of the age count
     - 1000 ``timed_off``
     - the time since RDRX fell levels off there, so that the node has a DC level; far past a frame
   * - gate of the share's fall
     - 2 % of ``timed_off`` after ``timed_hold``, 1 % wide
     - the fall starts right after the hold, smoothly enough for the solver
   * - link of ``c_c_fast`` in low-power mode
     - 1e-6 of ``g_hold``
     - the capacitor floats in low-power mode, as its switched plate does, but keeps a DC level
   * - split of sourced and sunk current
     - 1e-3 of ``i_sink``
     - softness of the split between the current from VDD and to VSS

Fitting
-------

``model/regulator_fit.py`` runs three decks on the regulator alone, fed as in the column benches
(VDD through 100 ohm, IBIAS from the PMOS mirror, VREF through 10 kohm, RDRX low unless pulsed), in
each mode. It also probes the follower's nodes X, VB and cx and the timed source's ramp node, which
keep their names in the extracted netlist.

.. list-table::
   :header-rows: 1

   * - Simulation
     - Parameters
   * - operating point
     - ``offset``, ``i_quiescent``, ``vdd_nominal``, ``v_x`` and ``v_vb`` of each mode
   * - AC current into ERDR, 1 Hz to 1 GHz
     - the follower's elements by least squares on the transfer impedances from ERDR to ERDR, VB,
       X and cx (``gm1`` stands for ``i_b / n_ut1``): low-power mode first, then fast mode with the
       shared capacitances held, whose compensation capacitor less low-power mode's is ``c_c_fast``
   * - AC on VDD, 1 Hz to 1 GHz, with RDRX low and again high
     - ``c_supply``, ``gs_direct``, ``gs_k``, ``fs_k`` and their ``reset_`` counterparts by vector
       fitting of PSRR / Zout
   * - DC sweep of load current, 0 to 50 uA out and 0 to 1.5 mA in
     - ``i_source`` and ``i_sink``, where ERDR has moved 50 mV
   * - DC sweep of load current into ERDR, 0 to 100 uA in 0.5 uA steps, X saved
     - ``i_m2``, ``n_ut2``, ``r_s2`` of each mode from X against the load up to half the sink limit
   * - DC sweep and AC of IBIAS
     - ``bn_voltage``, ``bn_current``, ``bn_gm_id``, ``c_bn``
   * - charge steps into ERDR beside 0.5 pF
     - ``n_ut1`` of each mode, and with it ``i_b = gm1 n_ut1`` and ``i_tail = 2 n_ut1 g_ota``
   * - source steps: RDRX high for 2.02 us beside 0.5 pF, with no load and with 10 uA drawn from
       10 ns after RDRX rises until 10 ns before it falls, both modes
     - ``i_timed`` from X at the end of the low-power dark step through M2's law, ``timed_on`` from
       the ramp node's fall after RDRX rises, ``timed_kick``, ``rdrx_kick`` and
       ``timed_kick_time`` from the supply pin's current in both dark steps, ``c_rdrx``,
       ``q_timed`` and ``c_rdrx_vb`` from ERDR in the 100 ns after RDRX rises and the 20 ns after
       it falls, ``timed_hold``, ``timed_power`` and ``timed_off`` from ERDR after RDRX falls

The supply capacitance is shared by both modes (the mean of each mode's free fit). The kick
capacitor is taken out of VB's fitted capacitance and sized so that the supply's swing steps VB
from one mode's operating level to the other's: ``c_kick = (c_vb + c_vb_erdr + c_vb_x) (lp_v_vb -
fast_v_vb) / vdd_nominal``, 52 fF at tt against the circuit's 76 fF, part of whose charge goes
elsewhere. The follower's elements start from the schematic's sizes (Ib 1.5 and 15 uA at gm/ID 17
/V, Cvb 1.5 pF, Rc 30 kohm with 0.6 kohm across it in fast mode, Cc 1.25 and 2.5 pF). Only the
ratios of the VB node's elements reach ERDR, so a pull of 3 % per e-fold towards the starting
values holds their common scale near Cvb. The OTA's tail follows from its transconductance with the
slope of M1, its pair being PMOS in weak inversion too. The charge steps are shaped like a reset:
75 fC in 2 ns and, 10 ns later, 190 fC in 6 ns, then the same at half size 1.5 us later, with RDRX
low. M1's slope is found by a grid of eight points from 20 to 100 mV and golden sections around the
best, run on the model alone, minimising the larger relative error of the recovery times plus 0.1
per mV of RMS difference; a slope at either end of the range fails the fit. Only events that take
100 ns or longer to recover enter by their recovery time. Fast-mode ERDR recovers within about 50
ns and undershoots to near the band's edge, so whether it touches the band would move its recovery
by tens of percent, and its slope is left to the RMS.

The timed source is fitted on the source steps, and never on the column. The gate line's kicks
come first, from the excess of the supply pin's current over its level before RDRX rises, in the
dark step of each mode from 5 ns after each RDRX edge, where the inverters' own switching currents
have passed. The model's source current, ``i_timed h (1 + k) + k i_source``, with ``h``'s fall as
a power law of hold, scale and power 1, 1.5, 2 or 3, is fitted to it by least squares with each
mode's standing source and its current at the end of the reset; its hold, power and scale are
then set aside for the fit on ERDR below. The rest is fitted the same way as M1's slope, on the
model alone. ``c_rdrx`` (0 to 30 fF), ``q_timed`` (0 to 150 fC) and ``c_rdrx_vb`` (-5 to 10 fF)
come from a six-point grid on each and golden sections on each in turn, minimising the RMS
difference of ERDR just after the two RDRX edges. For each
hold of 0, 50, 100 and 200 ns and each power of 1, 1.5, 2 and 3, ``timed_off`` is found by a grid
of six points from 20 ns to 5 us and
golden sections, minimising the relative error of the recovery time after RDRX falls plus 0.1 per
mV of RMS difference, with the same 100 ns rule, which leaves the low-power steps. The best hold,
power and scale are kept, and a scale at either end of its range fails the fit.

The fitted timed source and the fit's own figures, from the model bench at each corner in the
make test run of 2026-12-25 (build/signoff/logdrive/spec/model):

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - tt
     - slow_cold
     - fast_hot
   * - ``i_timed``
     - uA
     - 11.4
     - 10.4
     - 12.2
   * - ``timed_on``
     - ns
     - 0.377
     - 0.405
     - 0.373
   * - ``timed_kick``
     - %
     - 12.1
     - 13.7
     - 10.2
   * - ``rdrx_kick``
     - %
     - 15.9
     - 12.5
     - 21.4
   * - ``timed_kick_time``
     - ns
     - 58.0
     - 72.3
     - 39.0
   * - ``timed_hold``
     - ns
     - 0
     - 0
     - 50
   * - ``timed_off``
     - ns
     - 1541
     - 1197
     - 1097
   * - ``timed_power``
     - 
     - 3
     - 3
     - 3
   * - ``c_rdrx``
     - fF
     - 6.65
     - 4.43
     - 9.01
   * - ``q_timed``
     - fC
     - 0.244
     - 2.55
     - 0
   * - ``c_rdrx_vb``
     - fF
     - 1.17
     - 0.833
     - 1.58
   * - RMS after the RDRX edges
     - mV
     - 3.27
     - 3.07
     - 4.05
   * - RMS after RDRX falls
     - mV
     - 1.10
     - 1.10
     - 1.52
   * - low-power recovery after RDRX falls, error
     - %
     - 1.99
     - 1.33
     - 29.6
   * - charge steps, RMS, low-power
     - mV
     - 0.589
     - 0.540
     - 0.802
   * - charge steps, RMS, fast
     - mV
     - 0.181
     - 0.145
     - 0.209
   * - ``lp_n_ut1``
     - mV
     - 51.4
     - 45.0
     - 59.1
   * - ``fast_n_ut1``
     - mV
     - 51.3
     - 46.1
     - 58.2

With the 76 fF ramp capacitor the share falls slowly: at tt it halves about 400 ns after RDRX falls
and has fallen to a tenth after about 1.8 us. The supply pin's current says the same within 0.1 to
0.2 uA RMS. At fast_hot the fit's own low-power recovery error is 29.6 %: its ERDR grazes the band
in the regulator alone too.

Agreement with the transistors
------------------------------

The model bench (``signoff sim signoff/logdrive.toml model``) fits the model at the corner, then
runs every whole-column deck below twice, with the transistor regulator and with the model in its
place, the real drivers and column in both. Each deck is the bench's own, with the run's models
and cells included and, for the conditions outside the fit, its saves and ``wrdata`` lines
replaced by MODE, RDRX, RSTX, VDD, RDR and ERDR.

Recovery is the time from RDR crossing its midpoint until ERDR stays within 10 mV of its final
level, as the reset benches measure it. The error of one edge is the difference between the
model's and the transistors' recovery, in percent of the transistors' own recovery time on that
edge. That time is taken no shorter than 10 ns and no longer than the slower edge of the same
reset bench or condition. An edge whose kick barely leaves the band recovers in a few ns or none,
below the reset benches' largest time step of 10 ns, and its own time would make a nanosecond
read as tens of percent. The cap keeps every edge at least as tight as against the slower edge.

``recovery_error_pct``, the figure of the specification's row model_recovery (at most 20 %), is
the worst of these edge errors over both reset benches and both RDR edges. It used to divide every
edge by the slower edge of its mode, which let the low-power rising edge differ by 22 % of its own
time inside a reported 5.6 %. The present definition is never looser than that one, and the row
keeps its figure because the specification bounds the recovery time after each edge.

The figures below come from the model bench at each corner in the make test run of 2026-12-25,
on the regulator and RDR driver extracted (build/signoff/logdrive/spec/model). Each cell gives the
transistors' and the model's recovery and the edge's error.

.. list-table::
   :header-rows: 1

   * - Reset bench, RDR edge
     - tt
     - slow_cold
     - fast_hot
   * - fast, falling
     - 19.2 / 18.2 ns, 5.14 %
     - 33.1 / 27.6 ns, 16.5 %
     - 31.3 / 34 ns, 8.74 %
   * - fast, rising
     - 0 / 0 ns, 0 %
     - 0 / 0 ns, 0 %
     - 6.49 / 7.82 ns, 13.3 %
   * - low-power, falling
     - 165 / 156 ns, 5.47 %
     - 191 / 174 ns, 8.53 %
     - 144 / 138 ns, 4.29 %
   * - low-power, rising
     - 231 / 210 ns, 8.84 %
     - 531 / 199 ns, 62.5 %
     - 231 / 291 ns, 25.9 %
   * - ``recovery_error_pct``
     - 8.84 %
     - 62.5 %
     - 25.9 %

The specification asks for 20 % and the project aims at 10 %. Every fast edge is now within 16.5
%, since the model has the gate line's kick and VB's step at the RDRX edges (Design notes, the
fast-mode undershoot came from the drawn regulator's RDRX edges). The row is met at tt and missed
on the low-power rising edge at slow_cold and fast_hot. At slow_cold the transistors' ERDR sags a
second time about 500 ns after RDRX falls and touches the 10 mV band, so it reads 531 against
199 ns, though the two waveforms lie within 3 mV of each other from 200 ns on; at fast_hot the
model is the slower, 291 against 231 ns (Design notes, model recovery still grazes the band at
slow_cold and fast_hot).

Conditions outside the fit
--------------------------

The fit sees the regulator alone. These whole-column conditions are never used by it:

.. list-table::
   :header-rows: 1

   * - Condition
     - Deck
     - Reset judged
   * - ``bright_lp_10ua``
     - ``benches/bright_pixel.sp``
     - one pixel at 10 uA through a 2 us low-power reset (the highlight)
   * - ``bright_lp_3ua``
     - ``benches/bright_pixel.sp``
     - the same with 3 uA
   * - ``bright_fast_10ua``
     - ``benches/bright_pixel.sp``
     - one pixel at 10 uA through a 2 us fast reset
   * - ``mode_lp``
     - ``benches/mode_step.sp``
     - the low-power reset 1 us after MODE falls
   * - ``mode_fast``
     - ``benches/mode_step.sp``
     - the fast reset 1 us after MODE rises

The bright resets load ERDR through the pass device while the timed source carries the pixel, so
they test the source and M2's large-signal law together. The MODE steps move the follower from one
mode's elements to the other's and leave it 1 us to settle before the reset, which no fitted
simulation does. Each condition's window runs from the MODE edge before its reset (or RDRX rising)
to the next MODE edge, RDRX pulse or the end of the run. The falling edge is judged against ERDR
where RSTX falls, the rising edge against ERDR at the end of the window, and the lowest ERDR is
taken over the whole window, so the MODE step is in it.

``unfitted_error_pct`` is the worst edge error over all five conditions (project row
model_unfitted, at most 20 %), and ``highlight_erdr_min_error_mv`` is the difference in lowest
ERDR in ``bright_lp_10ua`` (project row model_highlight, at most 10 mV).

Figures from the same runs; each recovery cell gives the transistors' and the model's time and
the edge's error, and each ERDR cell the transistors' and the model's lowest level and their
difference.

.. list-table::
   :header-rows: 1

   * - Condition
     - tt
     - slow_cold
     - fast_hot
   * - ``bright_lp_10ua``, falling
     - 24.5 / 23.7 ns, 3.05 %
     - 31.2 / 31.3 ns, 0.331 %
     - 66.5 / 60.5 ns, 9.03 %
   * - ``bright_lp_10ua``, rising
     - 93.7 / 90.7 ns, 3.23 %
     - 114 / 112 ns, 1.66 %
     - 502 / 370 ns, 26.4 %
   * - ``bright_lp_10ua``, lowest ERDR
     - 1.3727 / 1.3785 V, +5.9 mV
     - 1.3816 / 1.3912 V, +9.6 mV
     - 1.3635 / 1.3642 V, +0.7 mV
   * - ``bright_lp_3ua``, falling
     - 154 / 144 ns, 6.26 %
     - 170 / 155 ns, 8.86 %
     - 133 / 125 ns, 6.24 %
   * - ``bright_lp_3ua``, rising
     - 218 / 226 ns, 4.04 %
     - 163 / 33.9 ns, 79.2 %
     - 433 / 327 ns, 24.5 %
   * - ``bright_lp_3ua``, lowest ERDR
     - 1.3728 / 1.3785 V, +5.7 mV
     - 1.3817 / 1.3912 V, +9.4 mV
     - 1.3636 / 1.3642 V, +0.6 mV
   * - ``bright_fast_10ua``, falling
     - 40.3 / 44 ns, 9.1 %
     - 20.5 / 20.1 ns, 2.18 %
     - 42.2 / 44.4 ns, 5.16 %
   * - ``bright_fast_10ua``, rising
     - 22.6 / 23.8 ns, 5.28 %
     - 31.8 / 40.3 ns, 26.5 %
     - 21.1 / 20.3 ns, 3.5 %
   * - ``bright_fast_10ua``, lowest ERDR
     - 1.3787 / 1.3826 V, +3.8 mV
     - 1.3880 / 1.3955 V, +7.5 mV
     - 1.3707 / 1.3693 V, -1.4 mV
   * - ``mode_lp``, falling
     - 160 / 148 ns, 7.33 %
     - 207 / 164 ns, 20.5 %
     - 136 / 131 ns, 3.61 %
   * - ``mode_lp``, rising
     - 211 / 219 ns, 3.8 %
     - 186 / 207 ns, 11.1 %
     - 229 / 303 ns, 32.4 %
   * - ``mode_lp``, lowest ERDR
     - 1.3737 / 1.3782 V, +4.5 mV
     - 1.3869 / 1.3906 V, +3.7 mV
     - 1.3616 / 1.3641 V, +2.5 mV
   * - ``mode_fast``, falling
     - 18.5 / 17.7 ns, 4.12 %
     - 31.9 / 26.2 ns, 17.7 %
     - 33.6 / 34.9 ns, 3.68 %
   * - ``mode_fast``, rising
     - 0 / 0 ns, 0 %
     - 0 / 0 ns, 0 %
     - 6.37 / 7.14 ns, 7.74 %
   * - ``mode_fast``, lowest ERDR
     - 1.3789 / 1.3826 V, +3.7 mV
     - 1.3881 / 1.3917 V, +3.6 mV
     - 1.3699 / 1.3694 V, -0.5 mV
   * - ``unfitted_error_pct``
     - 9.1 %
     - 79.2 %
     - 32.4 %
   * - ``highlight_erdr_min_error_mv``
     - 5.85 mV
     - 9.56 mV
     - 0.748 mV

The highlight is met at every corner (5.9, 9.6 and 0.7 mV) and the worst edge at tt (9.1 %). At
slow_cold the bright 3 uA low-power reset's rising edge grazes the band as model_recovery's does
(163 against 34 ns, 79.2 %); at fast_hot the low-power rising edges differ by 24 to 32 %, the model
slower after a MODE change and faster in the bright resets. At the change into low-power mode the
model's lowest ERDR lies within 4.5 mV of the transistors' at every corner, since the model has the
kick capacitor (Design notes, the model's MODE step dipped 56 to 90 mV too deep).

Output impedance and PSRR
-------------------------

The model bench runs ``benches/zout.sp`` (both modes) and ``benches/psrr.sp``, once as it is (fast
mode) and once with MODE held low, with the compiled model and with the transistors, and prints
the model's error in dB (model less transistors) at 1 kHz, 100 kHz, 1 MHz and 10 MHz. Both benches
hold the reset, so the timed source is on and the pixels load ERDR.

Figures from the same runs:

.. list-table::
   :header-rows: 1

   * - Model less transistors (dB) at 1 kHz / 100 kHz / 1 MHz / 10 MHz
     - tt
     - slow_cold
     - fast_hot
   * - Zout, fast
     - -0.39 / -0.05 / -0.66 / -0.00
     - -0.67 / -0.25 / -0.91 / -0.19
     - -0.23 / +0.06 / -0.59 / +0.05
   * - Zout, low-power
     - -1.60 / -0.78 / -1.20 / -0.13
     - -1.99 / -1.02 / -1.25 / -0.41
     - -1.49 / -0.69 / -1.22 / +0.11
   * - PSRR, fast
     - +0.63 / +0.10 / +0.86 / -0.83
     - +0.98 / +0.25 / +0.97 / -0.57
     - +0.45 / -0.01 / +0.80 / -0.85
   * - PSRR, low-power
     - +1.66 / +1.05 / -0.44 / +0.56
     - +2.04 / +1.23 / +0.06 / +0.61
     - +1.53 / +0.92 / +0.29 / +1.17

Every error lies within 2.04 dB. The PSRR figures hold because each mode's supply coupling is
also fitted with RDRX high (Design notes, PSRR with the reset on read 12 to 22 dB too good).

The full table
--------------

The table below is the model bench's output at each corner, written by ``tools/model_table.py``
from the three runs named above, and ``doc/model_agreement.png`` (``tools/model_plot.py``, same runs)
draws ERDR after the second reset's RDR falling edge in both, less its level 200 ns (fast) or
500 ns (low-power) after RDRX rises.

.. include:: model_table.rst

.. image:: model_agreement.png

Planted fault
-------------

The planted fault ``erdr_regulator_is_unit_always_on`` (two Is units in the always-on group, 1 uA
more in low-power mode) moves the model most in M2's low-power resting current ``lp_i_m2``, from
0.552 to 1.70 uA (+208 %), where the extra Is goes, in ERDR's low-power conductance ``lp_g_erdr``
from 7.2 to 15.4 uS (+113 %), in the low-power source limit ``lp_i_source`` from 2.01 to 3.01 uA
(+50 %), in ``lp_i_quiescent`` from 3.07 to 4.08 uA (+33 %) and in the kick capacitor ``c_kick``
from 52 to 39 fF (-26 %). The agreement figures move too: ``recovery_error_pct`` from 58.1 to 75.7
% (the fast falling edge), ``unfitted_error_pct`` from 19.7 to 92.6 % (the bright low-power reset's
falling edge) and ``highlight_erdr_min_error_mv`` from 6.2 to 0.4 mV. These come from ``signoff
sim`` of the model bench at tt on a patched scratch copy of commit 74656cb, outside CI, against the
unpatched run at that commit, and were not run again on the present model. Sign-off catches the fault on ``supply_lp_budget``.
