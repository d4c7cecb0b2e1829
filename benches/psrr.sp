* psrr: ripple at the VDD pin to ERDR, fast mode, reset held so the whole column loads ERDR
.include benches/harness.spice

ven en_in 0 dc {vdd}
vmode mode_in 0 dc {vdd}
vrdrx rdrx_in 0 dc {vdd}
vrstx rstx_in 0 dc {vdd}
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
alter vsupply ac = 1
ac dec 20 1 100meg
let erdr_mag = mag(v(erdr))
let vdd_mag = mag(v(vdd))
set wr_singlescale
set wr_vecnames
wrdata psrr.txt erdr_mag vdd_mag
.endc
.end
