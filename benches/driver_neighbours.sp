* driver_neighbours: the RDR driver between the regulator's and the RST driver's schematics, fast mode
.include spice/pixel.spice
.include spice/column.spice
.include spice/column_load.spice
.include spice/erdr_regulator.spice
.include spice/rst_driver.spice
.include benches/bias_mirror.spice

* supply through 100 ohm
vsupply supply 0 dc {vdd}
rsupply supply vdd 100

* bias and references, as in the reset benches
xbias vdd ibias bias_mirror
vvref vref_in 0 dc 1.4
rvref vref_in vref 10k
verst erst_in 0 dc 2.5
rerst erst_in erst 1k
cerst erst 0 10p

* logic pins through 1 kohm, fast lin-log mode
ven en_in 0 dc {vdd}
ren en_in en 1k
vmode mode_in 0 dc {vdd}
rmode mode_in mode 1k
vlin lin_in 0 dc 0
rlin lin_in lin 1k
vlog log_in 0 dc 0
rlog log_in log 1k

* reset timing
* Three 200 ns resets at a 20 us period, the first from the DC point. RDRX leads and
* trails RSTX by 10 ns.
vrdrx rdrx_in 0 pwl(0 0 1u 0 1.001u {vdd} 1.221u {vdd} 1.222u 0
+ 21u 0 21.001u {vdd} 21.221u {vdd} 21.222u 0
+ 41u 0 41.001u {vdd} 41.221u {vdd} 41.222u 0)
rrdrx rdrx_in rdrx 1k
vrstx rstx_in 0 pwl(0 0 1.01u 0 1.011u {vdd} 1.211u {vdd} 1.212u 0
+ 21.01u 0 21.011u {vdd} 21.211u {vdd} 21.212u 0
+ 41.01u 0 41.011u {vdd} 41.211u {vdd} 41.212u 0)
rrstx rstx_in rstx 1k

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

* the driver's supply and ERDR pins through zero-volt sources, for their charge per edge
vpin_vdd vdd drv_vdd dc 0
vpin_erdr erdr drv_erdr dc 0

xdut drv_vdd 0 rdrx lin log drv_erdr rdr rdr_driver
xreg vdd 0 en mode lin log ibias vref rdrx erdr bn erdr_regulator
xrst vdd 0 rstx lin log erst rst rst_driver
xcol vdd 0 rdr rst col sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 column
xload col bn mode 0 column_load
ccol col 0 1p

* output stage copies
* The extracted driver's devices lose their schematic names, so the pull-up and pass currents
* are read from copies of the two devices, each driven by the driver's own terminal voltages
* through unity followers. The copies load nothing, and post_driver_neighbours.py checks their
* sizes against the netlist that ran. Both [id] read positive towards ERDR (VDD to RDR in the
* pull-up, RDR to ERDR in the pass).
ecopy_vdd copy_vdd 0 drv_vdd 0 1
ecopy_rdr copy_rdr 0 rdr 0 1
ecopy_erdr copy_erdr 0 drv_erdr 0 1
ecopy_pullup_gate copy_pullup_gate 0 xdut.pullup_gate 0 1
ecopy_pass_gate copy_pass_gate 0 xdut.pass_gate 0 1
xpullup_copy copy_rdr copy_pullup_gate copy_vdd copy_vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the driver's xpullup
xpass_copy copy_rdr copy_pass_gate copy_erdr 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ the driver's xpass

.control
set num_threads=1
* wrdata prints 9 digits by default, too few for sub-picosecond steps at the edges
set numdgt=15
save v(rdrx) v(rstx) v(vdd) v(rdr) v(erdr) v(copy_pullup_gate) v(copy_pass_gate) i(vpin_vdd) i(vpin_erdr)
+ @m.xpullup_copy.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xpass_copy.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 1n 41.5u 0 10n

* raw data for the post-script
let vdd_current = i(vpin_vdd)
let erdr_current = i(vpin_erdr)
let pullup_current = @m.xpullup_copy.msky130_fd_pr__pfet_g5v0d10v5[id]
let pass_current = @m.xpass_copy.msky130_fd_pr__nfet_g5v0d10v5[id]
set wr_singlescale
set wr_vecnames
let pullup_gate = v(copy_pullup_gate)
let pass_gate = v(copy_pass_gate)
wrdata driver_neighbours.txt rdrx rstx vdd rdr erdr pullup_gate pass_gate vdd_current erdr_current
+ pullup_current pass_current
.endc
.end
