Balqua quiescent bench: power-up and 1.6 us of idle
.include cells/pixel.spice
.include benches/spad.spice
.include benches/rails.spice

xrails VDD VQ VK VKL IBIAS 0 rails
xcode HO2 HO1 HO0 VDD 0 code_pins code=3
xpixel ANODE CATHODE VDD VQ 0 VK VKL IBIAS HO2 HO1 HO0 OUT pixel
xspad CATHODE ANODE 0 spad
COUT OUT 0 20f

.tran 1n 1.6u

.control
run
let vdd_i = -v.xrails.vdd#branch
let vq_i = -v.xrails.vq#branch
let vk_i = -v.xrails.vk#branch
let vkl_i = -v.xrails.vkl#branch
let bias_i = v.xrails.vbias_feed#branch
write quiescent.raw vdd_i vq_i vk_i vkl_i bias_i
.endc
.end
