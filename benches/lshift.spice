Balqua level-shifter bench: a pulse train from the sequencer's LSP stage into the monostable's input
.include cells/mono.spice
.include cells/kswitch.spice
.include benches/lsp_driver.spice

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

* DONE for 1.2 ns and LSP_END for 1 ns, both with 100 ps edges through
* 1 kOhm. LSP rises about 0.2 ns after DONE, so LSP_END follows DONE by
* that much more than the pulse width.
.param hold = 1.2n
.param stop = 1n
.param lag = 0.2n
VDONE DONE_DRIVE 0 pwl(0 0
+ {p1} 0 {p1 + 100p} {vdd} {p1 + hold} {vdd} {p1 + hold + 100p} 0
+ {p2} 0 {p2 + 100p} {vdd} {p2 + hold} {vdd} {p2 + hold + 100p} 0
+ {p3} 0 {p3 + 100p} {vdd} {p3 + hold} {vdd} {p3 + hold + 100p} 0
+ {p4} 0 {p4 + 100p} {vdd} {p4 + hold} {vdd} {p4 + hold + 100p} 0
+ {p5} 0 {p5 + 100p} {vdd} {p5 + hold} {vdd} {p5 + hold + 100p} 0
+ {p6} 0 {p6 + 100p} {vdd} {p6 + hold} {vdd} {p6 + hold + 100p} 0
+ {p7} 0 {p7 + 100p} {vdd} {p7 + hold} {vdd} {p7 + hold + 100p} 0
+ {p8} 0 {p8 + 100p} {vdd} {p8 + hold} {vdd} {p8 + hold + 100p} 0)
VEND END_DRIVE 0 pwl(0 0
+ {p1 + lag + width} 0 {p1 + lag + width + 100p} {vdd} {p1 + lag + width + stop} {vdd} {p1 + lag + width + stop + 100p} 0
+ {p2 + lag + width} 0 {p2 + lag + width + 100p} {vdd} {p2 + lag + width + stop} {vdd} {p2 + lag + width + stop + 100p} 0
+ {p3 + lag + width} 0 {p3 + lag + width + 100p} {vdd} {p3 + lag + width + stop} {vdd} {p3 + lag + width + stop + 100p} 0
+ {p4 + lag + width} 0 {p4 + lag + width + 100p} {vdd} {p4 + lag + width + stop} {vdd} {p4 + lag + width + stop + 100p} 0
+ {p5 + lag + width} 0 {p5 + lag + width + 100p} {vdd} {p5 + lag + width + stop} {vdd} {p5 + lag + width + stop + 100p} 0
+ {p6 + lag + width} 0 {p6 + lag + width + 100p} {vdd} {p6 + lag + width + stop} {vdd} {p6 + lag + width + stop + 100p} 0
+ {p7 + lag + width} 0 {p7 + lag + width + 100p} {vdd} {p7 + lag + width + stop} {vdd} {p7 + lag + width + stop + 100p} 0
+ {p8 + lag + short} 0 {p8 + lag + short + 100p} {vdd} {p8 + lag + short + stop} {vdd} {p8 + lag + short + stop + 100p} 0)
RDONE DONE_DRIVE DONE 1k
REND END_DRIVE LSP_END 1k
CDONE DONE 0 2f
CEND LSP_END 0 2f

* level shifter between its driver and the monostable, which drives the switch
xdriver DONE LSP_END LSP VDD 0 lsp_driver
CW_LSP LSP 0 8f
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
