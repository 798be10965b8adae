* Balqua AQC sequencer
.subckt sequencer SN DONE START QG RG LSP OUT VDD VSS

* blanking flag, set by DONE, cleared by CLEAR
* In every pMOS stack the input that turns the stack off sits next to the
* output, so a falling output never drags a stack node, and the gates still
* low above it, below ground through an open channel
XMN_FLAG_N_DONE FLAG_N DONE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_FLAG_N_FLAG FLAG_N FLAG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_FLAG_N_FLAG FLAG_N_STACK FLAG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP_FLAG_N_DONE FLAG_N DONE FLAG_N_STACK VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN_FLAG_CLEAR FLAG CLEAR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_FLAG_FLAG_N FLAG FLAG_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_FLAG_FLAG_N FLAG_STACK FLAG_N VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP_FLAG_CLEAR FLAG CLEAR FLAG_STACK VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* latch reset, a lightly loaded copy of FLAG_N for the quench-off path
XMN_ARM_DONE ARM DONE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN_ARM_FLAG ARM FLAG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP_ARM_FLAG ARM_STACK FLAG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP_ARM_DONE ARM DONE ARM_STACK VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* detection latch, set by SN low, reset by ARM low (flag or DONE)
* RG needs no input here: it is high only while the flag holds the latch reset.
* ARM sits next to LATCH_N in the stack, so LATCH_N rising at DONE cannot
* bootstrap SENSED through an open channel
XMP_SENSED_SN SENSED SN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_SENSED_LATCH SENSED LATCH_N VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_SENSED_SN SENSED SN SENSED_STACK VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_SENSED_LATCH SENSED_STACK LATCH_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_LATCH_SENSED LATCH_N SENSED VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP_LATCH_ARM LATCH_N ARM VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN_LATCH_ARM LATCH_N ARM LATCH_STACK VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_LATCH_SENSED LATCH_STACK SENSED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_LATCH LATCH LATCH_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP_LATCH LATCH LATCH_N VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* quench gate driver, about 20 fF of quench gate
XMN_QG QG LATCH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP_QG QG LATCH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* hold-off start and detection pulse, OUT sized for 20 fF
XMN_START START LATCH_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_START START LATCH_N VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_OUT_N OUT_N LATCH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP_OUT_N OUT_N LATCH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_OUT OUT OUT_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP_OUT OUT OUT_N VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* quench-off delay
* RG waits a little after QG rises, so the cathode switch (DONE plus about
* 0.65 ns through the level shifter) is turning on as the anode starts to
* fall. Any longer and the hold-off's fixed part spreads further over corners.
XMN_QG_DELAY1 QG_DELAY1 QG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_QG_DELAY1 QG_DELAY1 QG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_QG_DELAY2 QG_DELAYED QG_DELAY1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_QG_DELAY2 QG_DELAYED QG_DELAY1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Short devices into gate capacitors set the delay: long-channel inverters
* let QG's edge couple through their overlap and push QG_DELAY1 0.5 V past
* the rails at ff.
XMN_QG_DELAY1_CAP VSS QG_DELAY1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN_QG_DELAYED_CAP VSS QG_DELAYED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reset gate: on once the flag is set and QG is high (series nMOS give a high
* trip point, so the quench pMOS is off first), off at RG_DONE
* RG_DONE_N, which ends the pulse, sits next to RG_SET_N. The lower nodes of the
* stack then stay grounded when RG_SET_N rises, instead of lifting QG_DELAYED and
* FLAG above VDD through the channels. QG_DELAYED sits at the bottom because
* FLAG is the one that ends the stack's conduction at power-up.
XMP_RG_SET_QG RG_SET_N QG_DELAYED VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_RG_SET_FLAG RG_SET_N FLAG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_RG_SET_DONE RG_SET_N RG_DONE_N VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_RG_SET_DONE RG_SET_N RG_DONE_N RG_SET_STACK1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_RG_SET_FLAG RG_SET_STACK1 FLAG RG_SET_STACK2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_RG_SET_QG RG_SET_STACK2 QG_DELAYED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The weak pull-down gives a release edge of about 0.25 ns, which keeps
* more of the reset channel charge out of the anode. It is the narrowest
* device, because RG_SET_N now rises with no stack nodes to charge.
XMN_RG RG RG_SET_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_RG RG RG_SET_N VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reset width delay, about 1.1 ns of RG at tt (0.9 to 1.45 ns over corners)
* The reset holds the anode until the cathode has recovered from its dip, or
* the recovery lifts the anode again after the release.
XMN_RG_DELAY1 RG_DELAY1 RG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_RG_DELAY1 RG_DELAY1 RG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_RG_DELAY2 RG_DELAY2 RG_DELAY1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_RG_DELAY2 RG_DELAY2 RG_DELAY1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_RG_DELAY3 RG_DELAY3 RG_DELAY2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_RG_DELAY3 RG_DELAY3 RG_DELAY2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_RG_DELAY4 RG_DELAYED RG_DELAY3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_RG_DELAY4 RG_DELAYED RG_DELAY3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* short devices into gate capacitors, so no stage overshoots its rails
XMN_RG_DELAY1_CAP VSS RG_DELAY1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_RG_DELAY2_CAP VSS RG_DELAY2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_RG_DELAY3_CAP VSS RG_DELAY3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_RG_DELAYED_CAP VSS RG_DELAYED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset done latch, set by the delayed RG, cleared once the flag clears
XMN_RG_DONE_N_DELAY RG_DONE_N RG_DELAYED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_RG_DONE_N_DONE RG_DONE_N RG_DONE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_RG_DONE_N_DONE RG_DONE_N_STACK RG_DONE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_RG_DONE_N_DELAY RG_DONE_N RG_DELAYED RG_DONE_N_STACK VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_RG_DONE_FLAG RG_DONE FLAG_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN_RG_DONE_DONE_N RG_DONE RG_DONE_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP_RG_DONE_DONE_N RG_DONE_STACK RG_DONE_N VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_RG_DONE_FLAG RG_DONE FLAG_N RG_DONE_STACK VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* level-shifter pulse, from the flag's set to its delayed copy (0.6 ns)
XMN_FLAG_DELAY1 FLAG_DELAY1 FLAG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_FLAG_DELAY1 FLAG_DELAY1 FLAG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.7 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_FLAG_DELAY2 FLAG_DELAY2 FLAG_DELAY1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_FLAG_DELAY2 FLAG_DELAY2 FLAG_DELAY1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.7 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_FLAG_DELAY3 FLAG_DELAY3 FLAG_DELAY2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_FLAG_DELAY3 FLAG_DELAY3 FLAG_DELAY2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.7 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_FLAG_DELAY4 FLAG_DELAYED FLAG_DELAY3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_FLAG_DELAY4 FLAG_DELAYED FLAG_DELAY3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.7 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_LSP_FLAG LSP FLAG_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_LSP_DELAY LSP FLAG_DELAYED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_LSP_FLAG LSP_STACK FLAG_N VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP_LSP_DELAY LSP FLAG_DELAYED LSP_STACK VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* blanking timer, IDLE high once latch, DONE and RG are all low
* CLEAR rises about 1.5 ns later (1.1 to 2.2 ns over corners), longer than
* the sense recovery after the reset.
XMN_IDLE_LATCH IDLE LATCH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN_IDLE_DONE IDLE DONE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN_IDLE_RG IDLE RG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* LATCH, which pulls IDLE down at a detection, sits next to IDLE, so the
* stack nodes stay at VDD instead of dragging RG and DONE below ground
XMP_IDLE_RG IDLE_STACK1 RG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_IDLE_DONE IDLE_STACK2 DONE IDLE_STACK1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_IDLE_LATCH IDLE LATCH IDLE_STACK2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* IDLE's edges are kept slow, because the switch and pMOS it drives dump
* their channel charge on IDLE_SINK and IDLE_SLOW, which nothing holds then
XMN_IDLE_CAP VSS IDLE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* slow fall through a long nMOS into a gate capacitor, fast recharge
* The long nMOS has its gate on VDD and a small switch below it, so IDLE
* couples into IDLE_SLOW through overlap only.
XMN_IDLE_SWITCH IDLE_SINK IDLE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_IDLE_SLOW IDLE_SLOW VDD IDLE_SINK VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_IDLE_SLOW IDLE_SLOW IDLE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_IDLE_SLOW_CAP VSS IDLE_SLOW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* small and long, because its input ramps slowly through the trip point
XMN_CLEAR CLEAR IDLE_SLOW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_CLEAR CLEAR IDLE_SLOW VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimates
CW_FLAG FLAG VSS 2f
CW_FLAG_N FLAG_N VSS 2f
CW_ARM ARM VSS 1f
CW_SENSED SENSED VSS 1f
CW_LATCH_N LATCH_N VSS 1f
CW_LATCH LATCH VSS 2f
CW_OUT_N OUT_N VSS 1f
CW_RG_SET_N RG_SET_N VSS 1f
CW_QG_DELAY1 QG_DELAY1 VSS 1f
CW_QG_DELAYED QG_DELAYED VSS 1f
CW_RG_DELAY1 RG_DELAY1 VSS 1f
CW_RG_DELAY2 RG_DELAY2 VSS 1f
CW_RG_DELAY3 RG_DELAY3 VSS 1f
CW_RG_DELAYED RG_DELAYED VSS 1f
CW_RG_DONE RG_DONE VSS 1f
CW_RG_DONE_N RG_DONE_N VSS 1f
CW_FLAG_DELAY1 FLAG_DELAY1 VSS 1f
CW_FLAG_DELAY2 FLAG_DELAY2 VSS 1f
CW_FLAG_DELAY3 FLAG_DELAY3 VSS 1f
CW_FLAG_DELAYED FLAG_DELAYED VSS 1f
CW_IDLE IDLE VSS 1f
CW_IDLE_SLOW IDLE_SLOW VSS 1f
CW_CLEAR CLEAR VSS 1f
.ends sequencer
