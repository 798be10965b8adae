Balqua photon-in-reset bench: a second photon during the reset, code 3
.include cells/pixel.spice
.include benches/spad.spice
.include benches/rails.spice
.include benches/photons.spice

* Rails and bias start settled from the operating point, which saves the 1.5 us
* of bias charging. Whatever state the operating point leaves in the sequencer
* reaches idle within one hold-off and reset, long before the first photon.
.param photon = 30n
.param reset_photon = 0.1n
xrails VDD VQ VK VKL IBIAS 0 settled_rails
xcode HO2 HO1 HO0 VDD 0 code_pins code=3

xpixel ANODE CATHODE VDD VQ 0 VK VKL IBIAS HO2 HO1 HO0 OUT pixel
xspad CATHODE ANODE PH spad
COUT OUT 0 20f

* first photon, then one reset_photon seconds after the reset gate rises
VPH PH_FIRST 0 pwl(0 0 {photon} 0 {photon + 50p} 1 {photon + 150p} 1 {photon + 200p} 0)
BRG_COPY RG_COPY 0 V = v(xpixel.xaqc.rg)
xsecond PH_SECOND RG_COPY VDD photon_in_reset start={photon} offset={reset_photon}
BPHOTON PH 0 V = max(v(PH_FIRST), v(PH_SECOND))

.tran 0.1n 60n 0 100p

.control
run
let avalanche = v.xspad.vaval#branch
let rg = v(xpixel.xaqc.rg)
write reset_photon.raw ph out rg avalanche vdd
.endc
.end
