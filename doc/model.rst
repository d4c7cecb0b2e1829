Behavioural model of the regulator
==================================

``model/erdr_regulator.va`` is a continuous-time Verilog-A model of ``erdr_regulator`` with the
same pins (VDD VSS EN MODE IBIAS VREF ERDR BN), so it can stand in the regulator's place in the
whole column. OpenVAF compiles it (``make model`` writes ``build/erdr_regulator.osdi``), and every
simulation of ``signoff/logdrive.toml`` loads it through ``[spice] osdi``. It uses no cross, timer,
transition, idtmod or absdelay. Its parameters are fitted at each corner by
``model/regulator_fit.py`` from simulations of the regulator alone, as signoff gives it (extracted),
and the model bench compares it with the transistors on ERDR recovery in the whole column.

Equations
---------

MODE and EN are decoded by tanh steps 50 mV wide around half the supply. Each mode has its own set
of the terms below, and the two sets are weighted by the decoded MODE, so both sets of internal
states run all the time and a MODE edge moves no charge in the model.

The regulation error is ``e = VREF + offset - ERDR``. The output admittance is
``Y(s) = s c_out + g_direct + sum_k g_k / (1 + s / (2 pi f_k))`` with three branches. Each branch is
an internal node whose voltage is its current: ``V + dV/dt / (2 pi f_k) = g_k e``. In fast mode the
regulation current is the sum of the branches. In low-power mode three weak-inversion terms act on
it:

* the follower: the branches see ``(1 - exp(-gm_id e)) / gm_id`` in place of ``e``, so M1's
  current grows exponentially when ERDR is high and stops when it is low;
* the shunt: a sunk current ``i`` becomes ``i_shunt (exp(x) - 1)`` with ``x = -i / i_shunt``;
* the release: ``x`` follows a rise of its target at once but falls no faster than
  ``1 / t_release``, because Ib alone pulls X down through the compensation capacitance.

The sourced current is taken from VDD and the sunk current goes to VSS. Both are clamped softly at
``i_source`` and ``i_sink``. The supply reaches ERDR as a current
``s c_supply (VDD - ERDR) + (gs_direct + sum_k gs_k / (1 + s / (2 pi fs_k))) (VDD - vdd_nominal)``,
and each mode draws ``i_quiescent`` from VDD. BN is a diode with
``I = bn_current exp(bn_gm_id (V - bn_voltage))`` and ``c_bn`` to VSS, linked to IBIAS by
``r_link``. With EN low the regulation current is off and ERDR and BN are clamped to VSS by
``g_off``.

Fitting
-------

``model/regulator_fit.py`` runs two decks on the regulator alone, fed as in the column benches
(VDD through 100 ohm, IBIAS from the PMOS mirror, VREF through 10 kohm), in each mode:

.. list-table::
   :header-rows: 1

   * - Simulation
     - Parameters
   * - operating point
     - ``offset``, ``i_quiescent``, ``vdd_nominal``
   * - AC current into ERDR, 1 Hz to 1 GHz
     - ``c_out``, ``g_direct``, ``g_k``, ``f_k`` by real-pole vector fitting of 1 / Zout
   * - AC on VDD, 1 Hz to 1 GHz
     - ``c_supply``, ``gs_direct``, ``gs_k``, ``fs_k`` by vector fitting of PSRR / Zout
   * - DC sweep of load current, 0 to 50 uA out and 0 to 1.5 mA in
     - ``i_source`` and ``i_sink``, where ERDR has moved 50 mV
   * - DC sweep and AC of IBIAS
     - ``bn_voltage``, ``bn_current``, ``bn_gm_id``, ``c_bn``
   * - charge steps into ERDR beside 0.5 pF
     - ``gm_id``, ``i_shunt``, ``t_release`` (low-power mode)

The capacitances are shared by both modes (the mean of each mode's free fit), and each mode is then
refitted with them fixed. The charge steps are shaped like a reset: 75 fC in 2 ns and, 10 ns later,
190 fC in 6 ns, then the same at half size 1.5 us later. The three step parameters are found by a
grid over their ranges and golden sections along each, run on the model alone, minimising the
larger relative error of the two recovery times plus 0.1 per mV of RMS difference. The follower's
gm/ID is bounded at 20 /V, just above the 18.2 /V peak of the kit's g5v0d10v5 devices in the sizing
tables. Fast mode has no weak-inversion terms (see the design notes).

The fitted output impedance lies within 0.3 dB of the transistors' from 1 Hz to 1 GHz in both
modes, and the PSRR within 0.9 dB in fast mode and 3.5 dB in low-power mode, at every corner.

Agreement with the transistors
------------------------------

The model bench runs both reset benches (``benches/reset_fast.sp`` and ``benches/reset_lp.sp``)
with the transistor regulator and again with the model in its place, the real drivers and column
in both. ``recovery_error_pct`` is the worst, over both modes and both RDR edges, of the difference
in ERDR recovery time, taken against the transistors' recovery time in that mode (the slower of its
two edges). A rising edge often leaves ERDR within its band, so its own recovery time is no fit
denominator.

The table below comes from ``signoff sim signoff/logdrive.toml model --corner CORNER`` at each
corner, with the regulator extracted, and was written by ``tools/model_table.py``. Transistor and
model figures of the same row are from the same run.

.. include:: model_table.rst

The specification asks for agreement within 20 %. Fast mode agrees within 7 % at every corner,
and low-power mode at fast_hot (15 %). In low-power mode the model recovers 23.6 % slower than the
transistors at tt and 22.8 % slower at slow_cold, so the row stays open. At slow_cold the
transistors' first low-power reset undershoots the band by only 1.2 mV, so its recovery time is set
by how long a nearly flat tail takes to climb back across the band edge. The design notes list the
attempts.

The planted fault ``erdr_regulator_is_unit_always_on`` (two Is units in the always-on group) moves
the model's low-power figures at tt: ``i_quiescent`` from 6.60 to 8.66 uA, ``i_shunt`` from 5.3 to
9.0 uA and the regulation conductance ``g1`` from 120 to 206 mS (``signoff sim`` of the model bench
on a patched copy, outside CI). Sign-off catches it on ``supply_lp`` (11.7 uA against 10 uA).
