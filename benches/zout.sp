* zout: ERDR output impedance of the whole column, reset held, both modes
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

* 1 A into ERDR, so v(erdr) reads in ohms
izout 0 erdr dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let mode_fast = @vsupply[dc]
let mode_lp = 0

foreach mode fast lp
  alter vmode dc = mode_{$mode}
  ac dec 20 1 1g
  let zmag = mag(v(erdr))
  let zphase = cph(v(erdr)) * 180 / pi
  wrdata zout_{$mode}.txt zmag zphase
end
.endc
.end
