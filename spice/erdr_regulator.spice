* erdr_regulator: 5T OTA and P-type FVF holding ERDR at VREF, with a source timed by RDRX
.subckt erdr_regulator VDD VSS EN MODE LIN LOG IBIAS VREF RDRX ERDR BN

* enable decode
xenb_n enb EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xenb_p enb EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter

* operating mode decode
* The regulator runs in lin-log mode alone (LIN and LOG low). Outside it everything but BN
* is off, and BN keeps biasing the column load, so its clamp alone stays on EN.
xon_pa on_a LIN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR3 series, static signal
xon_pb on_b LOG on_a VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR3 series
xon_pc on enb on_b VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR3 series
xon_na on LIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xon_nb on LOG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xon_nc on enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xoff_n off on VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xoff_p off on VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter

* mode decode
* The Is switches sit on modeb, one stage ahead of the Ib switches on modei in both
* directions. Going into fast mode M2 sinks the early surplus, and going out the short
* deficit offsets what xkick couples into ERDR. lowpower is a sharp late copy of modeb
* that moves VB together with Ib.
xmodeb_n modeb MODE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, light load
xmodeb_p modeb MODE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter, light load
xmodei_n modei modeb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4x minimum, edge under 0.3 ns into the NMOS switches
xmodei_p modei modeb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4x minimum, edge under 0.3 ns into the NMOS switches
xlowpower_n lowpower modei VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4x minimum, edge under 0.3 ns into xkick
xlowpower_p lowpower modei VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4x minimum, edge under 0.3 ns into xkick

* reset decode
xrdrxb_n rdrxb RDRX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xrdrxb_p rdrxb RDRX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter
xrdrxi_n rdrxi rdrxb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x minimum, discharges the ramp within 2 ns
xrdrxi_p rdrxi rdrxb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x minimum

* start-up timer
* The low-power tail and the reference leg run at their start-up size until the timer
* node reaches the inverter's threshold, 3.2 to 3.5 us after EN, when ERDR has settled.
* Ending it at 2.7 us put the step inside the start-up window at slow_cold. It is reset while
* the regulator is off, so a change into lin-log mode starts up as EN does.
xtimer_charge timer bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, a fraction of xbp's 0.5 uA
xtimer_reset timer off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, empties the timer while the regulator is off
xtimer_cap timer VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 55 fF beside about 35 fF of wiring
xboot_n boot timer VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xboot_p boot timer VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter
xbootb_n bootb boot VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xbootb_p bootb boot VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter

* bias reference
* BP and BPC stay at one level in both modes, and MODE switches PMOS fingers at their
* drains instead. A scaled reference made Is trail Ib by the 20 ns that BP needs to
* settle. The few fC that each switched group puts on its bias line are left to the
* bypasses, because cancelling them moved the MODE step by under 3 mV.
rbias IBIAS BN sky130_fd_pr__res_generic_m1 w=2 l=1 $ 0.06 Ohm link, IBIAS and BN are one node
xbn BN BN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA per column load finger
xref ref_leg BN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of xbn, 0.5 uA, so every unit on bp is 0.5 uA
xref_boot ref_leg BN ref_boot VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xref, doubles the leg while bp charges at start-up
xref_switch bpc on ref_leg VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drain switch, the leg draws nothing while the regulator is off
xref_boot_switch ref_boot boot VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ source switch, off once the timer has run
xbypass_bn BN VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF, takes the charge of the column load and Ib fingers at a MODE edge
xbypass_bp bp VDD sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF, to VDD like every BP gate
xbp bp bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.25 uA/sq, the unit of every PMOS source
xbpc bpc bpc bp VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp, gives the Is cascode one Vsg

* OTA tail
xtail tail bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp, 0.5 uA in both modes
xtail_fast0 tail_fast bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp, 4 uA more in fast mode and at start-up
xtail_fast1 tail_fast bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xtail_fast2 tail_fast bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xtail_fast3 tail_fast bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xtail_fast4 tail_fast bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xtail_fast5 tail_fast bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xtail_fast6 tail_fast bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xtail_fast7 tail_fast bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xtail_switch tail modeb tail_fast VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drain switch, 10 mV
xtail_boot tail bootb tail_fast VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drain switch while the timer runs

* OTA, ERDR on the output side
xpair_ref mirror VREF tail tail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 20 um2, 3-sigma ERDR offset 14 mV
xpair_fb VO ERDR tail tail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 20 um2, 3-sigma ERDR offset 14 mV
xmirror mirror mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 18 um2, 1.1 uA/sq keeps gm near the pair's
xmirror_out VO mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 18 um2, saturated down to VB 0.3 V

* OTA loop break
rbreak_vb VO VB sky130_fd_pr__res_generic_m1 w=2 l=1 $ 0.06 Ohm, Tian injection point
xcvb VB VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.5 pF, OTA crossover a fifth of the FVF's, 13x M1 Cgg

* follower
* M1 keeps its full width in both modes, because switching its drain dumped the drain
* node into ERDR. Its Vsg falls by about 120 mV when Ib drops tenfold, and xkick lifts
* VB by the same step at the MODE edge, so the slow LP OTA has little left to correct.
xm1 X VB ERDR ERDR sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 ad=58 as=58 pd=400.6 ps=400.6 $ 0.04 uA/sq fast, table pfet L=0.5 1e-07 A/sq 0.943 V gm/ID 17.1
xkick VB lowpower sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 76 fF, VB step of one decade of M1 current with the extracted wiring on VB

* follower sink Ib
xib X BN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1.5 uA at xbn's 0.5 uA/sq, l=2 like xbn so that the ratio holds at sf
xib_fast ib_fast BN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=54 l=2 ad=15.66 as=15.66 pd=108.58 ps=108.58 $ 9x xib, switched with xm2_fast
xib_switch X modei ib_fast VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drain switch, 60 mV

* FVF loop break and compensation
* The 30 kOhm zero resistor is used in LP mode only. It lets X drop as soon as M1
* lets go, and it is shorted in fast mode, where gm2 times R would exceed 1.
rbreak_x X XG sky130_fd_pr__res_generic_m1 w=2 l=1 $ 0.06 Ohm, Tian injection point
* Half of cx is switched out in LP mode. With all 2.5 pF there, X took 300 ns to follow
* a bright reset's dump and ERDR swung 30 mV, and with 1.25 pF in fast mode too ERDR
* rang 50 mV below its level after a fast reset's dump.
xcx1 cx VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF, FVF crossover gm2 / 2 pi C
xcx2 cx2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF more in fast mode
xcx_switch cx modei cx2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.6 kOhm, like xrc_switch
xrc X cx VSS sky130_fd_pr__res_high_po w=0.35 l=29 $ 30 kOhm, zero near 2 MHz in LP mode
xrc_switch X modei cx VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.6 kOhm across xrc in fast mode

* shunt
xm2 ERDR XG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA at X 0.75 V, table nfet L=0.5 1e-06 A/sq 0.873 V
xm2_fast ERDR XG m2_fast VSS sky130_fd_pr__nfet_g5v0d10v5 w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ 9x xm2, X stays put across MODE
xm2_switch m2_fast modei VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ source switch, about 2 mV at 4.5 uA, narrow so that its gate edge keeps m2_fast above VSS

* cascoded source Is
* Copies of xbp rather than wide devices, because the PMOS Vth jumps between width
* bins and a 1:10 width ratio came out 25 % low.
xis0 is bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp, 2 uA in LP mode
xis1 is bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xis2 is bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xis3 is bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xis_fast0 is_fast bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp, 18 uA more in fast mode
xis_fast1 is_fast bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xis_fast2 is_fast bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xis_fast3 is_fast bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xis_fast4 is_fast bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xis_fast5 is_fast bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xis_fast6 is_fast bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xis_fast7 is_fast bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xis_fast8 is_fast bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xis_fast9 is_fast bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xis_fast10 is_fast bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xis_fast11 is_fast bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xis_fast12 is_fast bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xis_fast13 is_fast bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xis_fast14 is_fast bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xis_fast15 is_fast bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xis_fast16 is_fast bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xis_fast17 is_fast bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xis_fast18 is_fast bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xis_fast19 is_fast bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xis_fast20 is_fast bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xis_fast21 is_fast bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xis_fast22 is_fast bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xis_fast23 is_fast bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xis_fast24 is_fast bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xis_fast25 is_fast bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xis_fast26 is_fast bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xis_fast27 is_fast bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xis_fast28 is_fast bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xis_fast29 is_fast bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xis_fast30 is_fast bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xis_fast31 is_fast bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xis_fast32 is_fast bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xis_fast33 is_fast bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xis_fast34 is_fast bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xis_fast35 is_fast bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xis_switch is modeb is_fast VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drain switch, 0.1 V at 18 uA, small to keep its channel charge out of ERDR
xis_cascode ERDR bpc is VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.25 uA/sq in fast mode, like xbpc
xce ERDR VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF, the MIM limit on ERDR

* timed source
* Any load on ERDR comes through a reset transistor, so 12 uA more is sourced while RDRX
* is high. This replaces the passive boost, which could give 10 uA within a few ns only
* from a standing current of several uA. The 24 units stay on bp and are switched at their
* drains, because releasing and reconnecting their gates would kick bp. At the end of a
* reset M2 is still sinking that current and only Ib pulls X down, so the switch lets go
* slowly: its gate mirrors a weak diode that charges the ramp node, and the current falls
* roughly as 1/t over a few hundred ns.
xit0 it bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp, 12 uA while RDRX is high
xit1 it bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xit2 it bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xit3 it bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xit4 it bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xit5 it bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xit6 it bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xit7 it bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xit8 it bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xit9 it bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xit10 it bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xit11 it bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xit12 it bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xit13 it bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xit14 it bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xit15 it bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xit16 it bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xit17 it bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xit18 it bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xit19 it bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xit20 it bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xit21 it bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xit22 it bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xit23 it bp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbp
xit_switch is ramp it VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drain switch, its gate is the ramp
xramp_on ramp rdrxi VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch on within 2 ns of RDRX
xramp_release ramp_src rdrxi VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ releases the diode once RDRX falls
xramp_diode ramp ramp ramp_src VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1:75 to xit_switch, sets the decay
xramp_cap ramp VDD sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 76 fF, sets the decay with the diode; about twice the wiring on the ramp once drawn, so that the schematic and the drawn block release alike

* RDR pass charge return
* The RDR pass device takes its channel charge out of ERDR as RDR rises. A dummy of half its
* width on ERDR, driven from rdrxb, gives about half of it back at the same edge.
xpass_return ERDR rdrxb ERDR VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half of the 10 um pass

* disable clamps
xclamp_bn BN enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, sinks IBIAS
xclamp_vb VB off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, no current to hold
xclamp_x X off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, no current to hold
xclamp_erdr ERDR off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, no current to hold
xclamp_bp bp on VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, no current to hold
xclamp_bpc bpc on VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, no current to hold

* power-down ties
* With every bias off these nodes have no DC path, and ngspice then finds the off
* operating point only by its transient fallback. Each tie is off while the regulator runs.
xtie_tail tail off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, pair off with its sources low
xtie_tail_fast tail_fast off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, no current to hold
xtie_mirror mirror off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, no current to hold
xtie_is is on VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, cascode off with bpc at VDD
xtie_is_fast is_fast on VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, no current to hold
xtie_it it on VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, no current to hold
xtie_ramp_src ramp_src on VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum; while the regulator is off it holds only the weak ramp diode's current, which flows while RDRX is high
xtie_ref_boot ref_boot off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, no current to hold
xtie_cx2 cx2 off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, no current to hold
.ends erdr_regulator
