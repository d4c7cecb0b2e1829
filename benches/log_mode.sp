* log_mode: whole column in logarithmic mode, DC response, line levels, supply and a light step
.include benches/harness.spice

ven en_in 0 dc {vdd}
vmode mode_in 0 dc {vdd}

* reset timing, fast widths
* The timing keeps running in logarithmic mode, and the lines must ignore it. The control
* block widens the pulses to low-power widths for the low-power run.
vrdrx rdrx_in 0 dc 0 pulse(0 {vdd} 1u 1n 1n 220n 20u)
vrstx rstx_in 0 dc 0 pulse(0 {vdd} 1.01u 1n 1n 200n 20u)

* row 3 is read, the others stay off
vsel0 sel0_in 0 dc 0
vsel1 sel1_in 0 dc 0
vsel2 sel2_in 0 dc 0
vsel3 sel3_in 0 dc {vdd}
vsel4 sel4_in 0 dc 0
vsel5 sel5_in 0 dc 0
vsel6 sel6_in 0 dc 0
vsel7 sel7_in 0 dc 0

* photocurrents, pixel 0 dark
* Row 3 carries 1 pA times 10^v(decade). The DC sweeps step the decade, and in the low-power
* run the light falls from 1 nA to 10 pA at 45 us.
iph1 sn1 0 dc 1p
iph2 sn2 0 dc 3.162p
vdecade decade 0 dc 3 pwl(0 3 45u 3 45.001u 1)
bph sn3 0 i = 1e-12 * pow(10, v(decade))
iph4 sn4 0 dc 31.62p
iph5 sn5 0 dc 100p
iph6 sn6 0 dc 316.2p
iph7 sn7 0 dc 1n

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
let high = @vsupply[dc]

* DC response, fast mode with both pins high, where LOG must win, then low-power mode with
* LOG alone
alter vlin dc = high
alter vlog dc = high
dc vdecade -0.2 3.2 0.05
let iph = 1e-12 * exp(v(decade) * ln(10))
let sn = v(sn3)
wrdata log_fast.txt iph col sn

alter vlin dc = 0
alter vmode dc = 0
dc vdecade -0.2 3.2 0.05
let iph = 1e-12 * exp(v(decade) * ln(10))
let sn = v(sn3)
wrdata log_lp.txt iph col sn

* a fast frame with both pins high
alter vlin dc = high
alter vmode dc = high
save v(rdrx_in) v(rstx_in) v(vdd) v(xdut.rdr) v(xdut.rst) v(col) v(sn3) v(decade) i(vsupply)
tran 1n 42u 0 10n
let rdr = v(xdut.rdr)
let rst = v(xdut.rst)
let sn = v(sn3)
let isupply = -i(vsupply)
wrdata frame_fast.txt rdrx_in rstx_in vdd rdr rst col sn isupply

* low-power frames with LOG alone, and the light step
alter vlin dc = 0
alter vmode dc = 0
alter @vrdrx[pulse] = [ 0 $&high 1u 1n 1n 2.02u 20u ]
alter @vrstx[pulse] = [ 0 $&high 1.01u 1n 1n 2u 20u ]
tran 1n 700u 0 100n
let rdr = v(xdut.rdr)
let rst = v(xdut.rst)
let sn = v(sn3)
let isupply = -i(vsupply)
wrdata frame_lp.txt rdrx_in rstx_in vdd rdr rst col sn isupply decade
.endc
.end
