* Balqua level shifter into the cathode domain
.subckt lshift LSP LSK VK VKL VSS

* sink, about 180 uA while LSP is high, small for the pulse energy
XMSINK SINK LSP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cascode with its gate on VKL, so the sink drain stays near 4 V and no
* gate sees more than VK - VKL
XMCASC SHIFT VKL SINK VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* diode load, a 3.5 to 4 V drop at the sink current keeps SHIFT above VKL
XMLOAD SHIFT SHIFT VK VK sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* receiver, a 3x mirror of the load against a weak nMOS, into a light node
XMRXP RECEIVE SHIFT VK VK sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRXN RECEIVE SHIFT VKL VKL sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-up, always on, brings SHIFT fully back to VK after the pulse; the
* diode alone creeps up in subthreshold and leaves the receiver pMOS drawing
* tens of uA for a nanosecond and about 1 uA for hundreds of ns
XMPULL SHIFT VKL VK VK sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffer, strong toward a rising LSK and weak on the way back
XMB1P LSKB RECEIVE VK VK sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB1N LSKB RECEIVE VKL VKL sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB2P LSK LSKB VK VK sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2N LSK LSKB VKL VKL sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimates
CW_SINK SINK VSS 1f
CW_SHIFT SHIFT VKL 2f
CW_RECEIVE RECEIVE VKL 1f
CW_LSKB LSKB VKL 1f
.ends lshift
