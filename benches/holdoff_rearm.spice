Balqua hold-off re-arm bench: one code, a detection after idle and a photon 0.1 ns after its re-arm
.include cells/pixel.spice
.include benches/spad.spice
.include benches/rails.spice
.include benches/photons.spice

* Rails and bias start settled from the operating point, so the first photon
* finds the timer as it stands after a long idle. The second photon lands
* while the timer may still be refilling its ramp from the first.
.param photon = 100n
.param code = 7
* the second photon's delay after re-arm; the row reads 0.1 ns
.param rearm_offset = 0.1n
xrails VDD VQ VK VKL IBIAS 0 settled_rails
xcode HO2 HO1 HO0 VDD 0 code_pins code={code}
BCODE CODE 0 V = {code}

xpixel ANODE CATHODE VDD VQ 0 VK VKL IBIAS HO2 HO1 HO0 OUT pixel
xspad CATHODE ANODE PH spad
COUT OUT 0 20f

* first photon, then one rearm_offset after the re-arm that it leads to
VPH PH1 0 pwl(0 0 {photon} 0 {photon + 50p} 1 {photon + 150p} 1 {photon + 200p} 0)
BRG_COPY RG_COPY 0 V = v(xpixel.xaqc.rg)
BSWG_COPY SWG_COPY 0 V = v(xpixel.swg)
BFLAG_COPY FLAG_COPY 0 V = v(xpixel.xaqc.flag)
xphoton2 PH2 PH1 RG_COPY SWG_COPY FLAG_COPY ANODE VDD VK VKL photon_next offset={rearm_offset}
BPHOTON PH 0 V = max(v(PH1), v(PH2))

* At ff_cold a 5 ps step moves the figure by under 0.1 percentage point at
* codes 0 and 7 (15.34 to 15.25%, 12.21 to 12.27%).
.tran 10p {photon + 50n + rearm_offset} 0 10p

.control
run
let avalanche = v.xspad.vaval#branch
let qg = v(xpixel.xaqc.qg)
let rg = v(xpixel.xaqc.rg)
let ramp = v(xpixel.xholdoff.ramp)
write holdoff_rearm.raw ph out qg rg ramp avalanche vdd vq code
.endc
.end
