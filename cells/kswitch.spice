* Balqua cathode resistor and shorting switch
.subckt kswitch K SWG SWD VK

* R_KQ, 10 kOhm at tt with heads, minimum width 0.35 um
XRKQ VK K VK sky130_fd_pr__res_high_po w=0.35 l=9.08

* shorting switch
XMSW K SWG VK VK sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* half-size dummy, source and drain on K, absorbs the switch's channel charge
* on the release edge
XMDUM K SWD K VK sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends kswitch
