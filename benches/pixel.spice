Balqua pixel bench: 2T pixel and 1T reference, one photon, code 3 unless holdoff_code says otherwise
.include cells/pixel.spice
.include benches/pixel_probed.spice
.include benches/spad.spice
.include benches/rails.spice

.param photon = 1.5u
.param holdoff_code = 3

* 2T pixel, the top level with a current probe in each block's supply
xrails VDD VQ VK VKL IBIAS 0 rails
xcode HO2 HO1 HO0 VDD 0 code_pins code={holdoff_code}
xpixel ANODE CATHODE VDD VQ 0 VK VKL IBIAS HO2 HO1 HO0 OUT pixel_probed
xspad CATHODE ANODE PH spad
COUT OUT 0 20f

* 1T reference, cathode tied to VK, own rails
xrails_ref VDD_REF VQ_REF VK_REF VKL_REF IBIAS_REF 0 rails
xcode_ref HO2_REF HO1_REF HO0_REF VDD_REF 0 code_pins code={holdoff_code}
xpixel_ref ANODE_REF VK_REF VDD_REF VQ_REF 0 VK_REF VKL_REF IBIAS_REF HO2_REF HO1_REF HO0_REF OUT_REF pixel
xspad_ref VK_REF ANODE_REF PH spad
COUT_REF OUT_REF 0 20f

* photon, 50 ps edges
VPH PH 0 pwl(0 0 {photon} 0 {photon + 50p} 1 {photon + 150p} 1 {photon + 200p} 0)

.tran 1n 1.58u 0 100p

.control
run
let avalanche = v.xspad.vaval#branch
let avalanche_ref = v.xspad_ref.vaval#branch
let vdd_i = -v.xrails.vdd#branch
let vq_i = -v.xrails.vq#branch
let vk_i = -v.xrails.vk#branch
let vkl_i = -v.xrails.vkl#branch
let bias_i = v.xrails.vbias_feed#branch
let qg = v(xpixel.xaqc.qg)
let rg = v(xpixel.xaqc.rg)
let swg = v(xpixel.swg)
let flag = v(xpixel.xaqc.flag)
let aqc_vdd_i = v.xpixel.vaqc_vdd#branch
let aqc_vq_i = v.xpixel.vaqc_vq#branch
let holdoff_vdd_i = v.xpixel.vholdoff_vdd#branch
let holdoff_vq_i = v.xpixel.vholdoff_vq#branch
let lshift_vk_i = v.xpixel.vlshift_vk#branch
let lshift_vkl_i = v.xpixel.vlshift_vkl#branch
let mono_vk_i = v.xpixel.vmono_vk#branch
let mono_vkl_i = v.xpixel.vmono_vkl#branch
let kswitch_vk_i = v.xpixel.vkswitch_vk#branch
write pixel.raw ph out anode cathode qg rg swg flag avalanche avalanche_ref vdd vq vk vkl ibias vdd_i vq_i vk_i vkl_i bias_i
+ aqc_vdd_i aqc_vq_i holdoff_vdd_i holdoff_vq_i lshift_vk_i lshift_vkl_i mono_vk_i mono_vkl_i kswitch_vk_i
.endc
.end
