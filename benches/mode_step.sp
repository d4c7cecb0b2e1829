* mode_step: MODE stepped both ways 1 us before a reset
.include benches/harness.spice

ven en_in 0 dc {vdd}

* fast, then low-power from 10 us, then fast again from 30 us
vmode mode_in 0 pwl(0 {vdd} 10u {vdd} 10.001u 0 30u 0 30.001u {vdd})

* a fast reset, a low-power reset 1 us after the first MODE edge, a fast one 1 us after the second
vrdrx rdrx_in 0 pwl(0 0 1u 0 1.001u {vdd} 1.221u {vdd} 1.222u 0
+ 11u 0 11.001u {vdd} 13.021u {vdd} 13.022u 0
+ 31u 0 31.001u {vdd} 31.221u {vdd} 31.222u 0)
vrstx rstx_in 0 pwl(0 0 1.01u 0 1.011u {vdd} 1.211u {vdd} 1.212u 0
+ 11.01u 0 11.011u {vdd} 13.011u {vdd} 13.012u 0
+ 31.01u 0 31.011u {vdd} 31.211u {vdd} 31.212u 0)

vsel0 sel0_in 0 dc {vdd}
vsel1 sel1_in 0 dc 0
vsel2 sel2_in 0 dc 0
vsel3 sel3_in 0 dc 0
vsel4 sel4_in 0 dc 0
vsel5 sel5_in 0 dc 0
vsel6 sel6_in 0 dc 0
vsel7 sel7_in 0 dc 0

iph1 sn1 0 dc 1p
iph2 sn2 0 dc 3.162p
iph3 sn3 0 dc 10p
iph4 sn4 0 dc 31.62p
iph5 sn5 0 dc 100p
iph6 sn6 0 dc 316.2p
iph7 sn7 0 dc 1n

.control
set num_threads=1
save v(mode_in) v(erdr) v(rdrx_in)
tran 1n 40u 0 10n
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata mode_step.txt mode_in erdr rdrx_in
.endc
.end
