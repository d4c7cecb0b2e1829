* mode_change_fast: lin-log to linear, linear to logarithmic and back to lin-log, fast resets
.include benches/harness.spice

ven en_in 0 dc {vdd}
vmode mode_in 0 dc {vdd}

* reset timing, 200 ns resets every 20 us from 1 us
vrdrx rdrx_in 0 pulse(0 {vdd} 1u 1n 1n 220n 20u)
vrstx rstx_in 0 pulse(0 {vdd} 1.01u 1n 1n 200n 20u)

* row 7 stays selected, so no select edge kicks an SN
vsel0 sel0_in 0 dc 0
vsel1 sel1_in 0 dc 0
vsel2 sel2_in 0 dc 0
vsel3 sel3_in 0 dc 0
vsel4 sel4_in 0 dc 0
vsel5 sel5_in 0 dc 0
vsel6 sel6_in 0 dc 0
vsel7 sel7_in 0 dc {vdd}

* photocurrents, pixel 0 dark
iph1 sn1 0 dc 1p
iph2 sn2 0 dc 3.162p
iph3 sn3 0 dc 10p
iph4 sn4 0 dc 31.62p
iph5 sn5 0 dc 100p
iph6 sn6 0 dc 316.2p
iph7 sn7 0 dc 1n

.control
set num_threads=1
set numdgt=15

* mode pins
* Lin-log to 30 us, linear to 50 us, logarithmic to 76 us (both pins high until 55 us, where
* LOG must win), then lin-log again, 5 us before the reset at 81 us. The reset at 21 us is
* the settled reference.
let high = @vsupply[dc]
alter @vlin[pwl] = [ 0 0 30u 0 30.001u $&high 55u $&high 55.001u 0 ]
alter @vlog[pwl] = [ 0 0 50u 0 50.001u $&high 76u $&high 76.001u 0 ]

save v(rdrx_in) v(rstx_in) v(lin_in) v(log_in) v(erdr)
+ v(sn0) v(sn1) v(sn2) v(sn3) v(sn4) v(sn5) v(sn6) v(sn7)
tran 1n 82u 0 10n

set wr_singlescale
set wr_vecnames
wrdata mode_change.txt rdrx_in rstx_in lin_in log_in erdr sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7
.endc
.end
