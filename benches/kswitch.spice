Balqua cathode switch bench: an avalanche dip, then the switch pulse from the monostable
.include cells/lshift.spice
.include cells/mono.spice
.include benches/spad.spice

* LSP driver on VDD, as in the sequencer: a small inverter, then a 3/1 output
* stage into the wiring of the LSP net
.subckt lsp_driver IN LSP VDD VSS
XMN1 DRIVE_N IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1 DRIVE_N IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2 LSP DRIVE_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 LSP DRIVE_N VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
CW_LSP LSP VSS 8f
.ends lsp_driver

* supplies in the pixel's order, VK and VKL together
VDD VDD 0 pwl(0 0 1n 0 4n {vdd})
VK VK 0 pwl(0 0 4n 0 10n {vk})
VKL VKL 0 pwl(0 0 4n 0 10n {vkl})

* photon, then the anode as the AQC moves it: lifted to VQ by the quench,
* held through a short hold-off, pulled to 0 V by the reset once the
* switch conducts
.param photon = 40n
.param trigger = {photon + 2.0n}
.param reset = {photon + 2.6n}
VPH PH 0 pwl(0 0 {photon} 0 {photon + 50p} 1 {photon + 150p} 1 {photon + 200p} 0)
VANODE ANODE_DRIVE 0 pwl(0 0 {photon + 0.2n} 0 {photon + 0.6n} {vq} {reset} {vq} {reset + 0.3n} 0)
RANODE ANODE_DRIVE ANODE 300

* level-shifter pulse, 0.6 ns
VTRIGGER TRIGGER_DRIVE 0 pwl(0 0 {trigger} 0 {trigger + 100p} {vdd} {trigger + 0.6n} {vdd} {trigger + 0.7n} 0)
RTRIGGER TRIGGER_DRIVE TRIGGER 1k
CTRIGGER TRIGGER 0 2f

* SPAD on the cathode, the switch driven through the level shifter and the
* monostable
xspad CATHODE ANODE PH spad
xdriver TRIGGER LSP VDD 0 lsp_driver
xlshift LSP LSK VK VKL 0 lshift
xmono LSK SWG SWD VK VKL mono
xkswitch CATHODE SWG SWD VK kswitch
CW_LSK LSK VK 2f
CW_SWG SWG VK 3f
CW_SWD SWD VK 3f
CW_CATHODE CATHODE 0 10f

.tran 10p {photon + 10n} 0 10p

.control
run
write kswitch.raw ph anode cathode swg swd vk vkl
.endc
.end
