* Balqua AQC sequencer
.subckt sequencer SN DONE START QG RG LSP OUT LATCH VQ VDD VSS

* blanking flag, set by DONE and cleared by CLEAR, each through an nMOS
* against a weak inverter of the other side
* A NOR latch was tried first: each of its pMOS stacks left a node floating
* above VDD when its second input turned off, and the first input's return
* then put 5.9 V across that gate at ff.
XMN_FLAG_N_DONE FLAG_N DONE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_FLAG_N FLAG_N FLAG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_FLAG_N FLAG_N FLAG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_FLAG_CLEAR FLAG CLEAR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_FLAG FLAG FLAG_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_FLAG FLAG FLAG_N VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* detection latch, set by SN low, reset by FLAG_N low
* FLAG_N sits next to LATCH_N in the stack, so LATCH_N rising at DONE cannot
* bootstrap SENSED through an open channel.
XMP_SENSED_SN SENSED SN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_SENSED_LATCH SENSED LATCH_N VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_SENSED_SN SENSED SN SENSED_STACK VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_SENSED_LATCH SENSED_STACK LATCH_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_LATCH_SENSED LATCH_N SENSED VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP_LATCH_FLAG_N LATCH_N FLAG_N VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_LATCH_FLAG_N LATCH_N FLAG_N LATCH_STACK VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN_LATCH_SENSED LATCH_STACK SENSED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN_LATCH LATCH LATCH_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP_LATCH LATCH LATCH_N VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* quench gate driver on VQ
* QG swings 0 to VQ only, so the quench pMOS never sees VDD from gate to
* anode and its gate charge comes from the 4 V rail.
XMN_QG QG LATCH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP_QG QG LATCH VQ VQ sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* hold-off start and detection pulse, OUT sized for 20 fF
XMN_START START LATCH_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_START START LATCH_N VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_OUT OUT LATCH_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_OUT OUT LATCH_N VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset timing chain
* TIME2 rising starts the reset and ends LSP, TIME3 falling ends the reset
* and CLEAR rising clears the flag. Each timing edge is starved by a long
* device with a static gate, and the other edge runs at full speed. A
* long-channel inverter would couple its input edge through its own channel
* and push its output 0.4 to 0.7 V past the rails. When the flag clears the
* chain empties in the same order, so RG cannot pulse again.
XMN_TIME1 TIME1 FLAG TIME1_STARVE VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_TIME1_STARVE TIME1_STARVE VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_TIME1 TIME1 FLAG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak pull-down, which limits the crowbar current on the slow input edge
XMN_TIME2 TIME2 TIME1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_TIME2 TIME2 TIME1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_TIME3 TIME3_STARVE TIME2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_TIME3_STARVE TIME3 VDD TIME3_STARVE VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_TIME3 TIME3_RISE TIME2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP_TIME3_RISE TIME3 VSS TIME3_RISE VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_CLEAR CLEAR TIME3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP_CLEAR CLEAR_STARVE TIME3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_CLEAR_STARVE CLEAR VSS CLEAR_STARVE VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* level-shifter pulse, from DONE until the reset starts
XMN_LSP_FLAG_N LSP FLAG_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_LSP_TIME LSP TIME2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_LSP_TIME LSP_STACK TIME2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP_LSP_FLAG_N LSP FLAG_N LSP_STACK VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* reset gate, high from TIME2 rising to TIME3 falling
XMP_RG_SET_START RG_N TIME2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_RG_SET_END RG_N TIME3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_RG_SET_END RG_N TIME3 RG_SET_STACK VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_RG_SET_START RG_SET_STACK TIME2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The weak pull-down gives a release edge of about 0.25 ns, which keeps
* more of the reset channel charge out of the anode.
XMN_RG RG RG_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_RG RG RG_N VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sense recovery from the reset's end until the flag has cleared
* The weak sense load alone takes several ns to bring SN back.
XMP_RECOVER SN TIME3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98

* wire estimates
CW_FLAG FLAG VSS 1f
CW_FLAG_N FLAG_N VSS 1f
CW_SENSED SENSED VSS 1f
CW_LATCH_N LATCH_N VSS 1f
CW_RG_N RG_N VSS 1f
CW_TIME1 TIME1 VSS 1f
CW_TIME2 TIME2 VSS 1f
CW_TIME3 TIME3 VSS 1f
CW_CLEAR CLEAR VSS 1f
CW_TIME1_STARVE TIME1_STARVE VSS 0.5f
CW_TIME3_STARVE TIME3_STARVE VSS 0.5f
CW_TIME3_RISE TIME3_RISE VSS 0.5f
CW_CLEAR_STARVE CLEAR_STARVE VSS 0.5f
.ends sequencer
