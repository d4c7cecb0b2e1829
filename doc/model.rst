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
of the terms below, and the two sets are weighted by the decoded MODE. The sourced current is taken
from VDD and the sunk current goes to VSS. Both are clamped softly at ``i_source`` and ``i_sink``,
one after the other.

**Fast mode** is a fitted output admittance. The regulation error is ``e = VREF + offset - ERDR``,
and ``Y(s) = s c_out + g_direct + sum_k g_k / (1 + s / (2 pi f_k))`` with three branches. Each branch
is an internal node whose voltage is its current: ``V + dV/dt / (2 pi f_k) = g_k e``. The branches
run in both modes, and ``e`` takes the offset of the mode in force, so that they hold no charge
from low-power mode at a MODE edge.

**Low-power mode** is the flipped voltage follower itself, on four internal nodes that hold the
deviations of VB, X, the compensation node and M2's source from their operating point. With
``e = ERDR - VREF - offset``:

* M1 (gate VB, source ERDR, drain X) in weak inversion: ``i_m1 = i_b exp((e - vb) / n_ut1)``;
* M2 (gate X, drain ERDR) in weak inversion behind a source resistance:
  ``x = n_ut2 ln(i_m2 / i_m2,rest) + r_s2 (i_m2 - i_m2,rest)``;
* X: ``c_x dx/dt + (x - cx) / r_c + g_x x = i_m1 - Ib``, with Ib falling as X nears VSS, and
  ``c_c dcx/dt = (x - cx) / r_c``;
* VB: ``c_vb dvb/dt + g_vb vb = -i_tail tanh(g_ota e / i_tail)``, the OTA lowering VB as ERDR
  rises, with ``c_vb_erdr`` from VB to ERDR (M1's gate) and ``c_vb_x`` from VB to X;
* ERDR: ``Is = i_b + i_m2,rest`` in, ``i_m1`` and ``i_m2`` out, the boost
  ``boost_gain * max(0, i_let_go - i_m2)`` in (a softplus 5 % of ``i_let_go`` wide), ``c_erdr``,
  ``g_erdr`` and ``g_ds1`` (M1's drain-source) to their nodes, and ``c_erdr_x`` to X (M1's drain to
  its well).

Each exponential bends over smoothly at 1 mA (``i_ceiling``), far above any current of regulation,
and VB and X have soft rails at VSS, VDD and ERDR, so that a solver's trial point stays finite.
While low-power mode is off its internal nodes are held at their operating point by ``g_hold``.

The supply reaches ERDR as a current
``s c_supply (VDD - ERDR) + (gs_direct + sum_k gs_k / (1 + s / (2 pi fs_k))) (VDD - vdd_nominal)``
in both modes, and each mode draws ``i_quiescent`` from VDD. BN is a diode with
``I = bn_current exp(bn_gm_id (V - bn_voltage))`` and ``c_bn`` to VSS, linked to IBIAS by
``r_link``. With EN low the regulation current is off and ERDR and BN are clamped to VSS by
``g_off``.

Fitting
-------

``model/regulator_fit.py`` runs two decks on the regulator alone, fed as in the column benches
(VDD through 100 ohm, IBIAS from the PMOS mirror, VREF through 10 kohm), in each mode. In low-power
mode it also probes the follower's nodes X, VB and cx, which are labelled in the layout and so keep
their names in the extracted netlist.

.. list-table::
   :header-rows: 1

   * - Simulation
     - Parameters
   * - operating point
     - ``offset``, ``i_quiescent``, ``vdd_nominal``; ``v_x`` and ``v_vb`` (low-power mode)
   * - AC current into ERDR, 1 Hz to 1 GHz
     - fast mode: ``c_out``, ``g_direct``, ``g_k``, ``f_k`` by real-pole vector fitting of 1 / Zout;
       low-power mode: the follower's 14 elements by least squares on the transfer impedances
       from ERDR to ERDR, VB, X and cx (``gm1`` stands for ``i_b / n_ut1``)
   * - AC on VDD, 1 Hz to 1 GHz
     - ``c_supply``, ``gs_direct``, ``gs_k``, ``fs_k`` by vector fitting of PSRR / Zout
   * - DC sweep of load current, 0 to 50 uA out and 0 to 1.5 mA in
     - ``i_source`` and ``i_sink``, where ERDR has moved 50 mV
   * - DC sweep of load current into ERDR, 0 to 100 uA in 0.5 uA steps, X saved (low-power mode)
     - ``i_m2``, ``n_ut2``, ``r_s2`` from X against the load up to half the sink limit
   * - the source sweep, X saved (low-power mode)
     - ``boost_gain``, ``i_let_go`` from the load less what M2 gave up, while ERDR is within 50 mV
   * - DC sweep and AC of IBIAS
     - ``bn_voltage``, ``bn_current``, ``bn_gm_id``, ``c_bn``
   * - charge steps into ERDR beside 0.5 pF (low-power mode)
     - ``n_ut1``, and with it ``i_b = gm1 n_ut1`` and ``i_tail = 2 n_ut1 g_ota``

The supply capacitance is shared by both modes (the mean of each mode's free fit). The follower's
elements start from the schematic's sizes (Ib 2 uA at gm/ID 17 /V, Cvb 1.5 pF, Rc 30 kohm,
Cc 2.5 pF). Only the ratios of the VB node's elements reach ERDR, so a pull of 3 % per e-fold
towards the starting values holds their common scale near Cvb. The OTA's tail follows from its
transconductance with the slope of M1, its pair being PMOS in weak inversion too. The charge steps
are shaped like a reset: 75 fC in 2 ns and, 10 ns later, 190 fC in 6 ns, then the same at half size
1.5 us later. M1's slope is found by a grid of eight points from 20 to 100 mV and golden sections
around the best, run on the model alone, minimising the larger relative error of the two recovery
times plus 0.1 per mV of RMS difference; a slope at either end of the range fails the fit.

Both fitted slopes follow the temperature, as weak-inversion slopes do: ``n_ut1`` is 44, 49 and
58 mV and ``n_ut2`` 54, 63 and 74 mV at slow_cold, tt and fast_hot. In the runs of the model bench
that this page reports, the fitted output impedance lies within
0.3 dB of the transistors' from 1 Hz to 1 GHz in both modes, M2's law within 0.3 mV RMS of X in the
sink sweep and the boost within 0.6 uA RMS, at every corner. The PSRR lies within 1 dB in fast mode
and 3.4 dB in low-power mode.

Agreement with the transistors
------------------------------

The model bench runs both reset benches (``benches/reset_fast.sp`` and ``benches/reset_lp.sp``)
with the transistor regulator and again with the model in its place, the real drivers and column
in both. ``recovery_error_pct`` is the worst, over both modes and both RDR edges, of the difference
in ERDR recovery time, taken against the transistors' recovery time in that mode (the slower of its
two edges). A rising edge often leaves ERDR within its band, so its own recovery time is no fit
denominator.

The table below is the model bench's output at each corner in the sign-off run of ``make test``
(``signoff run signoff/logdrive.toml``), with the regulator extracted, written by
``tools/model_table.py`` (``make model-table``). Transistor and model figures of the same row are
from the same run, and ``doc/model_agreement.png`` (``tools/model_plot.py``, same run) draws ERDR
after the second reset's RDR falling edge in both, less its level 200 ns (fast) or 500 ns
(low-power) after RDRX rises.

.. include:: model_table.rst

.. image:: model_agreement.png

The specification asks for agreement within 20 % and the project aims at 10 %. The worst figure is
5.6 % at tt, 11.9 % at slow_cold and 6.1 % at fast_hot, all met. Fast mode agrees within 7 % at
every corner. In low-power mode the two waveforms lie on each other at every corner. At slow_cold
the first reset undershoots the 10 mV band by only about 1 mV in both, so a fraction of a mV moves
its recovery time by several ns (73.8 ns for the transistors, 82.6 ns for the model), which is why
slow_cold misses the 10 % aim. The design notes list the eight terminal models tried before this
one.

The planted fault ``erdr_regulator_is_unit_always_on`` (two Is units in the always-on group) moves
the model's low-power figures at tt most in M2's resting current ``i_m2``, from 2.38 to 4.84 uA
(+103 %), where the extra Is goes, and in ``i_quiescent``, from 6.60 to 8.66 uA (+31 %); ERDR's
conductance ``g_erdr`` rises from 5.9 to 10.6 uS (``signoff sim`` of the model bench at tt on a
patched copy, outside CI, against the unpatched run of the same command). The model still agrees
with the patched transistors (5.6 %). Sign-off catches the fault on ``supply_lp`` (11.7 uA against
10 uA).
