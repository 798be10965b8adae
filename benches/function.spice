Balqua function bench: photon sequence at code 0
.include cells/pixel.spice
.include benches/spad.spice
.include benches/rails.spice

* Cycles start every 20 ns once the bias has settled. Second photons land in hold-off, at
* four points of reset (RG rises about 2.85 ns after a first photon at tt)
* and just after re-arm.
.param cycle = 20n
.param first = 1.5u
.param reset_rise = 2.85n

xrails VDD VQ VK VKL IBIAS 0 rails
xcode HO2 HO1 HO0 VDD 0 code_pins code=0
xpixel ANODE CATHODE VDD VQ 0 VK VKL IBIAS HO2 HO1 HO0 OUT pixel
xspad CATHODE ANODE PH spad
COUT OUT 0 20f

* photons, 100 ps wide with 50 ps edges
.param t1 = {first}
.param t2 = {first + 1.8n}
.param t3 = {first + cycle}
.param t4 = {first + cycle + reset_rise + 0.1n}
.param t5 = {first + 2 * cycle}
.param t6 = {first + 2 * cycle + reset_rise + 0.3n}
.param t7 = {first + 3 * cycle}
.param t8 = {first + 3 * cycle + reset_rise + 0.6n}
.param t9 = {first + 4 * cycle}
.param t10 = {first + 4 * cycle + reset_rise + 1.0n}
.param t11 = {first + 5 * cycle}
.param t12 = {first + 5 * cycle + 5.0n}
VPH PH 0 pwl(0 0
+ {t1} 0 {t1 + 50p} 1 {t1 + 150p} 1 {t1 + 200p} 0
+ {t2} 0 {t2 + 50p} 1 {t2 + 150p} 1 {t2 + 200p} 0
+ {t3} 0 {t3 + 50p} 1 {t3 + 150p} 1 {t3 + 200p} 0
+ {t4} 0 {t4 + 50p} 1 {t4 + 150p} 1 {t4 + 200p} 0
+ {t5} 0 {t5 + 50p} 1 {t5 + 150p} 1 {t5 + 200p} 0
+ {t6} 0 {t6 + 50p} 1 {t6 + 150p} 1 {t6 + 200p} 0
+ {t7} 0 {t7 + 50p} 1 {t7 + 150p} 1 {t7 + 200p} 0
+ {t8} 0 {t8 + 50p} 1 {t8 + 150p} 1 {t8 + 200p} 0
+ {t9} 0 {t9 + 50p} 1 {t9 + 150p} 1 {t9 + 200p} 0
+ {t10} 0 {t10 + 50p} 1 {t10 + 150p} 1 {t10 + 200p} 0
+ {t11} 0 {t11 + 50p} 1 {t11 + 150p} 1 {t11 + 200p} 0
+ {t12} 0 {t12 + 50p} 1 {t12 + 150p} 1 {t12 + 200p} 0)

.tran 1n 1.62u 0 100p

.control
run
let avalanche = v.xspad.vaval#branch
let qg = v(xpixel.xaqc.qg)
let rg = v(xpixel.xaqc.rg)
write function.raw ph anode out qg rg avalanche vdd vq
.endc
.end
