* erdr_dc: ERDR of the whole IP at DC, resets idle and held, both modes
.include benches/harness.spice

ven en_in 0 dc {vdd}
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
let high = @vsupply[dc]
let vref = @vvref[dc]

* fast mode, idle then held
op
alter vrdrx dc = high
alter vrstx dc = high
op

* low-power mode, held then idle
alter vmode dc = 0
op
alter vrdrx dc = 0
alter vrstx dc = 0
op

setplot const
let erdr_fast_idle = op1.v(erdr)
let erdr_fast_held = op2.v(erdr)
let erdr_lp_held = op3.v(erdr)
let erdr_lp_idle = op4.v(erdr)
print erdr_fast_idle erdr_fast_held erdr_lp_idle erdr_lp_held vref > erdr_dc.txt
.endc
.end
