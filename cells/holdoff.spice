* Balqua hold-off timer
.subckt holdoff START DONE HO2 HO1 HO0 IBIAS NB VQ VDD VSS

* bias stack
* The top diode sets the cascode gate, so the stack adds no idle current.
* 5/5 units (25 um^2) keep the mirror ratio within about 1% sigma.
XMDC IBIAS IBIAS NBD VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD NBD NBD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* NB filter and decoupling
XRNB NBD NB VSS sky130_fd_pr__res_high_po w=0.35 l=20
* The cascode gate needs its own decoupling, or the switch-on surge
* pulls IBIAS down and the sink node charges slowly.
XCIB VSS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCNB VSS NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ramp mirror, x15 of the diode
* x15 (30 uA) is needed for the 1.6 ns code-0 time over the ramp parasitics.
XMO1 SINK NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMO2 SINK NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMO3 SINK NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMO4 SINK NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMO5 SINK NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMO6 SINK NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMO7 SINK NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMO8 SINK NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMO9 SINK NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMO10 SINK NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMO11 SINK NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMO12 SINK NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMO13 SINK NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMO14 SINK NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMO15 SINK NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* NB charge cancel
* The mirror leaves triode once per cycle and kicks NB up by about 0.1 V,
* a 30% current error. These dummies form a channel at the same moment and
* take the charge back. Their total width is tuned for a net NB step within
* 2 mV at tt.
XMK1 SK NB SK VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMK2 SK NB SK VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMK3 SK NB SK VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMK4 SK NB SK VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMK5 SK NB SK VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMK6 SK NB SK VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMK7 SK NB SK VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMK8 SK NB SK VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMK9 SK NB SK VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=5 ad=0.174 as=0.174 pd=1.78 ps=1.78

* dummy driver on VQ, so the cancel charge does not move with VDD
* The pull-up is sized so SK rises about as fast as the sink pull-down below
* empties the mirror drains, which keeps the NB kick at START fall short.
XKN SK START VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKP SK START VQ VQ sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* drain switch, sink pull-down and cascode
* The cascode holds the sink at about 1 V, so the mirror drains stay off the ramp.
* Switch and cascode are wide so the mirror's triode charge is drawn within
* the precharge hold and not from the ramp.
* The pull-down empties the sink right after START falls. Left to the mirror
* alone it took about 5 ns, NB stayed high meanwhile and lost charge through
* its filter, and the ramp current fell by about 1% a cycle at 50 MHz.
XMS CAS START SINK VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMR SINK SB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC RAMP IBIAS CAS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start inverter and late precharge release
* The weak pull-up holds the precharge on for about 0.3 ns after START, so the
* sink node charges from VQ and not from the ramp. A longer hold adds logic
* delay that spreads code 0 over the corners.
XSN SB START VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP SB START VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGN PG SB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGP PG SB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* precharge sized to hold the ramp against the sink charging surge
XMP RAMP PG VQ VQ sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ramp capacitors
* one unit is about 1.14 ns at 30 uA over a 1.9 V swing
XCU0 VSS U0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2.05 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCU1A VSS U1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2.05 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCU1B VSS U1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2.05 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCU2A VSS U2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2.05 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCU2B VSS U2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2.05 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCU2C VSS U2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2.05 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCU2D VSS U2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2.05 ad=0.87 as=0.87 pd=6.58 ps=6.58

* code switches
* transmission gates scaled with their weight, so each bit carries the same parasitic per unit
XTN0 RAMP HO0 U0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP0 RAMP HOB0 U0 VQ sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTN1 RAMP HO1 U1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTP1 RAMP HOB1 U1 VQ sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTN2 RAMP HO2 U2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP2 RAMP HOB2 U2 VQ sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* code inverters
XHN0 HOB0 HO0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHP0 HOB0 HO0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHN1 HOB1 HO1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHP1 HOB1 HO1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHN2 HOB2 HO2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHP2 HOB2 HO2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* trip inverters on VQ
* skewed for a trip near 2.1 V, long channel against crowbar on the slow ramp
XT1N T RAMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1P T RAMP VQ VQ sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* low trip, so the second stage switches early on the slow edge of T
XT2N TB T VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2P TB T VQ VQ sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT3N TS TB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT3P TS TB VQ VQ sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* level restore to VDD
* weak long pull-ups, so the nMOS pair wins with little contention
XLN1 DB TS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN2 DH TB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP1 DB DH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLP2 DH DB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output
* NOR with SB, so DONE falls right after START without waiting for the ramp
XON1 DONE DB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XON2 DONE SB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XOP1 DM SB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XOP2 DONE DB DM VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* wire estimates
CW_NBD NBD VSS 2f
CW_SINK SINK VSS 3f
CW_CAS CAS VSS 1f
CW_RAMP RAMP VSS 2f
* code nets run along their units
CW_U0 U0 VSS 1f
CW_U1 U1 VSS 2f
CW_U2 U2 VSS 4f
CW_SB SB VSS 2f
CW_SK SK VSS 2f
CW_PG PG VSS 1f
CW_HOB0 HOB0 VSS 1f
CW_HOB1 HOB1 VSS 1f
CW_HOB2 HOB2 VSS 1f
CW_T T VSS 1f
CW_TB TB VSS 1f
CW_TS TS VSS 1f
CW_DB DB VSS 1f
CW_DH DH VSS 1f
CW_DM DM VSS 0.5f
.ends
