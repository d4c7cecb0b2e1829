# Logdrive

Logdrive is reset-drain actuation IP for one linear-logarithmic 3T-APS column on SKY130, built
entirely from g5v0d10v5 devices. A capless flipped-voltage-follower (FVF) regulator makes the
reset-drain low level ERDR (1.4 V) from the 3.3 V rail. The RDR driver switches the shared reset
drain between VDD and ERDR, and the RST driver switches the shared reset gate between VDD and ERST
(2.5 V, a pin). During a reset every sense node (SN) of the column is pulled down to ERDR. Between
resets the reset transistor works as the subthreshold load of a logarithmic pixel.

The regulator also takes RDRX. While a reset is on it sources 12 uA more into ERDR, so one pixel
imaging the sun (10 uA through its reset transistor) no longer pulls ERDR, and with it every SN of
the column, down. After RDRX falls that current ramps off over about two microseconds, so the
shunt is not left sinking it at the end of a dark reset.

```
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
```

MODE = 1 selects fast mode (200 ns resets, for video line rates) and MODE = 0 low-power mode
(2 us resets, for stills). Both run at a 20 us period. EN = 0 turns every bias off, clamps VB, X,
ERDR and BN to VSS and ties the regulator's other internal nodes to a rail.

## Operating modes

The pixel has three operating modes, set by the levels on its reset drain and reset gate. Two pins,
LIN and LOG, select the mode on chip, and g5v0d10v5 gates inside the regulator and the two drivers
decode them, as they decode MODE and EN. Every combination is defined, and LOG wins over LIN:

| LIN | LOG | mode | RDR | RST | regulator |
|---|---|---|---|---|---|
| 0 | 0 | lin-log | VDD, ERDR while RDRX is high | ERST, VDD while RSTX is high | on |
| 1 | 0 | linear | VDD always | VSS, VDD while RSTX is high | off, BN kept for the column load |
| 0 | 1 | logarithmic | VDD always | VDD always | off, BN kept for the column load |
| 1 | 1 | logarithmic | VDD always | VDD always | off, BN kept for the column load |

Lin-log mode is the one described above, and a result that names no other mode is measured in it.
In linear mode RSTX soft-resets every SN towards VDD less a threshold, and SN then integrates its
photocurrent down through the frame. In logarithmic mode the reset transistor is a load all the
time, so SN follows its log level continuously and RDRX and RSTX do not move RDR or RST. RDRX
does not move RDR in linear mode either.

While the regulator is off its bias, OTA and FVF draw nothing, its reference leg is switched out,
and VB, X and ERDR are clamped to VSS as with EN low. While RDRX is high, though, the timed source's
ramp diode conducts from VDD to VSS, with EN low as well. BN stays alive, so the column load keeps
its current in every mode, and MODE still sets that current. EN = 0 turns every bias off in every
mode. A change back into lin-log mode (LIN and LOG both low) starts the regulator from the same off
state as EN rising, so the first lin-log reset must wait for the regulator's start-up, 5 us as after
EN (`doc/datasheet.rst`).

At tt the column draws 12.0 uA (fast) and 3.48 uA (low-power) in linear mode and 12.2 and 3.48 uA
in logarithmic mode, against the project's 13.5 and 4.5 uA, and the first lin-log reset 5 us after
the return from logarithmic mode ends within 1.3 mV of a settled one (make test, 2026-12-25). With
30 mismatch samples at tt the pixels' spread at the end of the frame is 11.4 mV in lin-log mode,
and 0.12 mV once the sample just after the reset is subtracted (`doc/datasheet.rst`).

![Linear-mode response at tt](doc/linear_response_tt.png)

![Logarithmic-mode response at tt](doc/log_mode_tt.png)

The two plots are drawn by `tools/mode_plots.py` from `signoff sim` runs of reset_linear_fast,
reset_linear_lp and log_mode at tt on 2026-12-25 (regulator and RDR driver extracted), and
`doc/datasheet.rst` describes them.

## Pins

The pins are those of the `logdrive` subcircuit, in its order.

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V | rail and ground of every block |
| EN | in | 3.3 V CMOS | enable of the regulator and of the column load |
| MODE | in | 3.3 V CMOS | 1 fast, 0 low-power |
| LIN | in | 3.3 V CMOS | 1 selects linear mode while LOG is 0 |
| LOG | in | 3.3 V CMOS | 1 selects logarithmic mode |
| IBIAS | in | 1 uA into the pin | bias reference, sunk by an NMOS diode in the regulator |
| VREF | in | 1.4 V | reference of ERDR |
| ERST | in | 2.5 V | low level of RST in lin-log mode |
| RDRX | in | 3.3 V CMOS | reset-drain timing, active high, lin-log mode |
| RSTX | in | 3.3 V CMOS | reset-gate timing, active high, lin-log and linear mode |
| SEL0 to SEL7 | in | 3.3 V CMOS | row select, active high |
| ERDR | out | 1.4 V, VSS while the regulator is off | regulator output, for test and a later array |
| COL | out | 0.25 to 1.3 V in lin-log mode | column output of the selected row |
| SN0 to SN7 | analog | | sense nodes, where the photodiodes attach |

## Results

The regulator and the RDR driver are simulated from Magic's extraction of their layouts
(capacitance only), and the RST driver, the pixels and the column load from their schematics with
estimated wire loads. The table below is generated, not typed. After `make test` (`signoff run` on
`signoff/logdrive.toml`, `signoff/erdr_regulator.toml` and `signoff/rdr_driver.toml`),
`make readme-table` runs `tools/readme_table.py`, which reads the three runs' `values.csv`
(`build/signoff/logdrive/spec`, `build/signoff/erdr_regulator/spec` and
`build/signoff/rdr_driver/spec`) and the limits of the three configurations and rewrites the lines
between the two marker comments. Every figure therefore comes from the last `make test` run before
the commit that changed the table, simulated in ngspice on that netlist. The corners are tt (3.3 V
behind 100 ohm, 27 C), slow_cold (ss, 3.0 V, -20 C, high R and C) and fast_hot (ff, 3.6 V, 85 C, low
R and C). The worst column gives the corner nearest the limit, for a mismatch row the lowest mean -
3 sigma and the highest mean + 3 sigma, and for a stated row the range over the corners. A figure
outside its limit is marked missed. `doc/extracted.rst` sets each worst figure beside the
schematic's.

<!-- results table: generated by tools/readme_table.py (make readme-table), edit the script, not the table -->
| row | at tt | worst corner | limit | bench |
|---|---|---|---|---|
| SN reset level, fast / low-power | 1.4035 / 1.4013 V | 1.4073 / 1.4045 V (slow_cold) | 1.36 to 1.44 V | reset_fast, reset_lp |
| ERDR at DC, fast / low-power | 1.4036 / 1.4013 V | 1.4077 / 1.4044 V (slow_cold) | 1.36 to 1.44 V | erdr_dc |
| ERDR, mean +/- 3 sigma of 30 mismatch samples, fast | 1.3908 to 1.4160 V | 1.3890 (fast_hot) to 1.4203 V (slow_cold) | 1.36 to 1.44 V | erdr_dc |
| ERDR, mean +/- 3 sigma of 30 mismatch samples, low-power | 1.3885 to 1.4136 V | 1.3864 (fast_hot) to 1.4168 V (slow_cold) | 1.36 to 1.44 V | erdr_dc |
| ERDR of the regulator alone, worse mode, mean +/- 3 sigma of 30 samples | 1.3860 to 1.4193 V | 1.3830 (fast_hot) to 1.4243 V (slow_cold) | 1.36 to 1.44 V | regulator_dc |
| RDR against ERDR at the end of a 200 ns reset, driver alone | 0.082 mV | 0.11 mV (fast_hot) | at most 10 mV | driver_edge |
| SN error at the end of the reset, fast / low-power | 0.52 / 0.016 mV | 0.78 / 0.13 mV (slow_cold) | at most 10 mV | reset_fast, reset_lp |
| ERDR recovery after an RDR edge, fast / low-power | 19 / 203 ns | 32 ns (fast_hot) / 203 ns (tt) | at most 200 ns / at most 2000 ns | reset_fast, reset_lp |
| PSRR at DC, fast | 63.6 dB | 57.0 dB (slow_cold) | at least 40 dB | psrr |
| PSRR at 1 MHz, fast | 40.5 dB | 39.9 dB (slow_cold) | at least 20 dB, at least 30 dB (stretch) | psrr |
| phase margin, worst loop and load, fast / low-power | 84.6 / 85.5 deg | 81.5 / 79.2 deg (fast_hot) | at least 45 deg | loop |
| start-up to 2%, fast / low-power | 1.66 / 1.96 us | 2.07 / 2.45 us (slow_cold) | at most 5 us | startup |
| start-up to 2%, worse mode (design margin) | 1.96 us | 2.45 us (slow_cold) | at most 3 us | startup |
| supply current, fast / low-power | 36.1 / 7.86 uA | typical corner only | at most 100 uA / at most 10 uA | reset_fast, reset_lp |
| shortest guard between RDR and RST, fast / low-power | 8.55 / 8.56 ns | 7.75 / 7.74 ns (slow_cold) | at least 5 ns | reset_fast, reset_lp |
| lowest COL while the supply is averaged, fast / low-power | 0.434 / 0.564 V | 0.358 / 0.457 V (slow_cold) | at least 0.25 V | reset_fast, reset_lp |
| COL monotonic from 1 pA to 1 nA | yes | yes at every corner | yes (stretch) | log_response |
| log-region slope of COL, 100 pA to 1 nA | -81.1 mV/decade | -84.9 (fast_hot) to -67.7 mV/decade (slow_cold) | stated (stretch) | log_response |
| dark SN step from 1 pA to 10 pA, share of Ut ln10 | 1.56 (missed) | typical corner only | 0.8 to 1.2 | log_response |
| ERDR excursion after a MODE change | 22.2 mV | 36.2 mV (fast_hot) | at most 40 mV (stretch) | mode_step |
| lowest ERDR with a 10 uA pixel in a reset, worse mode | 1.3863 V | 1.3744 V (fast_hot) | at least 1.36 V | bright_pixel |
| dark pixels' SN with a 10 uA pixel in the reset, against a dark reset, worse mode | 4.53 mV | 6.98 mV (slow_cold) | at most 10 mV | bright_pixel |
| ERDR peak to peak in that reset after its first 100 ns, worse mode | 8.67 mV | 8.67 mV (tt) | at most 20 mV | bright_pixel |
| supply current against the budget, fast / low-power | 36.1 / 7.86 uA | typical corner only | at most 45 uA / at most 8 uA | reset_fast, reset_lp |
| low-power supply current at every corner | 7.86 uA | 8.55 uA (fast_hot) | at most 10 uA | reset_lp |
| ERDR recovery against the design margin, fast / low-power | 19 / 203 ns | 32 ns (fast_hot) / 203 ns (tt) | at most 100 ns / at most 1000 ns | reset_fast, reset_lp |
| Verilog-A model against the transistors on ERDR recovery | 27.8 % (missed) | 41.1 % (fast_hot, missed) | at most 20 % | model |
| model on column conditions outside its fit, worst recovery error | 44.9 % (missed) | 48.3 % (slow_cold, missed) | at most 20 % | model |
| model against the transistors on the lowest ERDR of the bright reset | 7.35 mV | 10 mV (slow_cold) | at most 10 mV | model |
<!-- end of the generated results table -->

The SN step in the dark is not Ut ln10 on this kit, because the g5v0d10v5 model's subthreshold
slope factor is larger than its body effect accounts for. IBIAS comes from a PMOS mirror of
the VDD pin in every bench, and its reference leg counts in the supply current.

In-frame response. Both reset benches read every SN at one instant in the frame before the long
reset, 60.70 us into the run, which is the latest instant that lies at least 100 ns clear of every
select edge. A SEL edge kicks its own pixel's SN by 20 to 30 mV, and each row's select history leaves
its own offset of up to 3 mV on SN, so the two rows with a special history carry the two brightest
pixels: row 7 (1 nA) is selected through the reset and row 6 (316 pA) at the read. The readings below
are the sn_read_v figures of reset_fast and reset_lp at tt, with the regulator and the RDR driver
extracted, copied by hand from the bench logs of a `make test` run, because no row holds them and
`values.csv` does not carry them.

| pixel | photocurrent | SN, fast | SN, low-power |
|---|---|---|---|
| 0 | dark | 1.8277 V | 1.8224 V |
| 1 | 1 pA | 1.8273 V | 1.8220 V |
| 2 | 3.16 pA | 1.8266 V | 1.8213 V |
| 3 | 10 pA | 1.8251 V | 1.8199 V |
| 4 | 31.6 pA | 1.8210 V | 1.8160 V |
| 5 | 100 pA | 1.8097 V | 1.8054 V |
| 6 | 316 pA | 1.7565 V | 1.7603 V |
| 7 | 1 nA | 1.7287 V | 1.7288 V |

SN falls with light from pixel to pixel in both modes. Below about 0.3 nA a pixel does not reach its
log level within a 20 us frame, so the in-frame reading is nearly linear in light (0.42 mV for 1 pA
in fast mode). Pixel 6 reads about 30 mV lower than its light alone would give, because its row is
selected at the read. COL is read 200 ns before the end of each row's own slot, so each row has
integrated for a different time since the reset and the col_read_v figures are not compared across
rows. The log response proper is a DC property and is given by the log_response bench and the plot
below.

![Fast-mode reset at tt](doc/reset_fast_tt.png)

![DC log response at tt](doc/log_response_tt.png)

The column holds 221 transistors: 143 in the regulator, 14 and 21 in the RDR and RST drivers, 3 in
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
source steps, with the supply pin's current), and the model bench then runs both reset benches,
the bright-pixel and MODE-step benches and the zout and psrr benches with the transistors and with
the model. In the make test run of 2026-12-25 on the fifth release's circuit the worst recovery
edge differs by 27.8 % at tt, 14.7 % at slow_cold and 41.1 % at fast_hot against the
specification's 20 %, so model_recovery is open: every fast-mode edge agrees within 14.7 %, and
the misses are low-power rising edges. Zout and PSRR agree within 2.37 dB (`doc/model.rst`,
`doc/model_agreement.png`, `doc/design_notes.rst`).
`make records` runs the long records on the model, outside CI (`doc/records.rst`).

The IP has no synthesised logic. MODE, EN, LIN and LOG are decoded by transistor gates inside the
blocks, so there is no logic testbench, no logic fault and no OpenROAD flow. `doc/datasheet.rst` is the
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
| erdr_regulator | 205.1 x 140.0 um | 28711 um2 | 1449 fF | 143 MOSFETs, 9 MIM, 1 poly resistor, 3 met1 links |
| rdr_driver | 36.1 x 24.2 um | 873 um2 | 85.6 fF | 18 MOSFETs |

Sizes, areas and wiring capacitance (the sum of the extraction's capacitors) are from the make test
run of 2026-12-25.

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
| `make deps` | installs the Python packages in `requirements.txt` with pip (the first step of `make` and `make test`) |
| `make` | builds the gm/ID and delay tables, draws the two layouts, then runs the whole column at tt in both modes and prints its figures |
| `make model` | compiles the regulator's Verilog-A model into `build/erdr_regulator.osdi` (OpenVAF) |
| `make model-table` | writes `doc/model_table.rst`, the model bench's figures at every corner, and `doc/model_agreement.png`, from the last `make signoff` run |
| `make layout` | draws the regulator and the RDR driver into `build/gds/` (gdstk, with kit devices from Magic's generator) |
| `make test` | builds the tables, runs the measurement tests (pytest), draws the layouts, compiles the model, runs `signoff run` whole on `signoff/erdr_regulator.toml`, `signoff/rdr_driver.toml` and `signoff/logdrive.toml`, prints `signoff/pending` and repeats each verdict |
| `make plots` | reruns the fast reset and the log response at tt and redraws the two plots in `doc/` |
| `make noise` | runs the noise bench at tt and writes the ERDR and SN reset-level noise estimates to `doc/noise.rst` and `doc/erdr_noise.png` |
| `make layout-plots` | draws the two layout pictures in `doc/` with KLayout |
| `make datasheet-plots` | reruns the datasheet benches at tt (zout among them) and redraws the datasheet curves in `doc/` |
| `make readme-table` | rewrites the results table in this README from the last `make test` run (`tools/readme_table.py`) |
| `make datasheet-table` | writes `doc/datasheet_table.rst` from the last `make signoff` runs of the three configurations |
| `make compare` | runs every bench at every corner on the schematic and tabulates the worst corners against the last `make test` (outside CI, `doc/extracted_table.rst`) |
| `make crossings` | runs the regulator, driver and column benches once at the crossings of the ranges (outside CI); `make crossings-table` then writes their table into `doc/crossings.rst` |
| `make highlight` | sweeps one pixel from 1 to 100 uA through a reset at the three corners and prints the highlight limit (outside CI, because its brightest runs can stop ngspice) |
| `make supply-branches` | writes `doc/supply_branches.rst`, the supply current of each branch at tt from the reset transients on the schematics |
| `make records` | runs the column for 50 frames in each mode with random light on the regulator's model fitted at tt, and sweeps the model's PSRR and output impedance (outside CI, results in `doc/records.rst`) |

The project needs ngspice, OpenVAF, Magic, netgen and KLayout, the SKY130 PDK under `$PDK_ROOT`, Python
3.11 or later with pip, and `signoff`, the project's sign-off tool. The Python packages (numpy,
matplotlib, gdstk and pytest) are listed in `requirements.txt`. The install step is `make deps`, which
runs `python3 -m pip install -r requirements.txt`, and `make` and `make test` run it first, so on a
fresh machine those two commands install what they use. Only a run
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
