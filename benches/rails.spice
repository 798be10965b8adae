* Balqua bench supplies and bias

* VDD and VQ ramp first with the bias; VK and VKL follow in proportion, so
* VK - VKL never exceeds the 5 V that it ends at.
.subckt rails VDD VQ VK VKL IBIAS VSS
VDD VDD VSS pwl(0 0 1n 0 4n {vdd})
VQ VQ VSS pwl(0 0 1n 0 4n {vq})
VK VK VSS pwl(0 0 4n 0 10n {vk})
VKL VKL VSS pwl(0 0 4n 0 10n {vkl})

* bias: 2 uA source with 100 MOhm of output resistance
VBIAS_FEED VDD BIAS_FEED 0
IBIAS BIAS_FEED IBIAS pwl(0 0 1n 0 4n 2u)
RBIAS BIAS_FEED IBIAS 100meg
.ends rails

* rails and bias already settled, for benches that start from the operating point
.subckt settled_rails VDD VQ VK VKL IBIAS VSS
VDD VDD VSS {vdd}
VQ VQ VSS {vq}
VK VK VSS {vk}
VKL VKL VSS {vkl}
IBIAS VDD IBIAS 2u
RBIAS VDD IBIAS 100meg
.ends settled_rails

* static code pins, driven through 1 kOhm from VDD or VSS
.subckt code_pins HO2 HO1 HO0 VDD VSS CODE=0
BHO2 HO2_DRIVE VSS V = v(VDD, VSS) * ({floor(CODE / 4)})
BHO1 HO1_DRIVE VSS V = v(VDD, VSS) * ({floor(CODE / 2) - 2 * floor(CODE / 4)})
BHO0 HO0_DRIVE VSS V = v(VDD, VSS) * ({CODE - 2 * floor(CODE / 2)})
RHO2 HO2_DRIVE HO2 1k
RHO1 HO1_DRIVE HO1 1k
RHO0 HO0_DRIVE HO0 1k
.ends code_pins
