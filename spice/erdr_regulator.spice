* erdr_regulator: 5T OTA and P-type FVF holding ERDR at VREF
.subckt erdr_regulator VDD VSS EN MODE IBIAS VREF ERDR BN

* enable and mode decode
xenb_n enb EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xenb_p enb EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter
xeni_n eni enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xeni_p eni enb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter
xmodeb_n modeb MODE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xmodeb_p modeb MODE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter
xmodei_n modei modeb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xmodei_p modei modeb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter

* bias reference
* The PMOS reference is scaled by MODE on the NMOS side, so BP moves between modes
* and every BP mirror keeps its ratio. Switching PMOS fingers instead kicked BP.
rbias IBIAS BN sky130_fd_pr__res_generic_m1 w=2 l=1 $ 0.06 Ohm link, IBIAS and BN are one node
xbn BN BN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA per column load finger
xref bpc BN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 0.4 uA, same L as xbn
xref_fast ref_fast BN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=14.4 l=2 ad=4.176 as=4.176 pd=29.38 ps=29.38 $ 3.6 uA more in fast mode
xref_switch bpc modei ref_fast VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drain switch, under 10 mV
xbp bp bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 uA/sq fast, table pfet L=0.5 1e-06 A/sq 1.115 V
xbpc bpc bpc bp VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xbp, gives the Is mirror one Vsg

* OTA tail
xtail tail bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5/4 of xbp, 5 uA fast and 0.5 uA LP

* OTA, ERDR on the output side
xpair_ref mirror VREF tail tail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 20 um2, 3-sigma ERDR offset 14 mV
xpair_fb VO ERDR tail tail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 20 um2, 3-sigma ERDR offset 14 mV
xmirror mirror mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 18 um2, 1.1 uA/sq keeps gm near the pair's
xmirror_out VO mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 18 um2, saturated down to VB 0.3 V

* OTA loop break
rbreak_vb VO VB sky130_fd_pr__res_generic_m1 w=2 l=1 $ 0.06 Ohm, Tian injection point
xcvb VB VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.5 pF, OTA crossover a fifth of the FVF's, 13x M1 Cgg

* follower
xm1 X VB ERDR ERDR sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.05 uA/sq, table pfet L=0.5 1e-07 A/sq 0.943 V gm/ID 17.1
xm1_fast x_fast VB ERDR ERDR sky130_fd_pr__pfet_g5v0d10v5 w=180 l=0.5 ad=52.2 as=52.2 pd=360.6 ps=360.6 $ 9x xm1 in its width bin
xm1_switch x_fast modei X VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drain switch, 60 mV of M1's 0.5 V

* follower sink Ib
xib X BN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA at xbn's 0.5 uA/sq, table nfet L=1 1e-06 A/sq 0.909 V
xib_fast ib_fast BN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 9x xib, switched with xm1_fast
xib_switch X modei ib_fast VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drain switch, 60 mV

* FVF loop break and compensation
* The 30 kOhm zero resistor is used in LP mode only. It lets X drop as soon as M1
* lets go, and it is shorted in fast mode, where gm2 times R would exceed 1.
rbreak_x X XG sky130_fd_pr__res_generic_m1 w=2 l=1 $ 0.06 Ohm, Tian injection point
xcx1 cx VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of 2.5 pF, FVF crossover gm2 / 2 pi C
xcx2 cx VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of 2.5 pF, FVF crossover gm2 / 2 pi C
xrc X cx VSS sky130_fd_pr__res_high_po w=0.35 l=29 $ 30 kOhm, zero near 2 MHz in LP mode
xrc_switch X modei cx VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.6 kOhm across xrc in fast mode

* shunt
xm2 ERDR XG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA at X 0.81 V, table nfet L=0.5 1e-06 A/sq 0.873 V
xm2_fast ERDR XG m2_fast VSS sky130_fd_pr__nfet_g5v0d10v5 w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ 9x xm2, X stays put across MODE
xm2_switch m2_fast modei VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ source switch, 2 mV at 18 uA

* cascoded source Is
* Ten copies of xbp rather than one wide device, because the PMOS Vth jumps between
* width bins and a 1:10 width ratio came out 25 % low.
xis0 is bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xbp, 4 uA fast
xis1 is bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xbp, 4 uA fast
xis2 is bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xbp, 4 uA fast
xis3 is bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xbp, 4 uA fast
xis4 is bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xbp, 4 uA fast
xis5 is bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xbp, 4 uA fast
xis6 is bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xbp, 4 uA fast
xis7 is bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xbp, 4 uA fast
xis8 is bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xbp, 4 uA fast
xis9 is bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xbp, 4 uA fast
xis_cascode ERDR bpc is VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.5 uA/sq like xbpc
xce ERDR VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF, the MIM limit on ERDR

* source boost, LP mode only
* The boost sinks a reference current through a copy of M2 on XG. When X falls and
* the copy lets go, the excess is mirrored up about 20 times from VDD into ERDR.
xboost_ref boost_ref bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.55 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.25 uA in LP mode
xboost_ref_switch boost_n modei boost_ref VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off in fast mode
xboost_sense boost_n XG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lets go 50 mV below the normal X
xboost_diode boost_n boost_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate for a fast onset
xboost_mirror boost_p boost_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 with xboost_diode
xboost_load boost_p boost_p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow bin, about 20:1 to xboost
xboost ERDR boost_p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ 14 uA into ERDR with X at its floor

* disable clamps
xclamp_bn BN enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, sinks IBIAS
xclamp_vb VB enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, no current to hold
xclamp_x X enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, no current to hold
xclamp_erdr ERDR enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, no current to hold
xclamp_bp bp eni VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, no current to hold
xclamp_bpc bpc eni VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, no current to hold
.ends erdr_regulator
