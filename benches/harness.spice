* logdrive testbench harness: supply, references, pin resistors, photodiodes and loads
.include spice/column.spice
.include spice/logdrive.spice
.include benches/bias_mirror.spice

* supply through 100 ohm
vsupply supply 0 dc {vdd}
rsupply supply vdd 100

* bias and references
* IBIAS comes from a PMOS mirror on the VDD pin, so that supply ripple and start-up reach
* the bias path and both of its legs count in the supply current.
xbias vdd ibias bias_mirror
vvref vref_in 0 dc 1.4
rvref vref_in vref 10k
verst erst_in 0 dc 2.5
rerst erst_in erst 1k
cerst erst 0 10p

* logic pins through 1 kohm
ren en_in en 1k
rmode mode_in mode 1k
rlin lin_in lin 1k
rlog log_in log 1k

* lin-log mode unless a bench alters these
vlin lin_in 0 dc 0
vlog log_in 0 dc 0
rrdrx rdrx_in rdrx 1k
rrstx rstx_in rstx 1k
rsel0 sel0_in sel0 1k
rsel1 sel1_in sel1 1k
rsel2 sel2_in sel2 1k
rsel3 sel3_in sel3 1k
rsel4 sel4_in sel4 1k
rsel5 sel5_in sel5 1k
rsel6 sel6_in sel6 1k
rsel7 sel7_in sel7 1k

* photodiodes, 61 um2 n-diffusion in p-well
xpd0 0 sn0 sky130_fd_pr__diode_pw2nd_05v5 area=61 perim=38.5
xpd1 0 sn1 sky130_fd_pr__diode_pw2nd_05v5 area=61 perim=38.5
xpd2 0 sn2 sky130_fd_pr__diode_pw2nd_05v5 area=61 perim=38.5
xpd3 0 sn3 sky130_fd_pr__diode_pw2nd_05v5 area=61 perim=38.5
xpd4 0 sn4 sky130_fd_pr__diode_pw2nd_05v5 area=61 perim=38.5
xpd5 0 sn5 sky130_fd_pr__diode_pw2nd_05v5 area=61 perim=38.5
xpd6 0 sn6 sky130_fd_pr__diode_pw2nd_05v5 area=61 perim=38.5
xpd7 0 sn7 sky130_fd_pr__diode_pw2nd_05v5 area=61 perim=38.5

* next stage on COL
ccol col 0 1p

xdut vdd 0 en mode lin log ibias vref erst rdrx rstx
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 erdr col
+ sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 logdrive
