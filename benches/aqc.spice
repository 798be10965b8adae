Balqua AQC bench: photon to anode at 90% of VQ, the AQC alone with the SPAD model, cathode at VK
.include benches/spad.spice

VDD VDD 0 {vdd}
VQ VQ 0 {vq}
VK VK 0 {vk}

* keeper bias, 2 uA with 100 MOhm of output resistance into a 5/5 diode as
* in the hold-off
IBIAS VDD NB 2u
RBIAS VDD NB 100meg
XMBIAS NB NB 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* DONE comes from an inverter sized like the hold-off's DONE driver, whose
* input is driven through 1 kOhm. Its pulse at the start clears whatever
* state the operating point left, and the pixel is armed well before the
* photon at 20 ns.
VDONE DONE_DRIVE 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 1n 0 1.1n {vdd})
RDONE DONE_DRIVE DONE_N 1k
XMN_DONE DONE DONE_N 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_DONE DONE DONE_N VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xaqc ANODE DONE START LSP OUT NB VQ VDD 0 aqc
xspad VK ANODE PH spad
CW_ANODE ANODE 0 10f
COUT OUT 0 20f
CSTART START 0 20f
CLSP LSP 0 10f

VPH PH 0 pwl(0 0 20n 0 20.05n 1 20.15n 1 20.2n 0)

.tran 10p 24n 0 20p
.meas tran photon when v(ph)=0.5 rise=1
.meas tran lifted when v(anode)={0.9 * vq} rise=1
.meas tran quench_delay_ns param='(lifted - photon) * 1e9'
.end
