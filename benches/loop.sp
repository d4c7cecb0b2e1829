* loop: each regulator loop broken in turn by Tian's method, no load, full column load and a bright pixel, both modes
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

* a bright pixel, on in the bright case only
iph0 sn0 0 dc 0

* injection at both breaks
* A floating AC current across a break resistor is a series voltage injection of i R, and a
* current into its forward side is the shunt injection. Both are zero at DC.
iseries_fvf xdut.xreg.x xdut.xreg.xg dc 0 ac 0
ishunt_fvf 0 xdut.xreg.xg dc 0 ac 0
iseries_ota xdut.xreg.vo xdut.xreg.vb dc 0 ac 0
ishunt_ota 0 xdut.xreg.vb dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let mode_fast = @vsupply[dc]
let mode_lp = 0
let reset_full = @vsupply[dc]
let reset_noload = 0
let reset_bright = @vsupply[dc]
let light_full = 0
let light_noload = 0
let light_bright = 10e-6

* Break resistances as simulated, temperature and corner included. A DC current forced across
* each break has no other path, so the drop over it gives its resistance. Node names survive
* extraction where device names do not.
alter iseries_fvf dc = 1m
alter iseries_ota dc = 1m
op
setplot const
let r_fvf = (op1.v(xdut.xreg.xg) - op1.v(xdut.xreg.x)) / 1m
let r_ota = (op1.v(xdut.xreg.vb) - op1.v(xdut.xreg.vo)) / 1m
print r_fvf r_ota
alter iseries_fvf dc = 0
alter iseries_ota dc = 0

* no load is reset idle, full load is reset held with every SN on ERDR, and bright is the
* same with one pixel at 10 uA, where the timed source conducts
foreach mode fast lp
  alter vmode dc = mode_{$mode}
  foreach load noload full bright
    alter vrdrx dc = reset_{$load}
    alter vrstx dc = reset_{$load}
    alter iph0 dc = light_{$load}

    * FVF loop, return side x, forward side xg
    alter iseries_fvf acmag = 1
    ac dec 20 100 1g
    let tv = -v(xdut.xreg.x) / v(xdut.xreg.xg)
    set voltage_plot = $curplot
    alter iseries_fvf acmag = 0
    alter ishunt_fvf acmag = 1
    ac dec 20 100 1g
    let ireturn = (v(xdut.xreg.xg) - v(xdut.xreg.x)) / const.r_fvf
    let ti = ireturn / (1 - ireturn)
    let tv = {$voltage_plot}.tv
    let t = (tv * ti - 1) / (tv + ti + 2)
    alter ishunt_fvf acmag = 0
    let tmag = mag(t)
    let tphase = cph(t) * 180 / pi
    wrdata loop_{$mode}_{$load}_fvf.txt tmag tphase

    * OTA loop, return side vo, forward side vb
    alter iseries_ota acmag = 1
    ac dec 20 100 1g
    let tv = -v(xdut.xreg.vo) / v(xdut.xreg.vb)
    set voltage_plot = $curplot
    alter iseries_ota acmag = 0
    alter ishunt_ota acmag = 1
    ac dec 20 100 1g
    let ireturn = (v(xdut.xreg.vb) - v(xdut.xreg.vo)) / const.r_ota
    let ti = ireturn / (1 - ireturn)
    let tv = {$voltage_plot}.tv
    let t = (tv * ti - 1) / (tv + ti + 2)
    alter ishunt_ota acmag = 0
    let tmag = mag(t)
    let tphase = cph(t) * 180 / pi
    wrdata loop_{$mode}_{$load}_ota.txt tmag tphase
  end
end
.endc
.end
