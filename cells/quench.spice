* Balqua quench switch
.subckt quench A QG VQ

* lifts the anode from the passive swing to 90% of VQ in about 0.3 ns
XMP_QUENCH A QG VQ VQ sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends quench
