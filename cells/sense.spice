* Balqua sense inverter
.subckt sense A SN LATCH VDD VSS

* The cascode keeps the anode's avalanche edge from lifting SN above VDD
* through the sense nMOS overlap.
XMN_SENSE SENSE_MID A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN_SENSE_CASCODE SN VDD SENSE_MID VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* weak long load against the strong nMOS, trip point near 1.2 V
* LATCH switches it, not the anode: a pMOS gated by the anode with its source
* on VDD sees more than 5.5 V whenever the reset leaves the anode a few mV
* below ground at VDD = 5.5 V. The load is off through the hold-off, so it
* draws nothing while the anode sits at VQ. The long part hangs from SN with
* its gate on VSS: on top, between VDD and the switch, its channel charge
* pulled the node between them to -5.2 V during a 3 ns supply ramp at ss_hot.
XMP_SENSE_SWITCH SENSE_LOAD LATCH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_SENSE_LOAD SN VSS SENSE_LOAD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=7.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends sense
