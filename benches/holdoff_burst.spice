Balqua hold-off burst bench: code 0, a detection after idle and five back-to-back detections
.include cells/pixel.spice
.include benches/spad.spice
.include benches/rails.spice
.include benches/photons.spice

* Rails and bias start settled from the operating point, so the first photon
* finds the timer as it stands after a long idle.
.param photon = 100n
xrails VDD VQ VK VKL IBIAS 0 settled_rails
xcode HO2 HO1 HO0 VDD 0 code_pins code=0

xpixel ANODE CATHODE VDD VQ 0 VK VKL IBIAS HO2 HO1 HO0 OUT pixel
xspad CATHODE ANODE PH spad
COUT OUT 0 20f

* first photon, then each later one 0.1 ns after the re-arm that the one
* before it leads to
VPH PH1 0 pwl(0 0 {photon} 0 {photon + 50p} 1 {photon + 150p} 1 {photon + 200p} 0)
BRG_COPY RG_COPY 0 V = v(xpixel.xaqc.rg)
BSWG_COPY SWG_COPY 0 V = v(xpixel.swg)
BFLAG_COPY FLAG_COPY 0 V = v(xpixel.xaqc.flag)
xphoton2 PH2 PH1 RG_COPY SWG_COPY FLAG_COPY ANODE VDD VK VKL photon_next offset=0.1n
xphoton3 PH3 PH2 RG_COPY SWG_COPY FLAG_COPY ANODE VDD VK VKL photon_next offset=0.1n
xphoton4 PH4 PH3 RG_COPY SWG_COPY FLAG_COPY ANODE VDD VK VKL photon_next offset=0.1n
xphoton5 PH5 PH4 RG_COPY SWG_COPY FLAG_COPY ANODE VDD VK VKL photon_next offset=0.1n
xphoton6 PH6 PH5 RG_COPY SWG_COPY FLAG_COPY ANODE VDD VK VKL photon_next offset=0.1n
BPHOTON PH 0 V = max(max(max(v(PH1), v(PH2)), max(v(PH3), v(PH4))), max(v(PH5), v(PH6)))

* Code 0 moves by 4% between a 100 ps and a 10 ps step at ff_cold.
.tran 10p {photon + 60n} 0 10p

.control
run
let avalanche = v.xspad.vaval#branch
let qg = v(xpixel.xaqc.qg)
let rg = v(xpixel.xaqc.rg)
write holdoff_burst.raw ph out qg rg avalanche vdd
.endc
.end
