Balqua supply-order bench: VK up while VQ is still at 0 V, one photon
.include cells/pixel.spice
.include benches/spad.spice
.include benches/rails.spice

* The wrong order: VDD and the bias first, then VK and VKL, and VQ only at 300 ns.
* The photon at 100 ns finds the anode clamped by the quench pMOS's drain junction.
.param photon = 100n
.param vq_late = 300n
VDD VDD 0 pwl(0 0 1n 0 4n {vdd})
VQ VQ 0 pwl(0 0 {vq_late} 0 {vq_late + 3n} {vq})
VK VK 0 pwl(0 0 4n 0 10n {vk})
VKL VKL 0 pwl(0 0 4n 0 10n {vkl})
IBIAS VDD IBIAS pwl(0 0 1n 0 4n 2u)
RBIAS VDD IBIAS 100meg
xcode HO2 HO1 HO0 VDD 0 code_pins code=3

xpixel ANODE CATHODE VDD VQ 0 VK VKL IBIAS HO2 HO1 HO0 OUT pixel
xspad CATHODE ANODE PH spad
COUT OUT 0 20f

VPH PH 0 pwl(0 0 {photon} 0 {photon + 50p} 1 {photon + 150p} 1 {photon + 200p} 0)

.tran 1n 400n 0 100p

.control
run
let avalanche = v.xspad.vaval#branch
write supply_order.raw ph out anode avalanche vq
.endc
.end
