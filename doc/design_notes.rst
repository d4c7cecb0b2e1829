Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures name the
run that showed them.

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
