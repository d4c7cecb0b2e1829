* reset_linear_fast: whole column in linear mode, fast resets
.include benches/harness.spice

* enable and mode
ven en_in 0 dc {vdd}
vmode mode_in 0 dc {vdd}

* reset timing
* Three 200 ns resets at a 20 us period. RDRX leads and trails RSTX by 10 ns as in
* lin-log mode, though linear mode holds RDR at VDD.
vrdrx rdrx_in 0 pwl(0 0 1u 0 1.001u {vdd} 1.221u {vdd} 1.222u 0
+ 21u 0 21.001u {vdd} 21.221u {vdd} 21.222u 0
+ 41u 0 41.001u {vdd} 41.221u {vdd} 41.222u 0)
vrstx rstx_in 0 pwl(0 0 1.01u 0 1.011u {vdd} 1.211u {vdd} 1.212u 0
+ 21.01u 0 21.011u {vdd} 21.211u {vdd} 21.212u 0
+ 41.01u 0 41.011u {vdd} 41.211u {vdd} 41.212u 0)

* row select
* Row 7 stays selected, so the column load draws its current and no select edge kicks an SN
* during the frame. Its pixel is the brightest, which gives the lowest COL.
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

* linear mode after a logarithmic start
* In linear mode at DC every SN floats below VSS, and the first soft reset from there stops
* ngspice at slow_cold. LOG therefore holds the pixels at their log levels until 0.5 us, which
* is also where a dark pixel settles after many soft resets.
let high = @vsupply[dc]
alter vlin dc = high
alter @vlog[pwl] = [ 0 $&high 0.5u $&high 0.501u 0 ]

save v(rdrx_in) v(rstx_in) v(vdd) v(xdut.rdr) v(xdut.rst) v(col)
+ v(sn0) v(sn1) v(sn2) v(sn3) v(sn4) v(sn5) v(sn6) v(sn7) i(vsupply)
tran 1n 42u 0 10n

let rdr = v(xdut.rdr)
let rst = v(xdut.rst)
let isupply = -i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata linear.txt rdrx_in rstx_in vdd rdr rst col sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 isupply
.endc
.end
