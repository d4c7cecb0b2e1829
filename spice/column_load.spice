* column_load: switched NMOS sink of the column line, 1 uA or 10 uA
.subckt column_load COL BN MODE VSS

* always-on finger
xsink0 COL BN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of the 4/2 bias diode, 0.25 uA/um, gm/ID 15.0 at 0.86 V, vdsat 88 mV (nfet_L2)

* fast-mode fingers
* The switch is placed on the drain side so that it does not degenerate the mirror.
* Its drop at 1 uA is a few mV, well inside the 0.25 V floor of COL. The fingers are
* 2/1 rather than copies of the 4/2 diode because each MODE edge moves their drains
* by the full COL level, and a quarter of the gate area puts about 8 fC on BN instead
* of 25 fC.
xswitch1 COL MODE TAP1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 uA/um, deep triode with MODE at VDD
xsink1 TAP1 BN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same squares as xsink0, table nfet L=1 and L=2 within 5 mV at 1e-07 A/sq
xswitch2 COL MODE TAP2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as xswitch1
xsink2 TAP2 BN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as xsink1
xswitch3 COL MODE TAP3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as xswitch1
xsink3 TAP3 BN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as xsink1
xswitch4 COL MODE TAP4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as xswitch1
xsink4 TAP4 BN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as xsink1
xswitch5 COL MODE TAP5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as xswitch1
xsink5 TAP5 BN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as xsink1
xswitch6 COL MODE TAP6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as xswitch1
xsink6 TAP6 BN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as xsink1
xswitch7 COL MODE TAP7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as xswitch1
xsink7 TAP7 BN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as xsink1
xswitch8 COL MODE TAP8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as xswitch1
xsink8 TAP8 BN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as xsink1
xswitch9 COL MODE TAP9 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as xswitch1
xsink9 TAP9 BN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as xsink1
.ends column_load
