Balqua model fit: the 2T pixel, one photon at code 3

* Rails and bias start settled from the operating point, as in the
* photon-in-reset bench.
.param photon = 30n
xrails VDD VQ VK VKL IBIAS 0 settled_rails
xcode HO2 HO1 HO0 VDD 0 code_pins code=3

xpixel ANODE CATHODE VDD VQ 0 VK VKL IBIAS HO2 HO1 HO0 OUT pixel
xspad CATHODE ANODE PH spad
COUT OUT 0 20f

VPH PH 0 pwl(0 0 {photon} 0 {photon + 50p} 1 {photon + 150p} 1 {photon + 200p} 0)

.tran 0.1n 60n 0 100p

.control
run
let avalanche = v.xspad.vaval#branch
let qg = v(xpixel.xaqc.qg)
let rg = v(xpixel.xaqc.rg)
let swg = v(xpixel.swg)
let flag = v(xpixel.xaqc.flag)
write pixel.raw ph out anode cathode qg rg swg flag avalanche vdd vq vk vkl
.endc
.end
