Balqua cathode switch bench: an avalanche dip, then the switch pulse from the monostable
.include cells/lshift.spice
.include cells/mono.spice
.include benches/spad.spice
.include benches/lsp_driver.spice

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

* extra load on the switch gate, which slows its edges for the release-edge
* sweep (make switch-edge)
.param switch_load = 0
VPH PH 0 pwl(0 0 {photon} 0 {photon + 50p} 1 {photon + 150p} 1 {photon + 200p} 0)
VANODE ANODE_DRIVE 0 pwl(0 0 {photon + 0.2n} 0 {photon + 0.6n} {vq} {reset} {vq} {reset + 0.3n} 0)
RANODE ANODE_DRIVE ANODE 300

* level-shifter pulse of 0.6 ns: DONE, then LSP_END, through 1 kOhm. LSP
* rises about 0.2 ns after DONE.
VDONE DONE_DRIVE 0 pwl(0 0 {trigger} 0 {trigger + 100p} {vdd} {trigger + 1.2n} {vdd} {trigger + 1.3n} 0)
VEND END_DRIVE 0 pwl(0 0 {trigger + 0.8n} 0 {trigger + 0.9n} {vdd} {trigger + 1.8n} {vdd} {trigger + 1.9n} 0)
RDONE DONE_DRIVE DONE 1k
REND END_DRIVE LSP_END 1k
CDONE DONE 0 2f
CEND LSP_END 0 2f

* SPAD on the cathode, the switch driven through the level shifter and the
* monostable
xspad CATHODE ANODE PH spad
xdriver DONE LSP_END LSP VDD 0 lsp_driver
CW_LSP LSP 0 8f
xlshift LSP LSK VK VKL 0 lshift
xmono LSK SWG SWD VK VKL mono
xkswitch CATHODE SWG SWD VK kswitch
CW_LSK LSK VK 2f
CW_SWG SWG VK {3f + switch_load}
CW_SWD SWD VK 3f
CW_CATHODE CATHODE 0 10f

.tran 10p {photon + 10n} 0 10p

.control
run
write kswitch.raw ph anode cathode swg swd vk vkl
.endc
.end
