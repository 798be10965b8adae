Balqua cathode switch bench: an avalanche dip, then the switch pulse from the monostable
.include cells/mono.spice
.include benches/spad.spice

* LSK driver, two inverters on VK and VKL, as the level shifter's output stage
.subckt lsk_driver IN LSK VK VKL
XMN1 DRIVE_N IN VKL VKL sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1 DRIVE_N IN VK VK sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2 LSK DRIVE_N VKL VKL sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 LSK DRIVE_N VK VK sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends lsk_driver

* supplies, VK and VKL together
VK VK 0 pwl(0 0 4n 0 10n {vk})
VKL VKL 0 pwl(0 0 4n 0 10n {vkl})

* photon, then the anode as the AQC moves it: lifted to VQ by the quench,
* held through a short hold-off, pulled to 0 V by the reset once the
* switch conducts
.param photon = 40n
.param trigger = {photon + 2.0n}
.param reset = {photon + 2.2n}
VPH PH 0 pwl(0 0 {photon} 0 {photon + 50p} 1 {photon + 150p} 1 {photon + 200p} 0)
VANODE ANODE_DRIVE 0 pwl(0 0 {photon + 0.2n} 0 {photon + 0.6n} {vq} {reset} {vq} {reset + 0.3n} 0)
RANODE ANODE_DRIVE ANODE 300

* monostable trigger, a 0.6 ns pulse on the cathode side
VTRIGGER TRIGGER_DRIVE 0 pwl(0 {vkl} {trigger} {vkl} {trigger + 100p} {vk} {trigger + 0.6n} {vk} {trigger + 0.7n} {vkl})
RTRIGGER TRIGGER_DRIVE TRIGGER 1k
CTRIGGER TRIGGER VKL 2f

* SPAD on the cathode, the switch driven by the monostable
xspad CATHODE ANODE PH spad
xdriver TRIGGER LSK VK VKL lsk_driver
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
