* Balqua cathode monostable
.subckt mono LSK SWG SWD VK VKL release=3 clear=1

* switch driver, SWG = NOT((LSK OR SWD) AND CLRB). LSK pulls SWG down in
* one stage, and the release takes one stage from CLRB. CLRB also sits in
* the LSK stack, so a late LSK never fights the release; an LSK that outlasts
* the pulse and its recovery fires the monostable again.

* release pull-up, 0.11 ns edge (10-90%) into the switch gate at tt. The
* parameters release (its width) and clear (the CLRB driver's width, in
* WIDTH4 and CLRB) are there for the release-edge sweep only.
XMGP1 SWG CLRB VK VK sky130_fd_pr__pfet_g5v0d10v5 w={release} l=0.5 ad={0.29*release} as={0.29*release} pd={2*release+0.58} ps={2*release+0.58}
* holds SWG at VK while idle
XMGP2 HOLD SWD VK VK sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGP3 SWG LSK HOLD VK sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* turn-on pull-down, sized for the switch-on delay
XMGN1 SWG LSK GL VKL sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMGN4 GL CLRB VKL VKL sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* latch branch, only holds SWG low once LSK has gone
XMGN2 SWG SWD GN VKL sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGN3 GN CLRB VKL VKL sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch, SWD = NOR(SWG, WIDTH4), which is also the dummy's gate. It falls
* one stage after WIDTH4, as CLRB does, so the dummy's channel forms as
* the switch's goes. The 0.5 um pull-down puts the middle of that edge
* about 40 ps ahead of SWG's, where the kick on the cathode is least.
XMLP1 LATCH SWG VK VK sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLP2 SWD WIDTH4 LATCH VK sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLN1 SWD SWG VKL VKL sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLN2 SWD WIDTH4 VKL VKL sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pulse width delay, two inverters starved by long devices on the edge
* that times the pulse; the recovery edges run at full speed. W_mono is
* about 2 ns at tt. Starving devices longer than 8 um let STARVE2 float to
* -2 V during the supply ramp, so the width is trimmed by the gate
* capacitor on WIDTH1 instead.
XMW1P WIDTH1 SWD VK VK sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW1N WIDTH1 SWD STARVE1 VKL sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW1S STARVE1 VK VKL VKL sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW2S STARVE2 VKL VK VK sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW2P WIDTH2 WIDTH1 STARVE2 VK sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW2N WIDTH2 WIDTH1 VKL VKL sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW1C VKL WIDTH1 VKL VKL sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* squaring stages, each strong on the edge toward the release and weak on
* the other, which keeps their crowbar current small on slow inputs
XMW3P WIDTH3 WIDTH2 VK VK sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW3N WIDTH3 WIDTH2 VKL VKL sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW4P WIDTH4 WIDTH3 VK VK sky130_fd_pr__pfet_g5v0d10v5 w={clear} l=0.5 ad={0.29*clear} as={0.29*clear} pd={2*clear+0.58} ps={2*clear+0.58}
XMW4N WIDTH4 WIDTH3 VKL VKL sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW5P CLRB WIDTH4 VK VK sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW5N CLRB WIDTH4 VKL VKL sky130_fd_pr__nfet_g5v0d10v5 w={clear} l=0.5 ad={0.29*clear} as={0.29*clear} pd={2*clear+0.58} ps={2*clear+0.58}

* wire estimates
CW_HOLD HOLD VKL 0.5f
CW_GN GN VKL 0.5f
CW_LATCH LATCH VKL 0.5f
CW_STARVE1 STARVE1 VKL 0.5f
CW_STARVE2 STARVE2 VKL 0.5f
CW_WIDTH1 WIDTH1 VKL 1f
CW_WIDTH2 WIDTH2 VKL 1f
CW_WIDTH3 WIDTH3 VKL 1f
CW_WIDTH4 WIDTH4 VKL 1f
CW_CLRB CLRB VKL 1.5f
.ends mono
