* regulator_dc: ERDR of the regulator alone at DC, both modes
.include benches/bias_mirror.spice

* supply through 100 ohm
vsupply supply 0 dc {vdd}
rsupply supply vdd 100

* bias and reference
xbias vdd ibias bias_mirror
vvref vref_in 0 dc 1.4
rvref vref_in vref 10k

* logic pins through 1 kohm
ven en_in 0 dc {vdd}
ren en_in en 1k
vmode mode_in 0 dc {vdd}
rmode mode_in mode 1k

* lin-log mode
vlin lin 0 dc 0
vlog log 0 dc 0

* no reset on the regulator alone
vrdrx rdrx 0 dc 0

xdut vdd 0 en mode lin log ibias vref rdrx erdr bn erdr_regulator

.control
set num_threads=1
let vref = @vvref[dc]

* fast mode, then low-power mode
op
alter vmode dc = 0
op

setplot const
let erdr_fast = op1.v(erdr)
let erdr_lp = op2.v(erdr)
print erdr_fast erdr_lp vref > regulator_dc.txt
.endc
.end
