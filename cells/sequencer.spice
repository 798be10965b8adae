* Balqua AQC sequencer
.subckt sequencer SN DONE START QG RG LSP OUT LATCH FLAG VQ VDD VSS

* blanking flag, set by DONE and cleared by CLEAR
* Two NOR gates, so the setting or clearing input cuts the pull-up that it
* overrides and neither edge is a ratioed fight. Each input's pMOS sits at VDD
* with the feedback pMOS below it: the other way round, the stack node floated
* at VDD and the rising feedback gate kicked it above the rail.
XMP_FLAG_N_DONE FLAG_N_STACK DONE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP_FLAG_N FLAG_N FLAG FLAG_N_STACK VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_FLAG_N_DONE FLAG_N DONE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_FLAG_N FLAG_N FLAG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_FLAG_CLEAR FLAG_STACK CLEAR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP_FLAG FLAG FLAG_N FLAG_STACK VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_FLAG_CLEAR FLAG CLEAR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
* wide hold-down, FLAG_N couples into FLAG as it falls
XMN_FLAG FLAG FLAG_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* detection latch, set by SN low, reset by FLAG_N low
* A stack node left floating is kicked below ground by the falling gate under
* it, which puts 5.9 V across the device above at ff. SN sits at the bottom
* of the SENSED stack for that reason, and FLAG clamps LATCH_STACK while
* FLAG_N holds the top device off.
XMP_SENSED_SN SENSED SN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMP_SENSED_LATCH SENSED LATCH_N VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_SENSED_LATCH SENSED LATCH_N SENSED_STACK VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_SENSED_SN SENSED_STACK SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_LATCH_SENSED LATCH_N SENSED VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP_LATCH_FLAG_N LATCH_N FLAG_N VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN_LATCH_FLAG_N LATCH_N FLAG_N LATCH_STACK VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN_LATCH_SENSED LATCH_STACK SENSED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN_LATCH_CLAMP LATCH_STACK FLAG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_LATCH LATCH LATCH_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMP_LATCH LATCH LATCH_N VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* quench gate driver on VQ
* QG swings 0 to VQ only, so the quench pMOS never sees VDD from gate to
* anode and its gate charge comes from the 4 V rail.
XMN_QG QG LATCH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP_QG QG LATCH VQ VQ sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* hold-off start and detection pulse
XMN_START START LATCH_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_START START LATCH_N VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_OUT OUT LATCH_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMP_OUT OUT LATCH_N VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98

* reset timing chain
* FLAG sets the reset (with QG back near VQ, see the RG_N stack below), TIME3
* falling ends it and CLEAR rising clears the flag. TIME1 falls slowly and
* ends LSP through TIME2, and TIME2 starts the starved fall of TIME3, which
* sets the reset width. A stage that follows a starved edge pulls down from
* FLAG_N, which is already low when the edge runs, and keeps only a weak hold
* on its slow input, so it draws little crowbar current. When the flag clears the chain empties at full speed in the same
* order, so RG cannot pulse again.
* TIME1_STARVE sits below the switch: next to TIME1, its channel formed at
* each turn-on and drew enough charge to lift TIME1 0.9 V above VDD.
XMN_TIME1 TIME1 FLAG TIME1_STARVE VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_TIME1_STARVE TIME1_STARVE VQ VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_TIME1 TIME1 FLAG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_TIME2 TIME2 TIME1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN_TIME2 TIME2 FLAG_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak long hold until TIME1 falls, which also loads TIME1 so that the ramp
* and not the wiring sets the delay. FLAG_N falling alone left TIME2 floating
* low, and its gate overlap pushed TIME2 to -0.3 V at ff_hot.
XMN_TIME2_HOLD TIME2 TIME1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_TIME3 TIME3_STARVE TIME2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_TIME3_STARVE TIME3 VQ TIME3_STARVE VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slow rise, so the recovery pull-up lets go of SN without kicking it
* TIME3 must be high again before the next DONE at code 0, or RG only
* reaches about 1.5 V and the anode is never reset.
XMP_TIME3 TIME3_RISE TIME2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP_TIME3_RISE TIME3 VSS TIME3_RISE VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* blanking ends about 0.2 to 0.5 ns after the reset release
XMP_CLEAR CLEAR_STARVE TIME3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_CLEAR_STARVE CLEAR VSS CLEAR_STARVE VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_CLEAR CLEAR FLAG_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* TIME3 holds CLEAR until the reset ends, for the same reason (-0.56 V at
* ff_hot without it); the starved pull-up limits the overlap current
XMN_CLEAR_HOLD CLEAR TIME3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* level-shifter pulse, from DONE rising until DONE falls or TIME2 rises,
* about 0.9 ns at tt
* The monostable holds the switch by itself 0.54 ns after LSP rises, and the
* sink draws VK for as long as LSP is high.
* DONE_N is a light local copy of DONE, so the switch path starts one fast
* stage after DONE instead of waiting on the loaded FLAG_N.
XMN_DONE_N DONE_N DONE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_DONE_N DONE_N DONE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_LSP_DONE_N LSP DONE_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_LSP_STOP LSP TIME2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* DONE_N at VDD: DONE falls before TIME2 rises, and with TIME2 on top the
* stack node floated at VDD and TIME2's rise lifted it to 5.9 V at ff_hot.
XMP_LSP_DONE_N LSP_STACK DONE_N VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP_LSP_STOP LSP TIME2 LSP_STACK VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset gate, high from FLAG rising to TIME3 falling
* FLAG sets it directly, two stages ahead of the timing chain, so that DONE
* to RG is only as long as the switch path needs.
XMP_RG_SET_START RG_N FLAG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_RG_SET_END RG_N TIME3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* QG on top of the stack: the reset waits for the quench gate to be back at VQ,
* because FLAG reaches RG in as many stages as it reaches QG. It has no pMOS,
* which a 4 V gate would leave half on. QG is low only while FLAG is, or
* while RG_N already stands high after DONE.
* TIME3 sits at the bottom: when the flag clears under a low TIME3, the node
* below FLAG was lifted with RG_N, so the falling FLAG only pulls it down a
* little and no clamp is needed. The stack is narrow so that RG stays
* 0.2 ns or more behind the shorting switch now that the flag sets fast.
XMN_RG_SET_QUENCH RG_N QG RG_SET_QUENCH VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_RG_SET_START RG_SET_QUENCH FLAG RG_SET_STACK VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_RG_SET_END RG_SET_STACK TIME3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The weak pull-down gives a release edge of about 0.3 ns, which keeps
* more of the reset channel charge out of the anode; it is 0.6 um long
* against the gate capacitor below, which would otherwise stretch the reset.
XMN_RG RG RG_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate capacitor to ground, about 2.5 fF: during a fast supply ramp, with
* every node near half of VDD, the pull-up (then 3 um) and the wiring coupled
* RG up to 0.71 V at ss_cold; this held it near 0.61 V, under the reset
* nMOS's threshold. No clamp conducts enough at that VDD to do it.
XMN_RG_HOLD VSS RG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 1.5 um brings RG up in about 0.1 ns, behind the switch path
XMP_RG RG RG_N VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* sense recovery, from the reset's end until the chain empties
* The weak sense load alone takes several ns to bring SN back. A photon after
* the release still pulls SN low against it and sets the latch once the flag
* clears. SN must be back while the reset still holds the anode: SN lifts
* SENSE_MID, which couples into the anode through the sense nMOS.
XMP_RECOVER SN TIME3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends sequencer
