* rdr_driver: reset-drain line driver, VDD or ERDR, held at VDD in linear and logarithmic mode
.subckt rdr_driver VDD VSS RDRX LIN LOG ERDR RDR

* mode decode, LINLOG high in lin-log mode only
xlinp LINLOG_STACK LIN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static, only the mode pins move it
xlogp LINLOG LOG LINLOG_STACK VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static, only the mode pins move it
xlinn LINLOG LIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xlogn LINLOG LOG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static

* input gate, RDRX passed in lin-log mode
* RDRX drives the device next to the output, so the stack's inner node is already low when it rises.
xinputp INVERTED RDRX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; tabulated 1/2.5 inverter, 0.17 ns into 22 fF (inverter_delay)
xinputn INVERTED RDRX INPUT_STACK VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stack of two at twice the inverter's 1 um, same pull-down
xholdn INPUT_STACK LINLOG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stack of two at twice the inverter's 1 um, same pull-down
xholdp INVERTED LINLOG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, only a mode change uses it, and its drain loads INVERTED

* pull-up gate, fast rise and slow fall
xpullgatep PULLUP_GATE INVERTED VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pull-up off within 0.25 ns, ahead of the pass gate
xpullgaten PULLUP_GATE INVERTED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, pull-up back on only after the pass has let go

* pass gate, fast fall and slow rise
xpassgatep PASS_GATE INVERTED VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.05 l=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 ; weak, pass on only after the pull-up is off, sized with the pass
xpassgaten PASS_GATE INVERTED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; pass off ahead of the pull-up, sized with the pass

* output stage
* Break-before-make leaves RDR floating for a few hundred ps on each edge. Gate coupling
* kicks it up to 0.4 V above VDD as it starts to fall and 0.25 V below ERDR as it starts to rise.
xpullup RDR PULLUP_GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 105 uA/um at 3.3 V (pfet_L0.5), RDR rises in 0.5 ns
* hold pull-up
* In linear mode each soft reset charges the sense nodes from RDR within a few ns, and the
* 2 um pull-up alone let RDR sag 42 to 50 mV. Four more fingers hold it within 4.9 to 7.4 mV.
xholdup0 RDR LINLOG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; with the pull-up 18 um, RDR within 7.4 mV of VDD in linear mode at every corner
xholdup1 RDR LINLOG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same as xholdup0
xholdup2 RDR LINLOG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same as xholdup0
xholdup3 RDR LINLOG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same as xholdup0
xpass RDR PASS_GATE ERDR VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; about 0.5 kOhm at tt and 1 kOhm at fs, 3.0 V, 85 C, so a 10 uA pixel drops under 10 mV between ERDR and RDR
.ends rdr_driver
