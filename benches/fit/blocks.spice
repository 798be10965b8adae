Balqua model fit: AQC and cathode switch transients at one corner

* Each measurement has its own instance, so one transient serves them all.
VDD VDD 0 {vdd}
VQ VQ 0 {vq}
VK VK 0 {vk}
VKL VKL 0 {vkl}
IBIAS VDD NB 2u
XMBIAS NB NB 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* A DONE pulse clears whatever state the operating point left
VDONE DONE 0 pwl(0 0 0.5n 0 0.6n {vdd} 1n {vdd} 1.1n 0)

* anode capacitance over the passive swing, 0 to 1.5 V at 20 ns; LATCH is
* held low so that the sense trip sets nothing
VCAP CAP_A 0 pwl(0 0 20n 0 20.02n 1.5)
xcap CAP_A DONE CAP_START CAP_LSP CAP_OUT NB VQ VDD 0 aqc
VCAP_LATCH xcap.latch 0 0

* sense threshold on a slow ramp, 0.2 V/ns from 20 ns
VSLOW SLOW_A 0 pwl(0 0 20n 0 30n 2)
xslow SLOW_A DONE SLOW_START SLOW_LSP SLOW_OUT NB VQ VDD 0 aqc

* loop delay on the anode edge of a real avalanche, photon at 20 ns, the
* cathode on an idle switch and both with the pixel's wiring
VPH PH 0 pwl(0 0 20n 0 20.05n 1 20.15n 1 20.2n 0)
xloop LOOP_A DONE LOOP_START LOOP_LSP LOOP_OUT NB VQ VDD 0 aqc
xloop_spad LOOP_K LOOP_A PH spad
xloop_switch LOOP_K VK VKL VK kswitch
CW_LOOP_A LOOP_A 0 2f
CW_LOOP_K LOOP_K 0 2f

* cathode capacitance, idle switch, K stepped 1 V down at 20 ns
VSWITCH_CAP SWITCH_CAP_K 0 pwl(0 {vk} 20n {vk} 20.02n {vk - 1})
xswitch_cap SWITCH_CAP_K VK VKL VK kswitch

* each output loaded as in the pixel
CCAP_START CAP_START 0 3f
CSLOW_START SLOW_START 0 3f
CLOOP_START LOOP_START 0 3f

.tran 10p 27n 0 20p

.control
run
let cap_a = v(cap_a)
let cap_i = -i(vcap)
let cap_latch = v(xcap.latch)
let cap_qg = v(xcap.qg)
let slow_a = v(slow_a)
let slow_sn = v(xslow.sn)
let loop_a = v(loop_a)
let loop_qg = v(xloop.qg)
let switch_cap_k = v(switch_cap_k)
let switch_cap_i = -i(vswitch_cap)
write blocks.raw vdd vq vk vkl ph cap_a cap_i cap_latch cap_qg slow_a slow_sn loop_a loop_qg switch_cap_k switch_cap_i
.endc
.end
