* erdr_regulator: 5T OTA and P-type FVF making ERDR from the 3.3 V rail
.subckt erdr_regulator VDD VSS EN MODE IBIAS VREF ERDR BN

* enable and mode decode
xenb_n enb EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenb_p enb EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xeni_n eni enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeni_p eni enb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmodeb_n modeb MODE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmodeb_p modeb MODE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmodei_n modei modeb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmodei_p modei modeb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias reference, 0.4 uA always and 3.6 uA more in fast mode
rbias IBIAS BN sky130_fd_pr__res_generic_m1 w=2 l=1
xbn BN BN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref bpc BN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78
xref_fast ref_fast BN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_switch bpc modei ref_fast VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp bp bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbpc bpc bpc bp VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* OTA tail
xtail tail bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* OTA
xpair_ref mirror VREF tail tail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpair_fb VO ERDR tail tail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmirror mirror mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmirror_out VO mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58

* OTA loop break
rbreak_vb VO VB sky130_fd_pr__res_generic_m1 w=2 l=1
xcvb VB VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* follower, one tenth always and nine tenths in fast mode
xm1 X VB ERDR ERDR sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm1_fast x_fast VB ERDR ERDR sky130_fd_pr__pfet_g5v0d10v5 w=180 l=0.5 ad=52.2 as=52.2 pd=360.6 ps=360.6
xm1_switch x_fast modei X VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* follower sink Ib, split like the follower
xib X BN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xib_fast ib_fast BN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=11.25 l=0.5 ad=3.263 as=3.263 pd=23.08 ps=23.08
xib_switch X modei ib_fast VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FVF loop break and compensation
rbreak_x X XG sky130_fd_pr__res_generic_m1 w=2 l=1
xcx1 cx VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcx2 cx VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xrc X cx VSS sky130_fd_pr__res_high_po w=0.35 l=29
xrc_switch X modei cx VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* shunt, split like the follower
xm2 ERDR XG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2_fast ERDR XG m2_fast VSS sky130_fd_pr__nfet_g5v0d10v5 w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58
xm2_switch m2_fast modei VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascoded source Is, ten copies of the reference diode
xis0 is bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xis1 is bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xis2 is bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xis3 is bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xis4 is bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xis5 is bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xis6 is bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xis7 is bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xis8 is bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xis9 is bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xis_cascode ERDR bpc is VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xce ERDR VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* source boost, low-power mode only
xboost_ref boost_ref bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost_ref_switch boost_n modei boost_ref VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xboost_sense boost_n XG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost_diode boost_n boost_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost_mirror boost_p boost_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost_load boost_p boost_p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost ERDR boost_p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6

* disable clamps
xclamp_bn BN enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp_vb VB enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp_x X enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp_erdr ERDR enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp_bp bp eni VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp_bpc bpc eni VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends erdr_regulator
