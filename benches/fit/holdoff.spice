Balqua model fit: hold-off at each code 0 to 7, from the operating point

* The code steps 8 ns before each photon, as in the hold-off bench.
.param first = 30n
.param cycle = 20n
xrails VDD VQ VK VKL IBIAS 0 settled_rails

xpixel ANODE CATHODE VDD VQ 0 VK VKL IBIAS HO2 HO1 HO0 OUT pixel
xspad CATHODE ANODE PH spad
COUT OUT 0 20f

* code pins through 1 kOhm, 100 ps edges
.param step = {first - 8n}
VHO0 HO0_DRIVE 0 pwl(0 0
+ {step + cycle} 0 {step + cycle + 100p} {vdd} {step + 2 * cycle} {vdd} {step + 2 * cycle + 100p} 0
+ {step + 3 * cycle} 0 {step + 3 * cycle + 100p} {vdd} {step + 4 * cycle} {vdd} {step + 4 * cycle + 100p} 0
+ {step + 5 * cycle} 0 {step + 5 * cycle + 100p} {vdd} {step + 6 * cycle} {vdd} {step + 6 * cycle + 100p} 0
+ {step + 7 * cycle} 0 {step + 7 * cycle + 100p} {vdd})
VHO1 HO1_DRIVE 0 pwl(0 0
+ {step + 2 * cycle} 0 {step + 2 * cycle + 100p} {vdd} {step + 4 * cycle} {vdd} {step + 4 * cycle + 100p} 0
+ {step + 6 * cycle} 0 {step + 6 * cycle + 100p} {vdd})
VHO2 HO2_DRIVE 0 pwl(0 0 {step + 4 * cycle} 0 {step + 4 * cycle + 100p} {vdd})
RHO0 HO0_DRIVE HO0 1k
RHO1 HO1_DRIVE HO1 1k
RHO2 HO2_DRIVE HO2 1k

VPH PH 0 pulse(0 1 {first} 50p 50p 100p {cycle} 8)

* a 10 ps step, as in the hold-off bench, which reads code 0 4% short at 100 ps
.tran 10p {first + 8 * cycle} 0 10p

.control
run
let qg = v(xpixel.xaqc.qg)
let rg = v(xpixel.xaqc.rg)
write holdoff.raw ph qg rg vdd
.endc
.end
