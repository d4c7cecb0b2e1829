* log_response: DC sweep of one pixel's photocurrent with resets idle, and the dark level
.include benches/harness.spice

ven en_in 0 dc {vdd}
vmode mode_in 0 dc {vdd}
vrdrx rdrx_in 0 dc 0
vrstx rstx_in 0 dc 0
vsel0 sel0_in 0 dc 0
vsel1 sel1_in 0 dc 0
vsel2 sel2_in 0 dc 0
vsel3 sel3_in 0 dc {vdd}
vsel4 sel4_in 0 dc 0
vsel5 sel5_in 0 dc 0
vsel6 sel6_in 0 dc 0
vsel7 sel7_in 0 dc 0

* photocurrent of row 3, 1 pA times 10^v(decade)
vdecade decade 0 dc 0
bph sn3 0 i = 1e-12 * pow(10, v(decade))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

dc vdecade -0.2 3.2 0.05
let iph = 1e-12 * exp(v(decade) * ln(10))
let sn = v(sn3)
wrdata log.txt iph col sn

* no light, junction leakage only
alter vdecade dc = -30
op
let dark_col = v(col)
let dark_sn = v(sn3)
print dark_col dark_sn > dark.txt
.endc
.end
