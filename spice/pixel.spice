* pixel: 3T linear-logarithmic pixel, photodiode on SN outside
.subckt pixel VDD VSS RDR RST SEL SN COL

* reset
xreset RDR RST SN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; small, its junction and overlap load SN and the log slope does not depend on its size

* source follower and row select
xfollower VDD SN FOLLOWER VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2.5 uA/um at 10 uA, gm/ID 13.4 at 0.89 V (nfet_L0.5), so COL keeps 0.3 V at ss and -20 C
xselect FOLLOWER SEL COL VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; triode switch, 10 uA/um at 10 uA, drops 25 mV at ss and -20 C
.ends pixel
