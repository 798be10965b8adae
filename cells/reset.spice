* Balqua anode reset and keeper
.subckt reset A RG NB VSS

* Smallest width that brings 160 fF from VQ to within 50 mV of 0 V in about
* 0.8 ns at ss_hot. A wider one kicks the anode further below 0 V with its
* channel charge at the release.
XMN_RESET A RG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* 1 uA keeper, half of the 5/5 diode that carries the 2 uA bias
XMN_KEEPER A NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
.ends reset
