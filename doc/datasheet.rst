Logdrive datasheet
==================

Logdrive drives the reset transistors of one linear-logarithmic 3T-APS column on SKY130. Every
device is a g5v0d10v5 transistor. A capless flipped-voltage-follower (FVF) regulator makes the
reset-drain low level ERDR (1.4 V) from the 3.3 V rail. The RDR driver switches the shared reset
drain between VDD and ERDR, and the RST driver switches the shared reset gate between VDD and ERST
(2.5 V, a pin). During a reset every sense node (SN) of the column is pulled down to ERDR, so the
accuracy of ERDR is the accuracy of every reset. Between resets the reset gate sits at ERST and the
reset transistor works as the subthreshold load of a logarithmic pixel. The IP contains the column
of eight 3T pixels and its source-follower load. The photodiodes are not part of it and attach at
SN0 to SN7.

MODE = 1 selects fast mode (200 ns resets, for video line rates) and MODE = 0 low-power mode
(2 us resets, for stills). Both run at a 20 us period. MODE scales every bias current of the
regulator and of the column load by 10.

::

    VDD --[100 ohm, testbench]--+---------------------------------------------+
                                |                                             |
    IBIAS -> +------------------+---+   ERDR     +------------+  RDR          |
    VREF --> | erdr_regulator       |----------->| rdr_driver |------+        |
    EN ----> | 5T OTA -> FVF        |   RDRX --->|            |      |   +----+----------+
    MODE --> | bias                 |   LIN ---->| hold high  |      +-->| column        |
    LIN ---> | EN/MODE/LIN/LOG      |   LOG ---->+------------+          |               |
    LOG ---> | decode               |                                    | 8 x pixel     |--> SN0..7
    RDRX --> | timed source         |   ERST --->+------------+  RST     | (3T)          |<-- SEL0..7
             +----------+-----------+   RSTX --->| rst_driver |--------->|               |
                        | BN            LIN ---->| pull-down, |          +-------+-------+
                        v               LOG ---->| hold high  |                  |
             +----------------------+            +------------+                  |
             | column_load          |<------------------- COL -------------------+----> COL (1 pF)
             +----------------------+

Pins
----

The pins are those of the ``logdrive`` subcircuit, in its order.

.. list-table::
   :header-rows: 1
   :widths: 14 10 18 58

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD
     - supply
     - 3.0 to 3.6 V
     - Rail of every block, including the column.
   * - VSS
     - supply
     - 0 V
     - Ground and substrate.
   * - EN
     - in
     - 3.3 V CMOS
     - Enable of the regulator and of the column load. EN = 0 turns every bias off and clamps
       VB, X, ERDR and BN to VSS.
   * - MODE
     - in
     - 3.3 V CMOS
     - 1 selects fast mode, 0 low-power mode.
   * - LIN
     - in
     - 3.3 V CMOS
     - 1 selects linear mode while LOG is 0.
   * - LOG
     - in
     - 3.3 V CMOS
     - 1 selects logarithmic mode, whatever LIN is.
   * - IBIAS
     - in
     - 1 uA into the pin
     - Bias reference, sunk by an NMOS diode inside the regulator.
   * - VREF
     - in
     - 1.4 V
     - Reference of ERDR, taken by the gate of an OTA input device.
   * - ERST
     - in
     - 2.5 V
     - Low level of RST in lin-log mode.
   * - RDRX
     - in
     - 3.3 V CMOS
     - Reset-drain timing, active high. In lin-log mode RDR is at ERDR while RDRX is high, and the
       regulator sources 12 uA more into ERDR. It does not move RDR in the other modes.
   * - RSTX
     - in
     - 3.3 V CMOS
     - Reset-gate timing, active high. RST is at VDD while RSTX is high, in lin-log and linear
       mode. It has no effect in logarithmic mode.
   * - SEL0 to SEL7
     - in
     - 3.3 V CMOS
     - Row select, active high.
   * - ERDR
     - out
     - 1.4 V
     - Regulator output, pinned out for test and for a later array. It is clamped to VSS while the
       regulator is off (EN low, or LIN or LOG high).
   * - COL
     - out
     - 0.25 to 1.3 V
     - Column output of the selected row, sunk by the column load (10 uA fast, 1 uA low-power).
   * - SN0 to SN7
     - analog
     -
     - Sense nodes, where the photodiodes attach.

Operating modes
---------------

LIN and LOG select the pixel's operating mode by the levels that the two drivers put on the reset
drain (RDR) and the reset gate (RST). Every combination is defined, and LOG wins over LIN.

.. list-table::
   :header-rows: 1

   * - LIN
     - LOG
     - Mode
     - RDR
     - RST
     - Regulator
   * - 0
     - 0
     - lin-log
     - VDD, ERDR while RDRX is high
     - ERST, VDD while RSTX is high
     - on
   * - 1
     - 0
     - linear
     - VDD always
     - VSS, VDD while RSTX is high
     - off, BN kept for the column load
   * - 0
     - 1
     - logarithmic
     - VDD always
     - VDD always
     - off, BN kept for the column load
   * - 1
     - 1
     - logarithmic
     - VDD always
     - VDD always
     - off, BN kept for the column load

Lin-log mode is the hard reset to ERDR followed by the logarithmic load that the rest of this
datasheet describes, and a figure that names no other mode is measured in it. In linear mode a pulse on RSTX
soft-resets every SN towards VDD less a threshold, and SN then integrates its photocurrent down
through the frame. In logarithmic mode the reset transistor is the pixel's load all the time, so
SN follows its log level continuously with nothing to reset it.

Outside lin-log mode the regulator is off. Its bias, OTA and FVF draw nothing, its reference leg is
switched out, and VB, X and ERDR are clamped to VSS as with EN low. While RDRX is high, though, the
timed source's ramp diode conducts from VDD to VSS, with EN low as well. BN stays alive, so the
column load keeps its current, which MODE still sets. EN low turns every bias off in every mode.

A change back into lin-log mode starts the regulator from the same off state as EN rising. The
first lin-log reset must therefore wait for the regulator's start-up, the same 5 us that
`Driving RDRX and RSTX`_ gives after EN.

The figures below are from the make test run of 2026-12-25 (regulator and RDR driver extracted),
worst of tt, slow_cold and fast_hot unless a corner is named.

.. list-table::
   :header-rows: 1

   * - Figure
     - Fast
     - Low-power
     - Limit
   * - Supply current at tt, lin-log (reset benches)
     - 36.1 uA
     - 7.85 uA
     - at most 45 / 8 uA (project budget)
   * - Supply current at tt, linear (reset_linear)
     - 12.0 uA
     - 3.48 uA
     - at most 13.5 / 4.5 uA
   * - Supply current at tt, logarithmic (log_mode)
     - 12.2 uA
     - 3.48 uA
     - at most 13.5 / 4.5 uA
   * - Linear mode, RDR from VDD through the frame
     - 7.4 mV
     - 7.4 mV
     - at most 10 mV
   * - Linear mode, RST from VSS outside the resets
     - 0.68 mV
     - 0.68 mV
     - at most 10 mV
   * - Linear mode, soft-reset level of the dark pixel at tt
     - 2.773 V
     - 2.774 V
     - stated
   * - Linear mode, lag (SN's reset level after a 1 nA frame less the dark pixel's) at tt
     - -471 mV
     - -389 mV
     - stated
   * - Linear mode, lowest COL
     - 0.494 V
     - 0.668 V
     - at least 0.25 V
   * - Logarithmic mode, RDR and RST from VDD
     - 2.1 / 7.4 mV
     - 
     - at most 10 mV
   * - Logarithmic mode, lowest COL from 1 pA to 1 nA
     - 0.836 V
     - 
     - at least 0.25 V
   * - Logarithmic mode, slope of COL at tt
     - -78.5 mV/decade
     - 
     - stated
   * - Logarithmic mode, SN within 10 mV after a 1 nA to 10 pA step, at tt
     - 316 us
     - 
     - stated
   * - First lin-log reset 5 us after the return from logarithmic mode, SN against a settled reset
     - 1.27 mV
     - 0.027 mV
     - at most 10 mV

The soft reset leaves SN at VDD less a threshold only when the frame before has pulled it low, so
a dark pixel keeps the level where it was left, and the lag above is that difference. The lag is
what reset-drain actuation removes in lin-log mode, where every reset is hard.

Fixed-pattern noise (fpn bench, 30 mismatch samples at tt, each pixel its own draw, all eight
pixels at one light): COL is sampled at S1, 200 ns after the reset, and at S2, at the end of the
frame. The spread across the pixels, mean over the samples at the worst light, is:

.. list-table::
   :header-rows: 1

   * - Sample
     - Spread
     - Share of the swing per decade
   * - S2 alone, lin-log
     - 11.4 mV
     - 30.7 %
   * - S2 - S1, lin-log
     - 0.122 mV
     - 0.33 %
   * - S2 alone, logarithmic
     - 11.4 mV
     - 14.7 %

S2 - S1 spreads less than S2 alone at every light in every sample (fpn_cds, worst ratio 0.016).
Chou, Yeh and Hsieh report 1.96 % FPN for a lin-log sensor with threshold cancellation (IEEE
Sensors 2012). The figure here is a simulation of one column with the kit's mismatch models, so
it leaves out the photodiode's own spread and the readout after COL.

Operating conditions
--------------------

Every figure below was simulated with the pins fed as in this table. The supply comes through
100 ohm, so the supply current sets its own drop. IBIAS comes from a PMOS mirror of the VDD pin,
and its reference leg counts in the supply current.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Condition
     - Value
     - As simulated
   * - Supply VDD
     - 3.0 to 3.6 V
     - 3.3 V at tt, 3.0 V at slow_cold, 3.6 V at fast_hot, each through 100 ohm
   * - Temperature
     - -20 to 85 C
     - 27 C at tt, -20 C at slow_cold, 85 C at fast_hot
   * - Process
     -
     - tt, ss with high R and C (slow_cold), ff with low R and C (fast_hot)
   * - IBIAS
     - 1 uA
     - PMOS mirror (4/4 um) of the VDD pin
   * - VREF
     - 1.4 V
     - source through 10 kohm
   * - ERST
     - 2.5 V
     - source through 1 kohm, 10 pF to VSS
   * - Logic inputs
     - 0 and VDD
     - sources through 1 kohm, 1 ns edges
   * - COL load
     - 1 pF
     - capacitor to VSS
   * - Photocurrent per pixel
     - 1 pA to 1 nA
     - current source beside a 61 um2 n-diffusion to p-well junction

Electrical characteristics
--------------------------

The table gives every row of the three sign-off configurations, from the last ``signoff run`` of
each (``make signoff``, then ``make datasheet-table``). Min and max are taken over the three
corners and typical is the tt figure. Rows that the specification states at the typical corner
alone have no min or max. For a mismatch row (30 fixed-seed samples) min and max are mean minus and
plus 3 sigma, and typical is the mean at tt.

The Netlist column names what was simulated. The whole column (``signoff/logdrive.toml``) runs
Magic's extraction of the regulator and of the RDR driver (capacitance only) with the schematics of
the RST driver, the pixels and the column load, although signoff's own label for those figures
reads schematic. Each run's ``cells.spice`` says which netlist it used. The regulator and the
driver alone are judged on their extraction in their own configurations, and the model row sets
the model against the same transistors.

.. include:: datasheet_table.rst

The dark SN step misses its 0.8 to 1.2 share of Ut ln10, because the g5v0d10v5 model's
subthreshold slope factor is larger than its body effect accounts for, and the row is listed as
open.

Highlights
----------

A pixel that images the sun carries microamps, and during a reset that current is drawn from ERDR
through the pixel's reset transistor. While RDRX is high the regulator therefore sources 12 uA more
(24 unit PMOS of its bias array), in both modes, and after RDRX falls that current ramps off over about
two microseconds while X comes down. In a dark reset the shunt takes the extra current.
The bright pixel's current also crosses the 10 um RDR pass device, so the dark pixels' SN, not
ERDR, is the figure that shows a stripe down the column.

.. list-table:: One pixel at 10 uA through a 2 us reset, worse of the two modes, regulator and RDR driver extracted
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Limit
   * - Lowest ERDR (bright_erdr)
     - 1.386 V
     - 1.396 V
     - 1.374 V
     - at least 1.36 V
   * - Dark pixels' SN against a dark reset (bright_sn)
     - 4.5 mV
     - 7.0 mV
     - 4.0 mV
     - at most 10 mV
   * - ERDR peak to peak after the first 100 ns (bright_ripple)
     - 8.7 mV
     - 7.5 mV
     - 7.8 mV
     - at most 20 mV

The figures are from the bright_pixel bench at each corner in the make test run of 2026-12-25 on
the fifth release's circuit. The dark pixels' offset grows in proportion to the bright pixel's
current (0.45, 1.4 and 4.5 mV at 1, 3 and 10 uA at tt), so the highlight limit, the largest
photocurrent of the sweep (1, 3, 10, 30 and 100 uA) for which the dark pixels stay within 10 mV,
is at least 10 uA in both modes at every corner. The sweep on to 30 and 100 uA is the highlight testbench (``make
highlight``), outside CI, because at those currents the pixel draws more than the regulator can
source beyond Ib, ERDR falls below VSS and ngspice can stop. On the fifth release's circuit (make
highlight, 2026-12-25) it completed at every corner: the limit is 10 uA in both modes at tt,
slow_cold and fast_hot, and at 30 uA the dark pixels end 13.2 mV (fast mode, fast_hot) to 2.0 V
off.

Supply current by branch
------------------------

The supply current of each branch at tt, averaged as supply_ua is, from the reset transients on
the schematics (``make supply-branches``):

.. include:: supply_branches.rst
   :start-line: 12

The low-power total on the extracted regulator is 7.86 uA at tt (reset_lp, make test of
2026-12-25), against the project's budget of 8 uA and the specification's 10 uA. Against the third
release (9.67 uA), the passive boost is gone, every unit of the bias array carries 0.5 uA instead
of 1 uA, and the timed source adds 1.53 uA on average, since its 76 fF ramp capacitor lets it go
over about 2 us after each reset.

Driving RDRX and RSTX
---------------------

A reset is one pulse on RSTX, 200 ns wide in fast mode and 2 us wide in low-power mode, every
20 us. RDRX is the same pulse widened by 10 ns at each end, so RDR falls to ERDR before RST rises
and RST is back at ERST before RDR rises. In the fast-mode testbench a reset looks like this:

.. list-table::
   :header-rows: 1

   * - Edge
     - Time
     - Effect
   * - RDRX rises
     - 1.000 us
     - RDR falls to ERDR, SN starts to follow it through the reset transistor in weak inversion
   * - RSTX rises
     - 1.010 us
     - RST rises to VDD, hard reset of every SN to ERDR
   * - RSTX falls
     - 1.210 us
     - RST falls to ERST, SN holds ERDR
   * - RDRX falls
     - 1.220 us
     - RDR rises to VDD, integration starts

The order matters in both directions. If RST were at VDD while RDR sat at VDD, SN would be
soft-reset towards VDD minus a threshold. If RDR rose while RST was still high, SN would be pulled
up by about 0.7 V within a few nanoseconds and the reset level would be lost. The guards are
measured on the lines themselves, from RDR within 10% of its swing of ERDR to RST leaving ERST by
10%, and from RST back within 10% of ERST to RDR leaving ERDR by 10%. At least 5 ns must remain
at every corner. With the 10 ns guard at the pins the shortest measured guard is 8.5 ns at tt and
7.7 ns at slow_cold in both modes, so the drivers take at most 2.3 ns of each guard.

The RDR driver has its own testbench beside its real neighbours (driver_neighbours in the
driver's configuration): the extracted driver between the regulator's and the RST driver's
schematics, with the column and its load, in fast mode. Per RDR edge it prints the charge drawn
from VDD and from ERDR, RDR's peak above VDD and below ERDR, the delay, and the crowbar, the charge
that the pull-up and the pass device carry at the same time. The table gives the worst edge of
three resets (signoff sim of driver_neighbours at each corner, 2026-12-25, with the hold pull-up).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Limit
   * - Delay, RDRX at the pin through half of VDD to RDR through its midpoint
     - 1.50 ns
     - 2.13 ns
     - 1.25 ns
     - at most 5 ns (driver_delay)
   * - Crowbar, both output devices conducting at once
     - 0.00001 fC
     - 0.0000001 fC
     - 0.0004 fC
     - at most 10 fC (driver_crowbar)
   * - Charge pushed into ERDR by the falling edge
     - 126 fC
     - 99 fC
     - 191 fC
     -
   * - Charge drawn from ERDR by the rising edge
     - 19 fC
     - 13 fC
     - 26 fC
     -
   * - RDR above VDD as it starts to fall
     - 326 mV
     - 321 mV
     - 322 mV
     -
   * - RDR below ERDR as it starts to rise
     - 264 mV
     - 281 mV
     - 251 mV
     -

The rising edge is the faster one (1.01 ns at tt). Break-before-make leaves RDR floating for about
half a nanosecond on each edge, and the output devices' gate edges kick it while it floats, so the
excursions are set by the two gate drives. The charge that a falling edge pushes into ERDR comes
from the line, the pixels and the pass device's gate, not from the supply.

The two drivers track. The skew between them is the time between RDR and RST crossing their
midpoints at a reset edge, less the 10 ns between RDRX and RSTX at their sources. The worst
absolute value over the edges is 1.01, 1.57 and 0.77 ns at tt, slow_cold and fast_hot in fast mode
and within 0.02 ns of that in low-power mode (make test of 2026-12-25, regulator and RDR driver
extracted), against at most 3 ns (skew_fast, skew_lp). At the leading edge the RST driver is the
faster.

A SEL edge kicks the SN of its own row by 20 to 30 mV. The reset testbenches therefore read SN at
least 100 ns clear of every SEL edge.

After EN rises, with RDRX low, the first reset must wait 5 us. ERDR is within 2% of its final
value after 1.7 us (fast) and 2.0 us (low-power) at tt, and after at most 2.4 us at slow_cold
(startup, make test of 2026-12-25 on this version).

MODE may change between resets. The testbench changes it 1 us before the next RDRX edge in both
directions, and ERDR settles back within 10 mV in 119 ns at tt and 224 ns at fast_hot, after an
excursion of 22 mV at tt and 33 mV at fast_hot. A MODE change must therefore come at least 1 us
before the next RDRX rising edge.

Typical curves
--------------

Every curve comes from ``make datasheet-plots``, which runs ``signoff sim signoff/logdrive.toml
BENCH --corner tt --samples 0`` for each bench and then ``tools/datasheet_plots.py``. The regulator
and the RDR driver are Magic's extraction of their layouts, the other blocks are schematics, and
the corner is tt (3.3 V through 100 ohm, 27 C). The figures under the curves from the resets to
the log response are the tt figures of the electrical table, from the make test run of 2026-12-25
on this version, which runs the same benches.

.. image:: datasheet_reset_fast.png

A fast-mode reset (reset_fast, second reset of the run). The falling RDR edge dumps the charge of
the line and of every SN into ERDR, and the RST edge 10 ns later kicks it again. After every RDR
edge of the three 200 ns resets, ERDR is back within 10 mV in at most 18.9 ns.

.. image:: datasheet_reset_lp.png

The same reset in low-power mode (reset_lp). The dump is the same, and the regulator's loops
are slower on the low-power bias, so ERDR recovers more slowly: after every RDR edge of the three
2 us resets, it is back within 10 mV in at most 203 ns.

.. image:: datasheet_psrr.png

PSRR from the VDD pin to ERDR in fast mode, with the reset held so that the whole column loads
ERDR (psrr). It is 63.6 dB at DC and 40.5 dB at 1 MHz. It falls from a few hundred kilohertz on,
down to its lowest point above 10 MHz.

.. image:: datasheet_zout.png

Output impedance of ERDR with the reset held, from a 1 A AC current into the ERDR pin (zout). It
is flat at low frequencies, rises as the loop gain falls, and peaks where the loops run out; the
low-power curve lies above the fast one up to its peak. Above the peak the capacitance on ERDR
takes over.

.. image:: datasheet_loop_fast.png

.. image:: datasheet_loop_lp.png

Loop gain of the FVF loop and of the OTA loop, each broken in turn, with no load and with the
reset held (loop). The full load raises the FVF loop's gain and moves its crossover up. The
smallest phase margin over both loops and loads is 84.6 degrees (fast) and 85.5 degrees
(low-power).

.. image:: datasheet_startup.png

ERDR after EN rises at 1 us, with RDRX low (startup). ERDR stays near VSS at first, then rises to
its level, and in low-power mode it overshoots before it settles. It is within 2% of its final
value 1.66 us (fast) and 1.96 us (low-power) after EN.

.. image:: datasheet_log_response.png

DC response of row 3 to its photocurrent with the resets idle (log_response). SN follows its log
level and COL falls by 81.1 mV per decade from 100 pA to 1 nA. Within a 20 us frame a dim pixel
does not reach this level, so its in-frame response is nearly linear.

.. image:: linear_response_tt.png

Linear mode (reset_linear_fast and reset_linear_lp): each pixel's SN drop over the last whole
frame against its photocurrent, with row 7 selected throughout. From 10 pA up the drop grows
nearly in proportion to the light, to 396 mV at 1 nA with fast resets. Every pixel, the dark one
too, also rises by about 0.9 mV over the frame, which outweighs the drop of the 1 pA pixel.

.. image:: log_mode_tt.png

Logarithmic mode (log_mode): DC levels of row 3 against its photocurrent, fast bias with LIN and
LOG both high, and low-power bias with LOG alone. SN falls from 2.69 V at 1 pA to 2.40 V at 1 nA,
and COL by 78 mV per decade in fast mode.

The two plots come from ``signoff sim`` runs of those benches at tt on 2026-12-25, regulator and
RDR driver extracted, drawn by ``tools/mode_plots.py``.

Layout
------

The regulator (205.1 x 140.0 um) and the RDR driver (36.1 x 24.2 um) are drawn and pass KLayout's
DRC, Magic's DRC and netgen's LVS in their own sign-off configurations. In the regulator the OTA
input pair is drawn in common centroid. The RST driver, the pixels and the column load are not
drawn yet.

.. image:: erdr_regulator_layout.png

.. image:: rdr_driver_layout.png

Logic
-----

The IP has no synthesised logic. MODE, EN, LIN and LOG are decoded by a few transistor gates
inside the regulator, LIN and LOG also inside the RDR and RST drivers, and the column load takes
MODE straight on the gates of its finger switches. All of them are simulated as transistors in
every bench. There is therefore no logic testbench, no logic fault and no OpenROAD flow.

Behavioural model
-----------------

``model/erdr_regulator.va`` models the regulator with its own pins in Verilog-A, compiled by
OpenVAF: ERDR's DC level, its output impedance and PSRR against frequency, the source and sink
limits, the timed source that RDRX switches on and that ramps off after it falls, the quiescent
current and BN as the column load's bias. Both modes are the flipped voltage follower itself, with
VB, X and the compensation node as internal nodes and M1 and M2 in weak inversion, because a
reset's recovery rests on the charge that the compensation holds. Its parameters are fitted at
each corner from simulations of the extracted regulator alone, and ``doc/model.rst`` gives its
equations, the fit and the fitted figures at every corner.

The model bench (``signoff sim signoff/logdrive.toml model``) runs both reset benches, the
bright-pixel and MODE-step benches and the zout and psrr benches with the transistor regulator and
with the model, the real drivers and column in both. In the make test run of 2026-12-25 on the
fifth release's circuit the worst recovery edge differs by 27.8 % at tt, 14.7 % at slow_cold and
41.1 % at fast_hot, against the specification's 20 %, so the model row is open. Every fast-mode
edge agrees within 14.7 %; the misses are low-power rising edges, where the model recovers later.
Zout and PSRR agree within 2.37 dB from 1 kHz to 10 MHz.

.. image:: model_agreement.png

Noise
-----

ngspice has no periodic noise analysis, so these are estimates from ``.noise`` with the column held
in reset, at tt, with the regulator and the RDR driver extracted (``make noise``,
``doc/noise.rst``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Fast
     - Low-power
     - Unit
   * - ERDR noise density at 100 kHz
     - 66
     - 108
     - nV/sqrt(Hz)
   * - ERDR noise density at 1 MHz
     - 54
     - 86
     - nV/sqrt(Hz)
   * - ERDR noise, 1 kHz to 100 MHz
     - 146
     - 264
     - uV rms
   * - SN reset level, ERDR part through the reset path
     - 148
     - 265
     - uV rms
   * - SN reset level, kT/C of SN (58 fF)
     - 267
     - 266
     - uV rms
   * - SN reset level, root-sum-square
     - 305
     - 375
     - uV rms

The ERDR part is common to the eight pixels of the column, which are reset together. The kit gives
fully-on g5v0d10v5 NMOS switches negative thermal noise in ``.noise``, so kT/C is computed by hand
rather than read from ngspice, which gives 257 and 336 uV rms at SN. The low-power ERDR noise
rose from 185 to 264 uV rms with this release. Its cause was not analysed.

Long records
------------

``make records`` runs, outside CI and on the model fitted at tt, 50 frames in each mode with a
random photocurrent per pixel and MODE changes between frames, and sweeps PSRR and output impedance
from 1 Hz to 100 MHz. ``doc/records.rst`` gives its results. Over that record, on the model, SN's
reset level has a standard deviation of 11.6 uV (fast) and 3.3 uV (low-power) over all pixels and
frames (make records of 2026-12-25, on the fifth release's circuit in lin-log mode), so the
photocurrent and the mode history barely move it. ERDR stays between 1.382 and 1.514 V in fast mode
and between 1.377 and 1.572 V in low-power mode, its edges included, and recovers after a falling
RDR edge in at most 17 and 142 ns. Because the model's low-power rising edge differs from the
transistors' at tt and fast_hot (see the open items), the record's low-power figures are the
model's and not a prediction of the circuit's.

Open items
----------

These stand in ``signoff/pending``:

* ``dark_step_tt``: the dark SN step from 1 pA to 10 pA is 1.56 Ut ln10 at tt against 0.8 to 1.2,
  out of reach with this kit's device model.

* ``model_recovery``: the behavioural model's recovery after a low-power RDR rising edge differs
  from the transistors' by up to 41.1 % (fast_hot) against the specification's 20 %; it is met at
  slow_cold (14.7 %).
* ``model_unfitted``: on the column conditions outside the fit, the worst edge differs by 48.3 %
  (slow_cold, the bright fast reset's rising edge).
* ``highlight_sweep``: the 30 and 100 uA points of the highlight sweep run outside CI, in the
  highlight testbench, where they completed on this circuit (limit 10 uA at every corner).
* ``mode_step_crossings``: the MODE step reaches 52.8 mV at fast_hot with 3.0 V, outside the
  sign-off corners, against its 40 mV.
