# Logdrive

Logdrive is reset-drain actuation IP for one linear-logarithmic 3T-APS column on SKY130, built
entirely from g5v0d10v5 devices. A capless flipped-voltage-follower (FVF) regulator makes the
reset-drain low level ERDR (1.4 V) from the 3.3 V rail. The RDR driver switches the shared reset
drain between VDD and ERDR, and the RST driver switches the shared reset gate between VDD and ERST
(2.5 V, a pin). During a reset every sense node (SN) of the column is pulled down to ERDR. Between
resets the reset transistor works as the subthreshold load of a logarithmic pixel.

```
 VDD --[100 ohm, testbench]--+------------------------------------------+
                             |                                          |
 IBIAS -> +------------------+---+   ERDR    +------------+  RDR        |
 VREF --> | erdr_regulator       |---------->| rdr_driver |-----+       |
 EN ----> | 5T OTA -> FVF        |     RDRX->+------------+     |  +----+----------+
 MODE --> | bias, MODE/EN decode |                              +->| column        |
          +----------+-----------+   ERST    +------------+  RST    | 8 x pixel     |--> SN0..7
                     | BN         ---------->| rst_driver |-------->| (3T)          |<-- SEL0..7
                     v               RSTX -->+------------+         +-------+-------+
          +----------------------+                                          |
          | column_load          |<------------------- COL -----------------+----> COL (1 pF)
          +----------------------+
```

MODE = 1 selects fast mode (200 ns resets, for video line rates) and MODE = 0 low-power mode
(2 us resets, for stills). Both run at a 20 us period. EN = 0 turns every bias off and clamps the
regulator's internal nodes to VSS.

## Results at the typical corner

RESULTS_TABLE

## Commands

| command | what it does |
|---|---|
| `make` | builds the gm/ID and delay tables, then runs the whole column at tt in both modes and prints its figures |
| `make test` | builds the tables, runs the measurement tests (pytest), runs `signoff run signoff/logdrive.toml` whole and prints `signoff/pending` |
| `make plots` | reruns the fast reset and the log response at tt and redraws the two plots in `doc/` |

The project needs ngspice, the SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy, pytest and
matplotlib, and `signoff`, the project's sign-off tool. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending` with its reason.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, and the `column` and `logdrive` levels above them |
| `benches/` | ngspice testbenches, their shared harness and the Python post-scripts that measure the figures |
| `tools/` | the gm/ID and delay table generator and the plot script |
| `tests/` | pytest for the measurement code |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes and plots |
