Balqua monostable bench: a pulse train on LSK from the level shifter's receiver into the shorting switch
.include cells/lshift.spice
.include cells/kswitch.spice
.include benches/lsp_driver.spice

* supplies in the pixel's order, VK and VKL together
VDD VDD 0 pwl(0 0 1n 0 4n {vdd})
VK VK 0 pwl(0 0 4n 0 10n {vk})
VKL VKL 0 pwl(0 0 4n 0 10n {vkl})

* Seven pulses. The gaps shrink from 20 ns to 5 ns, about the pixel's
* shortest cycle, and the last two LSP pulses are 0.4 ns and 1.2 ns wide.
* The long one keeps LSK high for about half of the monostable's pulse.
.param first = 40n
.param p1 = {first}
.param p2 = {first + 20n}
.param p3 = {first + 30n}
.param p4 = {first + 36n}
.param p5 = {first + 41n}
.param p6 = {first + 46n}
.param p7 = {first + 56n}
.param width = 0.6n
.param short = 0.4n
.param long = 1.2n

* DONE for 1.8 ns, and LSP_END from the end of each LSP pulse until 2.5 ns
* after DONE rose, both with 100 ps edges through 1 kOhm. LSP rises about
* 0.2 ns after DONE, so LSP_END follows DONE by that much more than the
* pulse width.
.param hold = 1.8n
.param clear = 2.5n
.param lag = 0.2n
VDONE DONE_DRIVE 0 pwl(0 0
+ {p1} 0 {p1 + 100p} {vdd} {p1 + hold} {vdd} {p1 + hold + 100p} 0
+ {p2} 0 {p2 + 100p} {vdd} {p2 + hold} {vdd} {p2 + hold + 100p} 0
+ {p3} 0 {p3 + 100p} {vdd} {p3 + hold} {vdd} {p3 + hold + 100p} 0
+ {p4} 0 {p4 + 100p} {vdd} {p4 + hold} {vdd} {p4 + hold + 100p} 0
+ {p5} 0 {p5 + 100p} {vdd} {p5 + hold} {vdd} {p5 + hold + 100p} 0
+ {p6} 0 {p6 + 100p} {vdd} {p6 + hold} {vdd} {p6 + hold + 100p} 0
+ {p7} 0 {p7 + 100p} {vdd} {p7 + hold} {vdd} {p7 + hold + 100p} 0)
VEND END_DRIVE 0 pwl(0 0
+ {p1 + lag + width} 0 {p1 + lag + width + 100p} {vdd} {p1 + clear} {vdd} {p1 + clear + 100p} 0
+ {p2 + lag + width} 0 {p2 + lag + width + 100p} {vdd} {p2 + clear} {vdd} {p2 + clear + 100p} 0
+ {p3 + lag + width} 0 {p3 + lag + width + 100p} {vdd} {p3 + clear} {vdd} {p3 + clear + 100p} 0
+ {p4 + lag + width} 0 {p4 + lag + width + 100p} {vdd} {p4 + clear} {vdd} {p4 + clear + 100p} 0
+ {p5 + lag + width} 0 {p5 + lag + width + 100p} {vdd} {p5 + clear} {vdd} {p5 + clear + 100p} 0
+ {p6 + lag + short} 0 {p6 + lag + short + 100p} {vdd} {p6 + clear} {vdd} {p6 + clear + 100p} 0
+ {p7 + lag + long} 0 {p7 + lag + long + 100p} {vdd} {p7 + clear} {vdd} {p7 + clear + 100p} 0)
RDONE DONE_DRIVE DONE 1k
REND END_DRIVE LSP_END 1k
CDONE DONE 0 2f
CEND LSP_END 0 2f

* driver and level shifter on their pixel wiring, the monostable's own VK
* through a probe
xdriver DONE LSP_END LSP VDD 0 lsp_driver
CW_LSP LSP 0 8f
xlshift LSP LSK VK VKL 0 lshift
VMONO_VK VK MONO_VK 0
xmono LSK SWG SWD MONO_VK VKL mono
CW_LSK LSK VK 2f
CW_SWG SWG VK 3f
CW_SWD SWD VK 3f

* the switch on the cathode's capacitance: the SPAD's junction and
* parasitic and the cathode wiring
xkswitch CATHODE SWG SWD VK kswitch
CCATHODE CATHODE 0 240f

.tran 10p 110n 0 20p

.control
run
let mono_vk_i = vmono_vk#branch
write mono.raw lsk swg vk vkl mono_vk_i
.endc
.end
