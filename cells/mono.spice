* Balqua cathode monostable
.subckt mono LSK SWG SWD VK VKL

* switch driver, SWG = NOT((LSK OR SWD) AND CLRB). LSK pulls SWG down in
* one stage, and the release takes one stage from CLRB. CLRB also sits in
* the LSK stack, so a late LSK never fights the release; an LSK that outlasts
* the pulse and its recovery fires the monostable again.

* release pull-up, 0.23 to 0.32 ns edge (10-90%) into the switch gate at tt, set
* by CLRB's fall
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
* one stage after TRIP, as CLRB does, so the dummy's channel forms as the
* switch's goes. The pull-down brings SWD down about 0.2 ns ahead of SWG,
* so the latch branch has let go before the release pull-up comes on; at
* 0.5 um the two fought and the drawn cell drew 0.46 pJ more. TRIP draws
* from LATCH, so LATCH sags as TRIP rises and SWD starts down early. 1 um
* keeps SWD near 0.2 ns ahead, where 1.5 um gave 0.27 ns.
XMLP1 LATCH SWG VK VK sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLP2 SWD TRIP LATCH VK sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLN1 SWD SWG VKL VKL sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLN2 SWD TRIP VKL VKL sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* width timer. RAMP idles at VK. While SWD is high the long nMOS, its gate
* on VK, discharges RAMP and its gate capacitor, and the pulse ends when
* RAMP is a pMOS threshold below VK. The capacitor is a little smaller
* than RAMP's drawn wiring (about 6 fF). The slower trip lets RAMP run on
* to about VKL + 1.2 V, where the capacitor fades, so W_mono stays where
* the 2/2 capacitor and the faster trip had it.
* The precharge is gated by LATCH and drawn from HOLD. LATCH is at VK and
* HOLD follows SWG whenever SWG is low after LSK, so nothing can hold RAMP
* up against the source during a pulse. With SWD on this gate and VK as its
* supply, a partly risen TRIP balanced the precharge against the source
* and held SWG low at DC, so a power-up could leave the switch on until the
* first detection. The precharge now takes about 2 ns, and while it draws
* through HOLD SWG sags about 0.15 V below VK.
XMRP RAMP LATCH HOLD VK sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* The current source sits next to RAMP and the switch below it. The other
* way round, STARVE's charge jumped onto RAMP at each start and set most of
* the width, so the source length hardly moved it.
XMRS RAMP VK STARVE VKL sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRC STARVE SWD VKL VKL sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* width capacitor
XMRG VKL RAMP VKL VKL sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trip stage. TRIP's only pull-down is off while SWG is low, so the slow
* ramp on the trip pMOS draws no crowbar current. The trip pMOS draws from
* LATCH, which XMLP1 cuts off as SWG returns to VK, so TRIP falls at once
* instead of fighting the pull-down until RAMP is precharged. LATCH then
* follows TRIP and SWD down and turns the precharge on.
XMTP TRIP RAMP LATCH VK sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTN TRIP SWG VKL VKL sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CLRB, strong toward the release and weak on the way back
XMCP CLRB TRIP VK VK sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCN CLRB TRIP VKL VKL sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends mono
