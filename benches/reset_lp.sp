* reset_lp: whole column through the real drivers and regulator, low-power mode
.include benches/harness.spice

* enable and mode
ven en_in 0 dc {vdd}
vmode mode_in 0 dc 0

* reset timing
* Three 2 us resets at a 20 us period (the first from the DC point), then a 20 us long
* reset in a period of its own. RDRX leads and trails RSTX by 10 ns.
vrdrx rdrx_in 0 pwl(0 0 1u 0 1.001u {vdd} 3.021u {vdd} 3.022u 0
+ 21u 0 21.001u {vdd} 23.021u {vdd} 23.022u 0
+ 41u 0 41.001u {vdd} 43.021u {vdd} 43.022u 0
+ 61u 0 61.001u {vdd} 81.021u {vdd} 81.022u 0)
vrstx rstx_in 0 pwl(0 0 1.01u 0 1.011u {vdd} 3.011u {vdd} 3.012u 0
+ 21.01u 0 21.011u {vdd} 23.011u {vdd} 23.012u 0
+ 41.01u 0 41.011u {vdd} 43.011u {vdd} 43.012u 0
+ 61.01u 0 61.011u {vdd} 81.011u {vdd} 81.012u 0)

* row select, 2.5 us slots with 5 ns overlap
* Each select edge leaves its own charge on SN, so the two rows with a special history go to the
* brightest pixels, whose light outweighs it: row 7 is selected through the reset and row 6 at
* the read.
vsel7 sel7_in 0 pulse(0 {vdd} 0.9u 1n 1n 2.505u 20u)
vsel0 sel0_in 0 pulse(0 {vdd} 3.4u 1n 1n 2.505u 20u)
vsel1 sel1_in 0 pulse(0 {vdd} 5.9u 1n 1n 2.505u 20u)
vsel2 sel2_in 0 pulse(0 {vdd} 8.4u 1n 1n 2.505u 20u)
vsel3 sel3_in 0 pulse(0 {vdd} 10.9u 1n 1n 2.505u 20u)
vsel4 sel4_in 0 pulse(0 {vdd} 13.4u 1n 1n 2.505u 20u)
vsel5 sel5_in 0 pulse(0 {vdd} 15.9u 1n 1n 2.505u 20u)
vsel6 sel6_in 0 pulse(0 {vdd} 18.4u 1n 1n 2.505u 20u)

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
* wrdata prints 9 digits by default, so time points about 1e-14 s apart can print as one
* instant and stop the post-script. numdgt=15 gives 16 digits.
set numdgt=15
save v(rdrx_in) v(rstx_in) v(vdd) v(vref_in) v(xdut.rdr) v(xdut.rst) v(erdr) v(erst) v(col)
+ v(sn0) v(sn1) v(sn2) v(sn3) v(sn4) v(sn5) v(sn6) v(sn7)
+ v(sel0_in) v(sel1_in) v(sel2_in) v(sel3_in) v(sel4_in) v(sel5_in) v(sel6_in) v(sel7_in)
+ i(vsupply)
tran 1n 101.1u 0 10n

* raw data for the post-script
let vref = v(vref_in)
let rdr = v(xdut.rdr)
let rst = v(xdut.rst)
let sel0 = v(sel0_in)
let sel1 = v(sel1_in)
let sel2 = v(sel2_in)
let sel3 = v(sel3_in)
let sel4 = v(sel4_in)
let sel5 = v(sel5_in)
let sel6 = v(sel6_in)
let sel7 = v(sel7_in)
let isupply = -i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata reset.txt rdrx_in rstx_in vdd vref rdr rst erdr erst col sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 isupply
.endc
.end
