* bright_pixel: one pixel at 10 uA through a 2 us reset, both modes
.include benches/harness.spice

ven en_in 0 dc {vdd}
vmode mode_in 0 dc {vdd}
vrdrx rdrx_in 0 pwl(0 0 1u 0 1.001u {vdd} 3.021u {vdd} 3.022u 0)
vrstx rstx_in 0 pwl(0 0 1.01u 0 1.011u {vdd} 3.011u {vdd} 3.012u 0)
vsel0 sel0_in 0 dc 0
vsel1 sel1_in 0 dc {vdd}
vsel2 sel2_in 0 dc 0
vsel3 sel3_in 0 dc 0
vsel4 sel4_in 0 dc 0
vsel5 sel5_in 0 dc 0
vsel6 sel6_in 0 dc 0
vsel7 sel7_in 0 dc 0

* highlight on row 0
iph0 sn0 0 dc 10u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(erdr) v(rstx_in)

tran 1n 6u 0 5n
wrdata bright_fast.txt erdr rstx_in

alter vmode dc = 0
tran 1n 6u 0 5n
wrdata bright_lp.txt erdr rstx_in
.endc
.end
