* Balqua sense inverter
.subckt sense A SN VDD VSS

* strong nMOS against a weak long pMOS puts the trip point near 1 V,
* well inside the passive anode swing, for about 10 fF on the anode

* The cascode and the short pMOS next to SN keep the anode's avalanche edge
* from lifting SN above VDD through channel and overlap capacitance.
XMN_SENSE SENSE_MID A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN_SENSE_CASCODE SN VDD SENSE_MID VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP_SENSE_LOAD SENSE_TOP A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_SENSE SN A SENSE_TOP VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimates
CW_SENSE_MID SENSE_MID VSS 1f
CW_SENSE_TOP SENSE_TOP VSS 1f
.ends sense
