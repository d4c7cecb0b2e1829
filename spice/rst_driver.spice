* rst_driver: reset-gate line driver, VDD or ERST, VSS in linear mode, held at VDD in logarithmic mode
.subckt rst_driver VDD VSS RSTX LIN LOG ERST RST

* LIN inverted
xlinp LIN_INVERTED LIN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static, only the mode pins move it
xlinn LIN_INVERTED LIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static

* input gate and buffer, LOG holds INVERTED low
* RSTX drives the device next to the output, so the stack's inner node is already high when it falls.
xlogp INPUT_STACK LOG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; stack of two at twice the inverter's 2.5 um, same pull-up
xinputp INVERTED RSTX INPUT_STACK VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; stack of two at twice the inverter's 2.5 um, same pull-up
xinputn INVERTED RSTX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as the RDR input inverter
xlogn INVERTED LOG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, only a mode change uses it
xbufferp BUFFERED INVERTED VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; tabulated 1/2.5 inverter
xbuffern BUFFERED INVERTED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; tabulated 1/2.5 inverter

* pull-up gate, fast rise and slow fall
xpullgatep PULLUP_GATE BUFFERED VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as the RDR pull-up gate
xpullgaten PULLUP_GATE BUFFERED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; same as the RDR pull-up gate

* pass gate, fast rise and slow fall, held high in linear mode
* Both output devices are PMOS, so the pull-up gate needs the opposite phase and sits one
* stage later. The slow edge here must cover that stage, which l=1 did not at ff (0.1 ns overlap).
xpassgatep PASS_GATE INVERTED VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pass off ahead of the pull-up
xpassgatelinp PASS_GATE LIN_INVERTED VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pass off fast on entering linear mode
xpassgaten PASS_GATE INVERTED PASS_STACK VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, pass on only after the pull-up is off
xpassgatelinn PASS_STACK LIN_INVERTED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about twenty times the weak device's w/l, so that one still sets the edge

* pull-down gate, fast fall and slow rise, low outside linear mode
* The pull-down needs its gate only 0.8 V up to conduct while the pull-up lets go near 2.5 V,
* so the rise is made much slower than the pull-up gate's. The weak device takes the static
* LIN_INVERTED, which keeps the load on BUFFERED small, and sits next to the output, so the
* stack node cannot dump its charge onto PULLDOWN_GATE.
xpulldowngatep PULLDOWN_STACK BUFFERED VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, eight times the weak device's w/l
xpulldowngatelinp PULLDOWN_GATE LIN_INVERTED PULLDOWN_STACK VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, pull-down on only after the pull-up is off
xpulldowngaten PULLDOWN_GATE BUFFERED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pull-down off ahead of the pull-up, which turns on after only 0.8 V
xpulldowngatelinn PULLDOWN_GATE LIN_INVERTED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pull-down off fast on leaving linear mode

* output stage
xpullup RST PULLUP_GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as the RDR pull-up, so the two lines track
xpass RST PASS_GATE ERST VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 66 uA/um at 2.5 V (pfet_L0.5), the least gate drive it sees
xpulldown RST PULLDOWN_GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives about like the 2 um PMOS pull-up, RST reaches VSS in 0.5 ns (10 to 90 %, tt), paced by its gate
.ends rst_driver
