* rst_driver: reset-gate line driver, VDD or ERST
.subckt rst_driver VDD VSS RSTX LIN LOG ERST RST

* input inverter and buffer
xinputp INVERTED RSTX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; same as the RDR input inverter
xinputn INVERTED RSTX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as the RDR input inverter
xbufferp BUFFERED INVERTED VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; tabulated 1/2.5 inverter
xbuffern BUFFERED INVERTED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; tabulated 1/2.5 inverter

* pull-up gate, fast rise and slow fall
xpullgatep PULLUP_GATE BUFFERED VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as the RDR pull-up gate
xpullgaten PULLUP_GATE BUFFERED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; same as the RDR pull-up gate

* pass gate, fast rise and slow fall
* Both output devices are PMOS, so the pull-up gate needs the opposite phase and sits one
* stage later. The slow edge here must cover that stage, which l=1 did not at ff (0.1 ns overlap).
xpassgatep PASS_GATE INVERTED VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pass off ahead of the pull-up
xpassgaten PASS_GATE INVERTED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, pass on only after the pull-up is off

* output stage
xpullup RST PULLUP_GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as the RDR pull-up, so the two lines track
xpass RST PASS_GATE ERST VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 66 uA/um at 2.5 V (pfet_L0.5), the least gate drive it sees
.ends rst_driver
