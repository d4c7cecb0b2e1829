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
   M1, Ib and M2 are now each split 1:9 and MODE switches the nine-tenths part, so X stays at about
   0.81 V in both modes. Three further attempts on the remaining transient (slower MODE edges,
   switching M1 at its source, a delayed M2 switch) each made it worse and were reverted. It stays
   at 68 mV in the regulator's own bench and 117 to 126 mV in the whole IP, where the column load's
   nine fingers also kick BN (mode_step, all three corners).

Slow low-power recovery
   In LP mode ERDR took 200 ns to settle after a rising RDR edge and 590 ns after a falling one. A
   30 kOhm resistor in series with the 2.5 pF on X, switched in for LP mode only, adds a zero, and
   0.3 pF of MIM on ERDR holds the dump.

Bias lines kicked by switched PMOS fingers
   Switching PMOS fingers straight off the bias lines moved BP and BN at every MODE change. The
   reference current is scaled instead, on the NMOS side.

Reference collapse at ss
   A short-channel fast-mode reference device let Is fall to 12 uA at ss, 3.0 V, -20 C. It was put
   back to l = 2 um, like the BN diode.

Boost on at idle
   A narrow boost reference device gave 0.78 uA instead of 0.25 uA and kept the boost on, which
   stretched the LP rising-edge recovery to 146 ns. It was resized.

Bright pixel in low-power mode
   With one pixel drawing 10 uA through a 2 us LP reset, ERDR falls to 0.80 V at tt (bright_pixel).
   The LP slack on ERDR is only about 44 fC against an 8 uA shortfall, X falls at Ib / C(X) of
   about 0.8 V/us, and the boost's mirror has 0.25 uA to move its gates. A boost fed from XG does not
   reach the target within the LP current budget, and the row stays open.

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
   still separates good simulator settings from bad ones, but the limit of 0.8 to 1.2 Ut ln10 cannot
   be met by any pixel size and stays open.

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

Sizing tables
-------------

gm/ID peak taken from the leakage floor
   The first summary of ``tools/sizing_tables.py`` reported its gm/ID peak at Vgs = 0, where the
   drain current is leakage. The summary now looks only above 1e-10 A/um.
