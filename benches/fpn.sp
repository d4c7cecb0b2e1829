* fpn: pixel-to-pixel spread of COL with and without correlated double sampling
.include benches/harness.spice

ven en_in 0 dc {vdd}
vmode mode_in 0 dc {vdd}

* reset timing, 200 ns resets every 20 us
* The reset at 0.5 us starts from the DC point and only leads in. The 24 frames from
* 20.5 us are read, one row each.
vrdrx rdrx_in 0 dc 0 pulse(0 {vdd} 0.5u 1n 1n 220n 20u)
vrstx rstx_in 0 dc 0 pulse(0 {vdd} 0.51u 1n 1n 200n 20u)

* row select, one row a frame
* Each row is selected from 205 ns before its frame's reset to 200 ns before the next one,
* so every pixel is read at the same instants of its own frame and no select edge falls
* between its two samples.
vsel0 sel0_in 0 dc 0 pulse(0 {vdd} 20.295u 1n 1n 20.004u 160u)
vsel1 sel1_in 0 dc 0 pulse(0 {vdd} 40.295u 1n 1n 20.004u 160u)
vsel2 sel2_in 0 dc 0 pulse(0 {vdd} 60.295u 1n 1n 20.004u 160u)
vsel3 sel3_in 0 dc 0 pulse(0 {vdd} 80.295u 1n 1n 20.004u 160u)
vsel4 sel4_in 0 dc 0 pulse(0 {vdd} 100.295u 1n 1n 20.004u 160u)
vsel5 sel5_in 0 dc 0 pulse(0 {vdd} 120.295u 1n 1n 20.004u 160u)
vsel6 sel6_in 0 dc 0 pulse(0 {vdd} 140.295u 1n 1n 20.004u 160u)
vsel7 sel7_in 0 dc 0 pulse(0 {vdd} 160.295u 1n 1n 20.004u 160u)

* photocurrents, every pixel at 1 pA times 10^v(light)
* The light steps from 10 pA to 100 pA and to 1 nA inside the resets of frames 8 and 16.
vlight light 0 dc 1 pwl(0 1 180.6u 1 180.601u 2 340.6u 2 340.601u 3)
bph0 sn0 0 i = 1e-12 * pow(10, v(light))
bph1 sn1 0 i = 1e-12 * pow(10, v(light))
bph2 sn2 0 i = 1e-12 * pow(10, v(light))
bph3 sn3 0 i = 1e-12 * pow(10, v(light))
bph4 sn4 0 i = 1e-12 * pow(10, v(light))
bph5 sn5 0 i = 1e-12 * pow(10, v(light))
bph6 sn6 0 i = 1e-12 * pow(10, v(light))
bph7 sn7 0 i = 1e-12 * pow(10, v(light))

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
let high = @vsupply[dc]

* logarithmic mode, each row in turn at DC
alter vlog dc = high
foreach row 0 1 2 3 4 5 6 7
  alter vsel$row dc = high
  dc vlight 1 3 1
  wrdata log_row{$row}.txt light col
  alter vsel$row dc = 0
end

* lin-log mode
alter vlog dc = 0
save v(rdrx_in) v(rstx_in) v(col) v(light)
+ v(sel0_in) v(sel1_in) v(sel2_in) v(sel3_in) v(sel4_in) v(sel5_in) v(sel6_in) v(sel7_in)
tran 1n 501u 0 50n
let sel0 = v(sel0_in)
let sel1 = v(sel1_in)
let sel2 = v(sel2_in)
let sel3 = v(sel3_in)
let sel4 = v(sel4_in)
let sel5 = v(sel5_in)
let sel6 = v(sel6_in)
let sel7 = v(sel7_in)
wrdata frames.txt rdrx_in rstx_in col light sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
.endc
.end
