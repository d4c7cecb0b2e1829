* startup: ERDR from a DC point with EN low (VB, X and ERDR clamped), EN rising, both modes
.include benches/harness.spice

ven en_in 0 pwl(0 0 1u 0 1.001u {vdd})
vmode mode_in 0 dc {vdd}
vrdrx rdrx_in 0 dc 0
vrstx rstx_in 0 dc 0
vsel0 sel0_in 0 dc {vdd}
vsel1 sel1_in 0 dc 0
vsel2 sel2_in 0 dc 0
vsel3 sel3_in 0 dc 0
vsel4 sel4_in 0 dc 0
vsel5 sel5_in 0 dc 0
vsel6 sel6_in 0 dc 0
vsel7 sel7_in 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(en_in) v(erdr) v(vref) v(xdut.xreg.vb)

tran 1n 21u 0 10n
let vb = v(xdut.xreg.vb)
wrdata startup_fast.txt en_in erdr vref vb

alter vmode dc = 0
tran 1n 21u 0 10n
let vb = v(xdut.xreg.vb)
wrdata startup_lp.txt en_in erdr vref vb
.endc
.end
