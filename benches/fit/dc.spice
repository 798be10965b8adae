Balqua model fit: quench, reset and cathode switch currents at one corner

* The quench and reset gates are held by sources on the inner nets QG and RG,
* which override the sequencer whatever state the operating point leaves in
* it. Each current is taken against a twin with its device off, which removes
* the keeper and the leakage.
VDD VDD 0 {vdd}
VQ VQ 0 {vq}
VK VK 0 {vk}
VKL VKL 0 {vkl}
VDONE DONE 0 0
IBIAS VDD NB 2u
XMBIAS NB NB 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* quench pMOS, QG at 0 V, anode 0.1 V below VQ and at VQ
VQUENCH QUENCH_A 0 {vq - 0.1}
xquench QUENCH_A DONE QUENCH_START QUENCH_LSP QUENCH_OUT NB VQ VDD 0 aqc
VQUENCH_QG xquench.qg 0 0
VQUENCH_RG xquench.rg 0 0
VQUENCH_REF QUENCH_REF_A 0 {vq}
xquench_ref QUENCH_REF_A DONE QUENCH_REF_START QUENCH_REF_LSP QUENCH_REF_OUT NB VQ VDD 0 aqc
VQUENCH_REF_QG xquench_ref.qg 0 0
VQUENCH_REF_RG xquench_ref.rg 0 0

* reset nMOS in saturation, anode at 4 V, RG at VDD and at 0 V
VSATURATED SATURATED_A 0 4
xsaturated SATURATED_A DONE SATURATED_START SATURATED_LSP SATURATED_OUT NB VQ VDD 0 aqc
VSATURATED_QG xsaturated.qg 0 {vq}
VSATURATED_RG xsaturated.rg 0 {vdd}
VSATURATED_REF SATURATED_REF_A 0 4
xsaturated_ref SATURATED_REF_A DONE SATURATED_REF_START SATURATED_REF_LSP SATURATED_REF_OUT NB VQ VDD 0 aqc
VSATURATED_REF_QG xsaturated_ref.qg 0 {vq}
VSATURATED_REF_RG xsaturated_ref.rg 0 0

* reset nMOS in triode, anode at 0.1 V
VLINEAR LINEAR_A 0 0.1
xlinear LINEAR_A DONE LINEAR_START LINEAR_LSP LINEAR_OUT NB VQ VDD 0 aqc
VLINEAR_QG xlinear.qg 0 {vq}
VLINEAR_RG xlinear.rg 0 {vdd}
VLINEAR_REF LINEAR_REF_A 0 0.1
xlinear_ref LINEAR_REF_A DONE LINEAR_REF_START LINEAR_REF_LSP LINEAR_REF_OUT NB VQ VDD 0 aqc
VLINEAR_REF_QG xlinear_ref.qg 0 {vq}
VLINEAR_REF_RG xlinear_ref.rg 0 0

* cathode switch, K 0.1 V below VK, off (SWG at VK) and on (SWG at VKL)
VSWITCH_OFF SWITCH_OFF_K 0 {vk - 0.1}
xswitch_off SWITCH_OFF_K VK VKL VK kswitch
VSWITCH_ON SWITCH_ON_K 0 {vk - 0.1}
xswitch_on SWITCH_ON_K VKL VK VK kswitch

.control
op
let quench_i = i(vquench)
let quench_ref_i = i(vquench_ref)
let saturated_i = -i(vsaturated)
let saturated_ref_i = -i(vsaturated_ref)
let linear_i = -i(vlinear)
let linear_ref_i = -i(vlinear_ref)
let switch_off_i = i(vswitch_off)
let switch_on_i = i(vswitch_on)
let quench_qg = v(xquench.qg)
let saturated_rg = v(xsaturated.rg)
write dc.raw vdd vq vk quench_i quench_ref_i saturated_i saturated_ref_i linear_i linear_ref_i
+ switch_off_i switch_on_i quench_qg saturated_rg
.endc
.end
