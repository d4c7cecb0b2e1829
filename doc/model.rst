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
make test run of 2026-12-25 on the fifth release's circuit, with the LIN and LOG decode
(build/signoff/logdrive/spec/model):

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
     - 0.379
     - 0.413
     - 0.375
   * - ``timed_kick``
     - %
     - 21.4
     - 21.8
     - 19.7
   * - ``rdrx_kick``
     - %
     - -2.14
     - -3.55
     - -2.86
   * - ``timed_kick_time``
     - ns
     - 109
     - 118
     - 110
   * - ``timed_hold``
     - ns
     - 0
     - 0
     - 50
   * - ``timed_off``
     - ns
     - 955.7
     - 1046
     - 1254
   * - ``timed_power``
     - 
     - 3
     - 3
     - 3
   * - ``c_rdrx``
     - fF
     - 7.51
     - 5.41
     - 9.66
   * - ``q_timed``
     - fC
     - 2.07
     - 3.74
     - 0.244
   * - ``c_rdrx_vb``
     - fF
     - 1.2
     - 1.01
     - 1.29
   * - RMS after the RDRX edges
     - mV
     - 3.2
     - 3.04
     - 3.76
   * - RMS after RDRX falls
     - mV
     - 1.26
     - 1.18
     - 1.52
   * - low-power recovery after RDRX falls, error
     - %
     - 31.2
     - 0.559
     - 32.5
   * - charge steps, RMS, low-power
     - mV
     - 0.567
     - 0.514
     - 0.765
   * - charge steps, RMS, fast
     - mV
     - 0.155
     - 0.112
     - 0.193
   * - ``lp_n_ut1``
     - mV
     - 51.1
     - 44.8
     - 59
   * - ``fast_n_ut1``
     - mV
     - 51.8
     - 47.7
     - 58.5

With the 76 fF ramp capacitor the share falls slowly: at tt it halves about 250 ns after RDRX falls
and has fallen to a tenth after about 1.1 us. The timed kick came out negative on this circuit
(Design notes, the decode's tracks moved the gate line's coupling).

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

The figures below come from the model bench at each corner in the make test run of 2026-12-25 on
the fifth release's circuit, on the regulator and RDR driver extracted
(build/signoff/logdrive/spec/model). Each cell gives the
transistors' and the model's recovery and the edge's error.

.. list-table::
   :header-rows: 1

   * - Reset bench, RDR edge
     - tt
     - slow_cold
     - fast_hot
   * - fast, falling
     - 18.9 / 17.7 ns, 6.43 %
     - 31.6 / 27 ns, 14.7 %
     - 32.2 / 33.9 ns, 5.17 %
   * - fast, rising
     - 0 / 0 ns, 0 %
     - 0 / 0 ns, 0 %
     - 1.2 / 0 ns, 12 %
   * - low-power, falling
     - 164 / 149 ns, 9.02 %
     - 192 / 171 ns, 11 %
     - 140 / 127 ns, 9.32 %
   * - low-power, rising
     - 203 / 260 ns, 27.8 %
     - 199 / 187 ns, 6.35 %
     - 198 / 279 ns, 41.1 %
   * - ``recovery_error_pct``
     - 27.8 %
     - 14.7 %
     - 41.1 %

The specification asks for 20 % and the project aims at 10 %. Every fast edge agrees within the
row, since the model has the gate line's kick and VB's step at the RDRX edges (Design notes, the
fast-mode undershoot came from the drawn regulator's RDRX edges). The row is met at slow_cold and
missed on the low-power rising edge at tt and fast_hot, where the model recovers later (260
against 203 ns and 279 against 198 ns). On the fourth release's circuit the same model read 8.8,
62.5 and 25.9 %, the slow_cold miss a graze of the 10 mV band by a second sag of the transistors'
ERDR 500 ns after RDRX falls (Design notes, model recovery still grazes the band at slow_cold and
fast_hot).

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
     - 92.9 / 90.7 ns, 2.33 %
     - 68.9 / 70.4 ns, 2.16 %
     - 82.3 / 77.3 ns, 6.08 %
   * - ``bright_lp_10ua``, rising
     - 495 / 341 ns, 31.1 %
     - 113 / 113 ns, 0.469 %
     - 524 / 371 ns, 29.3 %
   * - ``bright_lp_10ua``, lowest ERDR
     - 1.3698 / 1.3771 V, +7.3 mV
     - 1.3792 / 1.3892 V, +10.0 mV
     - 1.3600 / 1.3627 V, +2.7 mV
   * - ``bright_lp_3ua``, falling
     - 151 / 137 ns, 9.24 %
     - 170 / 152 ns, 10.8 %
     - 129 / 117 ns, 9.75 %
   * - ``bright_lp_3ua``, rising
     - 205 / 297 ns, 44.9 %
     - 20.9 / 21 ns, 0.514 %
     - 471 / 322 ns, 31.7 %
   * - ``bright_lp_3ua``, lowest ERDR
     - 1.3699 / 1.3771 V, +7.2 mV
     - 1.3793 / 1.3892 V, +9.9 mV
     - 1.3601 / 1.3627 V, +2.6 mV
   * - ``bright_fast_10ua``, falling
     - 38.6 / 40.9 ns, 5.88 %
     - 20.7 / 20.1 ns, 2.9 %
     - 40.5 / 41.6 ns, 2.53 %
   * - ``bright_fast_10ua``, rising
     - 18.9 / 22.5 ns, 19.1 %
     - 28.5 / 42.3 ns, 48.3 %
     - 17.5 / 20.1 ns, 14.8 %
   * - ``bright_fast_10ua``, lowest ERDR
     - 1.3769 / 1.3818 V, +5.0 mV
     - 1.3864 / 1.3941 V, +7.7 mV
     - 1.3685 / 1.3691 V, +0.7 mV
   * - ``mode_lp``, falling
     - 158 / 143 ns, 9.59 %
     - 209 / 162 ns, 22.6 %
     - 133 / 123 ns, 7.83 %
   * - ``mode_lp``, rising
     - 197 / 272 ns, 38.1 %
     - 171 / 200 ns, 16.6 %
     - 213 / 294 ns, 37.6 %
   * - ``mode_lp``, lowest ERDR
     - 1.3708 / 1.3769 V, +6.1 mV
     - 1.3846 / 1.3886 V, +4.0 mV
     - 1.3595 / 1.3626 V, +3.1 mV
   * - ``mode_fast``, falling
     - 18.2 / 17.2 ns, 5.47 %
     - 30.6 / 26.1 ns, 14.6 %
     - 33.8 / 34.4 ns, 1.81 %
   * - ``mode_fast``, rising
     - 0 / 0 ns, 0 %
     - 0 / 0 ns, 0 %
     - 0.795 / 0 ns, 7.95 %
   * - ``mode_fast``, lowest ERDR
     - 1.3770 / 1.3819 V, +4.8 mV
     - 1.3865 / 1.3912 V, +4.7 mV
     - 1.3686 / 1.3692 V, +0.6 mV
   * - ``unfitted_error_pct``
     - 44.9 %
     - 48.3 %
     - 37.6 %
   * - ``highlight_erdr_min_error_mv``
     - 7.35 mV
     - 10 mV
     - 2.68 mV

The highlight is met at every corner (7.4, 10.0 and 2.7 mV at tt, slow_cold and fast_hot, the
slow_cold figure 4 uV inside its limit). The worst edges are low-power rising edges at tt and
fast_hot, and the bright fast reset's rising edge at slow_cold (48.3 %). At the change into
low-power mode the model's lowest ERDR stays close to the transistors', since the model has the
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
     - -0.38 / -0.05 / -0.66 / -0.03
     - -0.64 / -0.24 / -0.87 / -0.22
     - -0.22 / +0.06 / -0.59 / +0.03
   * - Zout, low-power
     - -1.60 / -0.78 / -1.21 / -0.18
     - -1.99 / -1.02 / -1.25 / -0.44
     - -1.49 / -0.69 / -1.22 / +0.04
   * - PSRR, fast
     - +0.62 / +0.09 / +0.79 / -0.35
     - +0.95 / +0.25 / +0.92 / -0.13
     - +0.44 / -0.02 / +0.74 / -0.39
   * - PSRR, low-power
     - +1.51 / +1.58 / -1.13 / +2.37
     - +2.06 / +1.35 / -0.49 / +1.00
     - +1.48 / +1.05 / +0.36 / +1.46

Every error lies within 2.37 dB. The PSRR figures hold because each mode's supply coupling is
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
