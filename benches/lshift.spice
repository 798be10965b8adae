Balqua level-shifter bench: a pulse train from the sequencer's kind of driver into the monostable's input
.include cells/mono.spice
.include cells/kswitch.spice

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

* Eight pulses of 0.6 ns, then one of 0.4 ns. The gaps shrink from 20 ns to
* 2.5 ns: a gap shorter than the monostable's pulse lands while the switch
* is still on, and the level shifter must still pass every pulse.
.param first = 40n
.param p1 = {first}
.param p2 = {first + 20n}
.param p3 = {first + 30n}
.param p4 = {first + 36n}
.param p5 = {first + 40n}
.param p6 = {first + 43n}
.param p7 = {first + 45.5n}
.param p8 = {first + 60n}
.param width = 0.6n
.param short = 0.4n
VIN IN_DRIVE 0 pwl(0 0
+ {p1} 0 {p1 + 100p} {vdd} {p1 + width} {vdd} {p1 + width + 100p} 0
+ {p2} 0 {p2 + 100p} {vdd} {p2 + width} {vdd} {p2 + width + 100p} 0
+ {p3} 0 {p3 + 100p} {vdd} {p3 + width} {vdd} {p3 + width + 100p} 0
+ {p4} 0 {p4 + 100p} {vdd} {p4 + width} {vdd} {p4 + width + 100p} 0
+ {p5} 0 {p5 + 100p} {vdd} {p5 + width} {vdd} {p5 + width + 100p} 0
+ {p6} 0 {p6 + 100p} {vdd} {p6 + width} {vdd} {p6 + width + 100p} 0
+ {p7} 0 {p7 + 100p} {vdd} {p7 + width} {vdd} {p7 + width + 100p} 0
+ {p8} 0 {p8 + 100p} {vdd} {p8 + short} {vdd} {p8 + short + 100p} 0)
RIN IN_DRIVE IN 1k
CIN IN 0 2f

* level shifter between its driver and the monostable, which drives the switch
xdriver IN LSP VDD 0 lsp_driver
xlshift LSP LSK VK VKL 0 lshift
xmono LSK SWG SWD VK VKL mono
xkswitch CATHODE SWG SWD VK kswitch
CW_LSK LSK VK 2f
CW_SWG SWG VK 3f
CW_SWD SWD VK 3f
CCATHODE CATHODE 0 240f

.tran 10p 110n 0 20p

.control
run
write lshift.raw lsp lsk swg vdd vk vkl
.endc
.end
