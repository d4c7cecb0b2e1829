* driver_edge: the RDR driver alone into the column, 200 ns resets
.include spice/pixel.spice
.include spice/column.spice
.include spice/column_load.spice

* supply through 100 ohm
vsupply supply 0 dc {vdd}
rsupply supply vdd 100

* ERDR from an ideal 1.4 V source, with the regulator's output capacitance at the pin
verdr erdr_in 0 dc 1.4
rerdr erdr_in erdr 100
cerdr erdr 0 0.3p

* reset timing
* Three 200 ns resets at a 20 us period, the first from the DC point. RDRX leads and
* trails RST by 10 ns, and RST swings from ERST (2.5 V) to VDD through 1 kohm.
vrdrx rdrx_in 0 pwl(0 0 1u 0 1.001u {vdd} 1.221u {vdd} 1.222u 0
+ 21u 0 21.001u {vdd} 21.221u {vdd} 21.222u 0
+ 41u 0 41.001u {vdd} 41.221u {vdd} 41.222u 0)
rrdrx rdrx_in rdrx 1k
vrst rst_in 0 pwl(0 2.5 1.01u 2.5 1.011u {vdd} 1.211u {vdd} 1.212u 2.5
+ 21.01u 2.5 21.011u {vdd} 21.211u {vdd} 21.212u 2.5
+ 41.01u 2.5 41.011u {vdd} 41.211u {vdd} 41.212u 2.5)
rrst rst_in rst 1k

* row select, 2.5 us slots with 5 ns overlap
* Row 0 starts selected, so that the column load always has a follower to pull on.
vsel0 sel0_in 0 pulse({vdd} 0 2.505u 1n 1n 17.494u 20u)
vsel1 sel1_in 0 pulse(0 {vdd} 2.5u 1n 1n 2.505u 20u)
vsel2 sel2_in 0 pulse(0 {vdd} 5u 1n 1n 2.505u 20u)
vsel3 sel3_in 0 pulse(0 {vdd} 7.5u 1n 1n 2.505u 20u)
vsel4 sel4_in 0 pulse(0 {vdd} 10u 1n 1n 2.505u 20u)
vsel5 sel5_in 0 pulse(0 {vdd} 12.5u 1n 1n 2.505u 20u)
vsel6 sel6_in 0 pulse(0 {vdd} 15u 1n 1n 2.505u 20u)
vsel7 sel7_in 0 pulse(0 {vdd} 17.5u 1n 1n 2.505u 20u)
rsel0 sel0_in sel0 1k
rsel1 sel1_in sel1 1k
rsel2 sel2_in sel2 1k
rsel3 sel3_in sel3 1k
rsel4 sel4_in sel4 1k
rsel5 sel5_in sel5 1k
rsel6 sel6_in sel6 1k
rsel7 sel7_in sel7 1k

* column load in fast mode, its BN from a bench diode like the regulator's, and the next stage
ibn vdd bn dc 1u
xbn bn bn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the regulator's xbn, 1 uA per load finger
xload col bn vdd 0 column_load
ccol col 0 1p

* photodiodes and photocurrents, pixel 0 dark
xpd0 0 sn0 sky130_fd_pr__diode_pw2nd_05v5 area=61 perim=38.5
xpd1 0 sn1 sky130_fd_pr__diode_pw2nd_05v5 area=61 perim=38.5
xpd2 0 sn2 sky130_fd_pr__diode_pw2nd_05v5 area=61 perim=38.5
xpd3 0 sn3 sky130_fd_pr__diode_pw2nd_05v5 area=61 perim=38.5
xpd4 0 sn4 sky130_fd_pr__diode_pw2nd_05v5 area=61 perim=38.5
xpd5 0 sn5 sky130_fd_pr__diode_pw2nd_05v5 area=61 perim=38.5
xpd6 0 sn6 sky130_fd_pr__diode_pw2nd_05v5 area=61 perim=38.5
xpd7 0 sn7 sky130_fd_pr__diode_pw2nd_05v5 area=61 perim=38.5
iph1 sn1 0 dc 1p
iph2 sn2 0 dc 3.162p
iph3 sn3 0 dc 10p
iph4 sn4 0 dc 31.62p
iph5 sn5 0 dc 100p
iph6 sn6 0 dc 316.2p
iph7 sn7 0 dc 1n

* lin-log mode
vlin lin 0 dc 0
vlog log 0 dc 0

xdut vdd 0 rdrx lin log erdr rdr rdr_driver
xcol vdd 0 rdr rst col sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 column

.control
set num_threads=1
save v(rdrx_in) v(rst_in) v(rdr) v(erdr)
tran 1n 41.5u 0 10n

set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata driver_edge.txt rdrx_in rst_in rdr erdr
.endc
.end
