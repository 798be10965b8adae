* Balqua cathode monostable
.subckt mono LSK SWG SWD VK VKL

* edge detector delay, LSK inverted three times
XMD1P EDGE1 LSK VK VK sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD1N EDGE1 LSK VKL VKL sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD2P EDGE2 EDGE1 VK VK sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD2N EDGE2 EDGE1 VKL VKL sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD3P LSKD EDGE2 VK VK sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD3N LSKD EDGE2 VKL VKL sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* set pulse, low from the LSK rise until LSKD falls
XMSP1 SETB LSK VK VK sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSP2 SETB LSKD VK VK sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSN1 SETB LSK SETN VKL sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMSN2 SETN LSKD VKL VKL sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* latch, Q = NAND(SETB, SWG)
XMQP1 Q SETB VK VK sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQP2 Q SWG VK VK sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQN1 Q SETB QN VKL sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMQN2 QN SWG VKL VKL sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* clears Q one stage ahead of the release; without it Q floats high while SWG
* rises and is kicked 0.9 V above VK
XMQN3 Q WIDTH4 VKL VKL sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* the other latch gate drives the switch, SWG = NAND(Q, CLRB), so the
* release takes one stage from CLRB
XMGP1 SWG CLRB VK VK sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMGP2 SWG Q VK VK sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGN1 SWG Q GN VKL sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMGN2 GN CLRB VKL VKL sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* dummy gate driver, trails SWG by one stage
XMDP SWD SWG VK VK sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMDN SWD SWG VKL VKL sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* pulse width delay, two inverters starved by long devices on the edge
* that times the pulse; the recovery edges run at full speed
XMW1P WIDTH1 Q VK VK sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW1N WIDTH1 Q STARVE1 VKL sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW1S STARVE1 VK VKL VKL sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW1C VKL WIDTH1 VKL VKL sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW2S STARVE2 VKL VK VK sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW2P WIDTH2 WIDTH1 STARVE2 VK sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW2N WIDTH2 WIDTH1 VKL VKL sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW2C VKL WIDTH2 VKL VKL sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* squaring stages, each strong on the edge toward the release and weak on
* the other, which keeps their crowbar current small on slow inputs
XMW3P WIDTH3 WIDTH2 VK VK sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW3N WIDTH3 WIDTH2 VKL VKL sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW4P WIDTH4 WIDTH3 VK VK sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMW4N WIDTH4 WIDTH3 VKL VKL sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW5P CLRB WIDTH4 VK VK sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW5N CLRB WIDTH4 VKL VKL sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates
CW_EDGE1 EDGE1 VKL 1f
CW_EDGE2 EDGE2 VKL 1f
CW_LSKD LSKD VKL 1f
CW_SETB SETB VKL 1f
CW_SETN SETN VKL 0.5f
CW_Q Q VKL 2f
CW_QN QN VKL 0.5f
CW_GN GN VKL 0.5f
CW_STARVE1 STARVE1 VKL 0.5f
CW_STARVE2 STARVE2 VKL 0.5f
CW_WIDTH1 WIDTH1 VKL 1f
CW_WIDTH2 WIDTH2 VKL 1f
CW_WIDTH3 WIDTH3 VKL 1f
CW_WIDTH4 WIDTH4 VKL 1f
CW_CLRB CLRB VKL 1.5f
.ends mono
