* Balqua hold-off timer
.subckt holdoff START DONE HO2 HO1 HO0 IBIAS NB VQ VDD VSS

* bias diode and cascode gate
* 5/5 units (25 um^2) keep the mirror ratio within about 1% sigma.
XMN_CASCODE_BIAS IBIAS IBIAS NB VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_DIODE NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN_IBIAS_CAP VSS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ramp mirror, 14 units of the diode (28 uA)
* Group A idles in triode with its drains at 0 V, group B idles cut off with
* source and drain on the cascode node. At START group A gives up about a
* third of its channel charge to NB and group B takes about two thirds of its
* own, so the two cancel to first order at every corner and NB needs no
* dummy. The 10 : 4 split gives the most even code steps over the corners.
XMN_MIRROR_A1 DRAIN_A NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN_MIRROR_A2 DRAIN_A NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN_MIRROR_A3 DRAIN_A NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN_MIRROR_A4 DRAIN_A NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN_MIRROR_A5 DRAIN_A NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN_MIRROR_A6 DRAIN_A NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN_MIRROR_A7 DRAIN_A NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN_MIRROR_A8 DRAIN_A NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN_MIRROR_A9 DRAIN_A NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN_MIRROR_A10 DRAIN_A NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN_MIRROR_B1 CAS NB SOURCE_B VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN_MIRROR_B2 CAS NB SOURCE_B VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN_MIRROR_B3 CAS NB SOURCE_B VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN_MIRROR_B4 CAS NB SOURCE_B VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* switches, holds and cascode
* START closes the switches itself, so the ramp starts one gate after the
* latch. The holds follow START_N a gate later and are long, so the short
* overlap at the start pulls little charge from the cascode node.
* The cascode holds the mirror drains near 0.9 V, about the diode's own drain
* voltage. It is wide so that the drawn DRAIN_A and CAS wiring, which the
* ramp charges at START, settles well inside code 0.
XMN_SWITCH_A CAS START DRAIN_A VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_SWITCH_B SOURCE_B START VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_IDLE_A DRAIN_A START_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_IDLE_B SOURCE_B START_N CAS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_CASCODE RAMP IBIAS CAS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* idle bleed, about 0.45 uA through the cascode
* Without it the cascode node creeps up for microseconds after each cycle,
* so the first ramp after a long idle starts later than one a few ns after
* the last. With it the node settles within the dead time at the same level.
* The two long devices also decouple NB.
XMN_BLEED_TOP CAS NB BLEED VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN_BLEED_FOOT BLEED NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58

* start inverter, for the holds and the trip bypass
XMN_START_N START_N START VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_START_N START_N START VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ramp precharge to VQ, released by START itself
* Two 1.7/0.5 fingers refill even the code 7 ramp from the trip level to
* within about 20 mV of VQ by re-arm, a few ns after START falls, so a photon
* just after re-arm starts a full hold-off.
XMP_PRECHARGE1 RAMP START VQ VQ sky130_fd_pr__pfet_g5v0d10v5 w=1.7 l=0.5 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMP_PRECHARGE2 RAMP START VQ VQ sky130_fd_pr__pfet_g5v0d10v5 w=1.7 l=0.5 ad=0.493 as=0.493 pd=3.98 ps=3.98

* ramp capacitors, nMOS in inversion (the ramp stays above 1.5 V until the trip)
* C0 is the one knob for code 0, at about 0.05 ns per fF. It is sized on the
* drawn cell so that code 0 is as far under 2 ns at ff_cold as over it at
* ss_hot, with mismatch.
XMN_C0 VSS RAMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.7 l=1.35 ad=0.493 as=0.493 pd=3.98 ps=3.98
* one unit, with its select junction and wiring, is about 1.14 ns at 28 uA
XMN_UNIT0_1 VSS UNIT0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMN_UNIT1_1 VSS UNIT1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMN_UNIT1_2 VSS UNIT1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMN_UNIT2_1 VSS UNIT2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMN_UNIT2_2 VSS UNIT2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMN_UNIT2_3 VSS UNIT2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMN_UNIT2_4 VSS UNIT2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58

* code switches
* pMOS only, because the ramp stays above 1.5 V until the trip. A deselected group
* is held at VQ, so a code change during a hold-off gives a hold-off between
* the two settings instead of pulling the ramp under the trip point.
XMP_SELECT0 UNIT0 HO0_N RAMP VQ sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_HOLD0 UNIT0 HO0 VQ VQ sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_SELECT1 UNIT1 HO1_N RAMP VQ sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP_HOLD1 UNIT1 HO1 VQ VQ sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_SELECT2 UNIT2 HO2_N RAMP VQ sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP_HOLD2 UNIT2 HO2 VQ VQ sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* code inverters
* Strong, with gate capacitors, so the select gates stay inside the rails
* while the ramp falls at START and jumps back to VQ.
XMN_HO0_N HO0_N HO0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_HO0_N_CAP VSS HO0_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP_HO0_N HO0_N HO0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_HO1_N HO1_N HO1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_HO1_N_CAP VSS HO1_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP_HO1_N HO1_N HO1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_HO2_N HO2_N HO2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_HO2_N_CAP VSS HO2_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP_HO2_N HO2_N HO2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trip inverter on VQ, threshold near 2 V
* Once TRIP_N falls, the foot opens and the inverter stops conducting for
* the rest of the hold-off while its pMOS holds TRIP at VQ. START_N closes a
* bypass of the foot at the end of the cycle, so TRIP falls only as the
* ramp recovers and DONE stays up until the ramp is back near VQ.
XMP_TRIP TRIP RAMP VQ VQ sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_TRIP TRIP RAMP TRIP_FOOT VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_TRIP_FOOT TRIP_FOOT TRIP_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_TRIP_IDLE TRIP_FOOT START_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* level restore to VDD
* The pMOS is weak, because TRIP only reaches VQ and leaves it
* partly on while the nMOS holds TRIP_N low.
XMN_TRIP_N TRIP_N TRIP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP_TRIP_N TRIP_N TRIP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output
XMN_DONE DONE TRIP_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_DONE DONE TRIP_N VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
