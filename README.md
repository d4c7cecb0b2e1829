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
(2 us resets, for stills). Both run at a 20 us period. EN = 0 turns every bias off, clamps VB, X,
ERDR and BN to VSS and ties the regulator's other internal nodes to a rail.

## Results

The regulator and the RDR driver are simulated from Magic's extraction of their layouts
(capacitance only), and the RST driver, the pixels and the column load from their schematics with
estimated wire loads. Every figure below comes from that extracted netlist, simulated in ngspice by
`make test` (`signoff run` on `signoff/logdrive.toml`, `signoff/erdr_regulator.toml` and
`signoff/rdr_driver.toml`) on the commit that last changed this table, and copied from each run's
`spec/values.csv`. The corners are tt (3.3 V behind 100 ohm, 27 C), slow_cold (ss, 3.0 V, -20 C,
high R and C) and fast_hot (ff, 3.6 V, 85 C, low R and C). The worst column gives the corner
nearest the limit. `doc/extracted.rst` sets each worst figure beside the schematic's.

| row | at tt | worst corner | limit | bench |
|---|---|---|---|---|
| SN reset level, fast / low-power | 1.4044 / 1.4017 V | 1.4085 V (slow_cold) / 1.3996 V (fast_hot) | 1.36 to 1.44 V | reset_fast, reset_lp |
| ERDR at DC, fast / low-power | 1.4039 / 1.4017 V | 1.4083 V (slow_cold) / 1.3997 V (fast_hot) | 1.36 to 1.44 V | erdr_dc |
| ERDR, mean +/- 3 sigma of 30 mismatch samples, fast | 1.3889 to 1.4163 V | 1.3873 (fast_hot) to 1.4208 V (slow_cold) | 1.36 to 1.44 V | erdr_dc |
| ERDR, mean +/- 3 sigma of 30 mismatch samples, low-power | 1.3866 to 1.4142 V | 1.3848 (fast_hot) to 1.4176 V (slow_cold) | 1.36 to 1.44 V | erdr_dc |
| ERDR of the regulator alone, worse mode, mean +/- 3 sigma of 30 samples | 1.3883 to 1.4187 V | 1.3853 (fast_hot) to 1.4226 V (slow_cold) | 1.36 to 1.44 V | regulator_dc |
| RDR against ERDR at the end of a 200 ns reset, driver alone | 0.24 mV | 0.24 mV (tt) | 10 mV | driver_edge |
| SN error at the end of the reset, fast / low-power | 0.45 / 0.050 mV | 0.62 / 0.072 mV (fast_hot) | 10 mV | reset_fast, reset_lp |
| ERDR recovery after an RDR edge, fast / low-power | 34 / 95 ns | 34 / 123 ns (fast_hot) | 200 / 2000 ns | reset_fast, reset_lp |
| PSRR at DC, fast | 63.6 dB | 56.0 dB (slow_cold) | 40 dB | psrr |
| PSRR at 1 MHz, fast | 48.8 dB | 48.2 dB (fast_hot) | 20 dB (30 dB stretch) | psrr |
| phase margin, worst loop and load, fast / low-power | 86.3 / 85.0 deg | 86.1 / 83.1 deg (fast_hot) | 45 deg | loop |
| start-up to 2%, fast / low-power | 1.52 / 2.37 us | 1.81 / 2.69 us (slow_cold) | 5 us | startup |
| supply current, fast / low-power | 55.1 / 9.67 uA | typical corner only | 100 / 10 uA | reset_fast, reset_lp |
| shortest guard between RDR and RST, fast / low-power | 8.49 / 8.49 ns | 7.69 / 7.69 ns (slow_cold) | 5 ns | reset_fast, reset_lp |
| lowest COL while the supply is averaged, fast / low-power | 0.436 / 0.565 V | 0.361 / 0.458 V (slow_cold) | 0.25 V | reset_fast, reset_lp |
| COL monotonic from 1 pA to 1 nA (stretch) | yes | yes at every corner | | log_response |
| log-region slope of COL, 100 pA to 1 nA (stretch) | -81.1 mV/decade | -67.7 (slow_cold) to -84.9 (fast_hot) | stated | log_response |
| dark SN step from 1 pA to 10 pA, share of Ut ln10 | 1.56 (missed) | typical corner only | 0.8 to 1.2 | log_response |
| ERDR excursion after a MODE change (stretch) | 21.9 mV | 32.9 mV (fast_hot) | 40 mV | mode_step |
| lowest ERDR with a 10 uA pixel in a reset (stretch) | 0.850 V (missed) | 0.838 V (slow_cold, missed) | 1.36 V | bright_pixel |
| Verilog-A model against the transistors on ERDR recovery, worst edge (missed) | 62.1 % | 100 % (slow_cold) | 20 % | model |

The SN step in the dark is not Ut ln10 on this kit, because the g5v0d10v5 model's subthreshold
slope factor is larger than its body effect accounts for. IBIAS comes from a PMOS mirror of
the VDD pin in every bench, and its reference leg counts in the supply current.

In-frame response. Both reset benches read every SN at one instant in the frame before the long
reset, 60.70 us into the run, which is the latest instant that lies at least 100 ns clear of every
select edge. A SEL edge kicks its own pixel's SN by 20 to 30 mV, and each row's select history leaves
its own offset of up to 3 mV on SN, so the two rows with a special history carry the two brightest
pixels: row 7 (1 nA) is selected through the reset and row 6 (316 pA) at the read. The readings below
are the sn_read_v figures of reset_fast and reset_lp at tt, with the regulator and the RDR driver
extracted, from the same `make test` run as the table above.

| pixel | photocurrent | SN, fast | SN, low-power |
|---|---|---|---|
| 0 | dark | 1.8276 V | 1.8224 V |
| 1 | 1 pA | 1.8272 V | 1.8220 V |
| 2 | 3.16 pA | 1.8265 V | 1.8213 V |
| 3 | 10 pA | 1.8250 V | 1.8199 V |
| 4 | 31.6 pA | 1.8209 V | 1.8160 V |
| 5 | 100 pA | 1.8097 V | 1.8054 V |
| 6 | 316 pA | 1.7565 V | 1.7603 V |
| 7 | 1 nA | 1.7286 V | 1.7287 V |

SN falls with light from pixel to pixel in both modes. Below about 0.3 nA a pixel does not reach its
log level within a 20 us frame, so the in-frame reading is nearly linear in light (0.42 mV for 1 pA
in fast mode). Pixel 6 reads about 30 mV lower than its light alone would give, because its row is
selected at the read. COL is read 200 ns before the end of each row's own slot, so each row has
integrated for a different time since the reset and the col_read_v figures are not compared across
rows. The log response proper is a DC property and is given by the log_response bench and the plot
below.

![Fast-mode reset at tt](doc/reset_fast_tt.png)

![DC log response at tt](doc/log_response_tt.png)

The column holds 197 transistors: 136 in the regulator, 8 and 10 in the RDR and RST drivers, 3 in
each of the eight pixels and 19 in the column load. The regulator also holds 9 MIM capacitors,
one poly resistor and three metal links (two of them the loop-break points of the loop bench).

## Model

`model/erdr_regulator.va` is a Verilog-A model of the regulator with its own pins (RDRX among
them), compiled by OpenVAF (`make model`) and loaded by every simulation of the column. It models
ERDR's DC level, its output impedance and PSRR against frequency, its source and sink limits, the
timed source that RDRX switches on and that ramps off after it falls, its supply current and BN.
Both modes are the flipped voltage follower itself (M1, M2, Ib, Is, the Rc-Cc compensation and the
OTA on VB), because a reset's recovery rests on the charge that X and the compensation capacitor
hold. `model/regulator_fit.py` fits it at each corner to the extracted regulator alone (operating
point, AC to ERDR and to the labelled nodes VB, X and cx, DC load sweeps, charge steps and RDRX
source steps), and the model bench then runs both reset benches, the bright-pixel and MODE-step
benches and the zout and psrr benches with the transistors and with the model. On the circuit
with the timed source the worst recovery edge differs by 62.1 % at tt, 100 % at slow_cold and
32.4 % at fast_hot against the specification's 20 %, so model_recovery is open, while Zout and
PSRR agree within 1.65 dB (`doc/model.rst`, `doc/model_agreement.png`, `doc/design_notes.rst`).
`make records` runs the long records on the model, outside CI (`doc/records.rst`).

The IP has no synthesised logic. MODE and EN are decoded by transistor gates inside the blocks, so
there is no logic testbench, no logic fault and no OpenROAD flow. `doc/datasheet.rst` is the
datasheet.

## Layout

The regulator and the RDR driver are drawn by `layout/erdr_regulator.py` and
`layout/rdr_driver.py`. Each script has Magic's device generator make the kit devices, places them
from a fixed table and draws the wiring itself, and signoff checks the result in KLayout's DRC
deck, Magic's full rules and netgen, then simulates Magic's extraction (capacitance only) in every
bench of all three configurations. The RST driver, the pixels and the column load are still
simulated from their schematics with estimated wire loads.

| cell | size | area | wiring capacitance | devices |
|---|---|---|---|---|
| erdr_regulator | 205.1 x 131.1 um | 26881 um2 | 1329 fF | 136 MOSFETs, 9 MIM, 1 poly resistor, 3 met1 links |
| rdr_driver | 16.4 x 19.9 um | 326 um2 | 31.1 fF | 8 MOSFETs |

In the regulator the OTA input pair is drawn in common centroid (dummy, A, B, B, A, dummy, each
device as two 5 um fingers), the mirror pair interdigitated (dummy, AA, BB, BB, AA, dummy), and
the 49 unit PMOS of Is and the OTA tail, with the reference device xbp in their middle, as one
52-finger array on bp with a dummy at each end. The 24 units of the source timed by RDRX form a
second array beside the Is cascode. M1's n-well is on ERDR and the pair's on its tail,
each 2.5 um from its neighbours. The MIMs form the bottom row. Every pin rises to one met3 track
per net in the channel above its row, and nets that span rows are joined by met4 spines. The
ports and the nets that benches probe (VB, VO, X, XG) are labelled in the top cell.

![Regulator layout](doc/erdr_regulator_layout.png)

![RDR driver layout](doc/rdr_driver_layout.png)

## Commands

| command | what it does |
|---|---|
| `make` | builds the gm/ID and delay tables, draws the two layouts, then runs the whole column at tt in both modes and prints its figures |
| `make model` | compiles the regulator's Verilog-A model into `build/erdr_regulator.osdi` (OpenVAF) |
| `make model-table` | writes `doc/model_table.rst`, the model bench's figures at every corner, and `doc/model_agreement.png`, from the last `make signoff` run |
| `make layout` | draws the regulator and the RDR driver into `build/gds/` (gdstk, with kit devices from Magic's generator) |
| `make test` | builds the tables, runs the measurement tests (pytest), draws the layouts, compiles the model, runs `signoff run` whole on `signoff/erdr_regulator.toml`, `signoff/rdr_driver.toml` and `signoff/logdrive.toml`, prints `signoff/pending` and repeats each verdict |
| `make plots` | reruns the fast reset and the log response at tt and redraws the two plots in `doc/` |
| `make noise` | runs the noise bench at tt and writes the ERDR and SN reset-level noise estimates to `doc/noise.rst` and `doc/erdr_noise.png` |
| `make layout-plots` | draws the two layout pictures in `doc/` with KLayout |
| `make datasheet-plots` | reruns the datasheet benches at tt (zout among them) and redraws the datasheet curves in `doc/` |
| `make datasheet-table` | writes `doc/datasheet_table.rst` from the last `make signoff` runs of the three configurations |
| `make compare` | runs every bench at every corner on the schematic and tabulates the worst corners against the last `make test` (outside CI, `doc/extracted_table.rst`) |
| `make crossings` | runs the regulator, driver and column benches once at the crossings of the ranges (outside CI, results in `doc/crossings.rst`) |
| `make records` | runs the column for 50 frames in each mode with random light on the regulator's model fitted at tt, and sweeps the model's PSRR and output impedance (outside CI, results in `doc/records.rst`) |

The project needs ngspice, OpenVAF, Magic, netgen and KLayout, the SKY130 PDK under `$PDK_ROOT`, Python 3
with numpy, pytest, matplotlib and gdstk, and `signoff`, the project's sign-off tool. Only a run
whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is listed in `signoff/pending` with its reason. `make test` runs three configurations, and each of
them is signed off only by its own SIGNOFF PASS.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, and the `column` and `logdrive` levels above them |
| `layout/` | one gdstk script for each drawn block |
| `model/` | the regulator's Verilog-A model, its characterisation and fit, and the model bench |
| `benches/` | ngspice testbenches, their shared harness and the Python post-scripts that measure the figures |
| `tools/` | the gm/ID and delay table generator, the plot scripts, the extracted-figure, datasheet and model tables, and the noise report |
| `tests/` | pytest for the measurement code, and the planted faults in `tests/cases/faults/` |
| `signoff/` | the three sign-off configurations, their locked limits and the pending list |
| `crossings/` | the configuration of the extra corners that `make crossings` uses |
| `records/` | the configuration, deck writer, reduction and page generator of `make records` |
| `doc/` | datasheet, model, design review, design notes, crossings, extracted figures, noise estimates, records, plots and layout pictures |
