* Balqua level shifter into the cathode domain
.subckt lshift LSP LSK VK VKL VSS

* sink, about 250 uA while LSP is high; sized for the switch-on delay at
* ss_hot, and its charge is most of this block's energy
XMSINK SINK LSP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78

* cascode with its gate on VKL, so the sink drain stays near 4 V and no
* gate sees more than VK - VKL
XMCASC SHIFT VKL SINK VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* diode load, wide enough that SHIFT stays 1 V above VKL at ff_cold
XMLOAD SHIFT SHIFT VK VK sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* weak pull-up, always on, brings SHIFT fully back to VK after the pulse;
* the diode alone creeps up in subthreshold and leaves the receiver drawing
* about 1 uA for hundreds of ns
XMPULL SHIFT VKL VK VK sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* receiver, a 4:3 mirror of the load that drives LSK without a buffer; the
* long nMOS keeps the crowbar small while SHIFT is down
XMRXP LSK SHIFT VK VK sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRXN LSK SHIFT VKL VKL sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends lshift
