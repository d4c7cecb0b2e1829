* bias_mirror: kit PMOS mirror from the VDD pin into IBIAS, its diode sunk by an ideal 1 uA
.subckt bias_mirror VDD IBIAS
iref pbias 0 dc 1u
xdiode pbias pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, so VDD ripple barely moves the copy
xout IBIAS pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xdiode, 1 uA into the NMOS diode at IBIAS
.ends bias_mirror
