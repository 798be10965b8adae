Balqua function bench: photon sequence at code 0
.include cells/pixel.spice
.include benches/spad.spice
.include benches/rails.spice
.include benches/photons.spice

* Cycles start every 20 ns once the bias has settled. Second photons land in
* hold-off, at four points of reset and 0.1 ns after re-arm.
.param cycle = 20n
.param first = 1.5u

xrails VDD VQ VK VKL IBIAS 0 rails
xcode HO2 HO1 HO0 VDD 0 code_pins code=0
xpixel ANODE CATHODE VDD VQ 0 VK VKL IBIAS HO2 HO1 HO0 OUT pixel
xspad CATHODE ANODE PH spad
COUT OUT 0 20f

* photons, 100 ps wide with 50 ps edges
.param t1 = {first}
.param t2 = {first + 1.8n}
.param t3 = {first + cycle}
.param t5 = {first + 2 * cycle}
.param t7 = {first + 3 * cycle}
.param t9 = {first + 4 * cycle}
.param t11 = {first + 5 * cycle}
VPH PH_TIMED 0 pwl(0 0
+ {t1} 0 {t1 + 50p} 1 {t1 + 150p} 1 {t1 + 200p} 0
+ {t2} 0 {t2 + 50p} 1 {t2 + 150p} 1 {t2 + 200p} 0
+ {t3} 0 {t3 + 50p} 1 {t3 + 150p} 1 {t3 + 200p} 0
+ {t5} 0 {t5 + 50p} 1 {t5 + 150p} 1 {t5 + 200p} 0
+ {t7} 0 {t7 + 50p} 1 {t7 + 150p} 1 {t7 + 200p} 0
+ {t9} 0 {t9 + 50p} 1 {t9 + 150p} 1 {t9 + 200p} 0
+ {t11} 0 {t11 + 50p} 1 {t11 + 150p} 1 {t11 + 200p} 0)

* photons in reset, 0.1, 0.3, 0.6 and 1.0 ns after the reset gate rises in the
* cycles that start at t3, t5, t7 and t9
BRG_COPY RG_COPY 0 V = v(xpixel.xaqc.rg)
xreset_photon4 PH4 RG_COPY VDD photon_in_reset start={t3} offset=0.1n
xreset_photon6 PH6 RG_COPY VDD photon_in_reset start={t5} offset=0.3n
xreset_photon8 PH8 RG_COPY VDD photon_in_reset start={t7} offset=0.6n
xreset_photon10 PH10 RG_COPY VDD photon_in_reset start={t9} offset=1.0n

* photon 0.1 ns after the re-arm of the cycle that starts at t11
BSWG_COPY SWG_COPY 0 V = v(xpixel.swg)
BFLAG_COPY FLAG_COPY 0 V = v(xpixel.xaqc.flag)
xrearm_photon12 PH12 RG_COPY SWG_COPY FLAG_COPY ANODE VDD VK VKL photon_after_rearm start={t11} offset=0.1n
BPHOTON PH 0 V = max(max(max(v(PH_TIMED), v(PH4)), max(v(PH6), max(v(PH8), v(PH10)))), v(PH12))

.tran 1n 1.62u 0 100p

.control
run
let avalanche = v.xspad.vaval#branch
let qg = v(xpixel.xaqc.qg)
let rg = v(xpixel.xaqc.rg)
write function.raw ph anode out qg rg avalanche vdd vq
.endc
.end
