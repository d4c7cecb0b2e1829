* noise: ERDR and SN0 noise estimates from .noise, column held in reset, fast and low-power mode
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

* AC probes on the ERDR and SN0 pins, no DC current
iprobe_erdr 0 erdr dc 0 ac 0
iprobe_sn0 0 sn0 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Keep ngspice's default sparse solver here, because KLU breaks .noise.
* Densities in V^2/Hz and totals in V^2, so that a device with negative noise keeps its sign
* instead of turning the square root into NaN.
set sqrnoise

* fast mode (MODE high), then low-power mode
foreach mode fast lp
  * ERDR density
  alter vsupply ac = 1
  noise v(erdr) vsupply dec 20 100 10g
  setplot previous
  let erdr_psd = onoise_spectrum
  wrdata erdr_{$mode}.txt erdr_psd

  * ERDR contributions by device over the reported band
  noise v(erdr) vsupply dec 20 1k 100meg 1
  print all > devices_erdr_{$mode}.txt

  * SN0 density and contributions by device
  noise v(sn0) vsupply dec 20 1k 10g 1
  print all > devices_sn_{$mode}.txt
  setplot previous
  let sn_psd = onoise_spectrum
  wrdata sn_{$mode}.txt sn_psd

  * reset path from ERDR to SN0
  alter vsupply ac = 0
  alter iprobe_erdr ac = 1
  ac dec 20 1k 10g
  let transfer = v(sn0) / v(erdr)
  let transfer_re = real(transfer)
  let transfer_im = imag(transfer)
  wrdata path_{$mode}.txt transfer_re transfer_im
  alter iprobe_erdr ac = 0

  * admittance of SN0
  alter iprobe_sn0 ac = 1
  ac dec 20 1k 10g
  let admittance = 1 / v(sn0)
  let admittance_re = real(admittance)
  let admittance_im = imag(admittance)
  wrdata node_{$mode}.txt admittance_re admittance_im
  alter iprobe_sn0 ac = 0

  * low-power mode for the second pass
  alter vmode dc = 0
end
.endc
.end
