* highlight: one pixel from dark to 100 uA through a 2 us reset, both modes
.include benches/harness.spice

ven en_in 0 dc {vdd}
vmode mode_in 0 dc {vdd}
vrdrx rdrx_in 0 pwl(0 0 1u 0 1.001u {vdd} 3.021u {vdd} 3.022u 0)
vrstx rstx_in 0 pwl(0 0 1.01u 0 1.011u {vdd} 3.011u {vdd} 3.012u 0)
vsel0 sel0_in 0 dc 0
vsel1 sel1_in 0 dc {vdd}
vsel2 sel2_in 0 dc 0
vsel3 sel3_in 0 dc 0
vsel4 sel4_in 0 dc 0
vsel5 sel5_in 0 dc 0
vsel6 sel6_in 0 dc 0
vsel7 sel7_in 0 dc 0

* highlight on row 0, the other rows dark
iph0 sn0 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(erdr) v(rstx_in) v(sn1) v(sn2) v(sn3) v(sn4) v(sn5) v(sn6) v(sn7)
let mode_fast = @vsupply[dc]
let mode_lp = 0
let light_0 = 0
let light_1 = 1e-6
let light_3 = 3e-6
let light_10 = 10e-6
let light_30 = 30e-6
let light_100 = 100e-6

* The dark run is the reference for the others. At 30 uA and above the pixel draws more than
* the timed source gives, ERDR and every SN fall below VSS, and the floating follower nodes of
* the unselected rows then stop ngspice on a too-small timestep. Those runs take gear
* integration, a looser charge tolerance and a 10 GOhm shunt on every node. The 10 uA run is
* repeated with the same settings, so the post-script can show what they move.
foreach mode fast lp
  alter vmode dc = mode_{$mode}
  option chgtol=1e-14
  option method=trap
  option rshunt=1e30
  foreach light 0 1 3 10
    alter iph0 dc = light_{$light}
    tran 1n 6u 0 5n
    wrdata bright_{$mode}_{$light}ua.txt erdr rstx_in sn1 sn2 sn3 sn4 sn5 sn6 sn7
  end
  option chgtol=1e-12
  option method=gear
  option rshunt=1e10
  alter iph0 dc = light_10
  tran 1n 6u 0 5n
  wrdata loose_{$mode}_10ua.txt erdr rstx_in sn1 sn2 sn3 sn4 sn5 sn6 sn7
  foreach light 30 100
    alter iph0 dc = light_{$light}
    tran 1n 6u 0 5n
    wrdata bright_{$mode}_{$light}ua.txt erdr rstx_in sn1 sn2 sn3 sn4 sn5 sn6 sn7
  end
end
.endc
.end
