* Balqua cathode monostable
.subckt mono LSK SWG SWD VK VKL

* switch driver, SWG = NOT((LSK OR SWD) AND CLRB). LSK pulls SWG down in
* one stage, and the release takes one stage from CLRB. CLRB also sits in
* the LSK stack, so a late LSK never fights the release; an LSK that outlasts
* the pulse and its recovery fires the monostable again.

* release pull-up, about 0.1 ns edge (10-90%) into the switch gate at tt
XMGP1 SWG CLRB VK VK sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* holds SWG at VK while idle
XMGP2 HOLD SWD VK VK sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGP3 SWG LSK HOLD VK sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* turn-on pull-down, sized for the switch-on delay
XMGN1 SWG LSK GL VKL sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMGN4 GL CLRB VKL VKL sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* latch branch, only holds SWG low once LSK has gone
XMGN2 SWG SWD GN VKL sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGN3 GN CLRB VKL VKL sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch, SWD = NOR(SWG, TRIP), which is also the dummy's gate. It falls
* one stage after TRIP, as CLRB does, so the dummy's channel forms as
* the switch's goes. The 0.5 um pull-down puts the middle of that edge
* about 40 ps ahead of SWG's, where the kick on the cathode is least.
XMLP1 LATCH SWG VK VK sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLP2 SWD TRIP LATCH VK sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLN1 SWD SWG VKL VKL sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLN2 SWD TRIP VKL VKL sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* width timer
XMRP RAMP SWD VK VK sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRS RAMP VK STARVE VKL sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRC STARVE SWD VKL VKL sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRG VKL RAMP VKL VKL sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trip stage
XMTP TRIP RAMP VK VK sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTN TRIP SWG VKL VKL sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CLRB
XMCP CLRB TRIP VK VK sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCN CLRB TRIP VKL VKL sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends mono
