Balqua power-up bench: blanking flag forced set, everything else idle
.include cells/pixel.spice
.include benches/spad.spice
.include benches/rails.spice

* Rails already up and the bias settled, so the operating point holds the
* forced state: the flag set after a finished reset, with the blanking time
* still running. The flag must clear by itself and the photon that arrives
* while it is set must be counted once it clears.
xrails VDD VQ VK VKL IBIAS 0 settled_rails
RHO2 HO2 0 1k
RHO1 HO1 0 1k
RHO0 HO0 0 1k

xpixel ANODE CATHODE VDD VQ 0 VK VKL IBIAS HO2 HO1 HO0 OUT pixel
xspad CATHODE ANODE PH spad
COUT OUT 0 20f

.ic v(xpixel.xaqc.flag)={vdd} v(xpixel.xaqc.xsequencer_flag_n)=0
.ic v(xpixel.xaqc.xsequencer_latch_n)={vdd} v(xpixel.xaqc.latch)=0
.ic v(xpixel.xaqc.xsequencer_time1)=0 v(xpixel.xaqc.xsequencer_time2)={vdd}
.ic v(xpixel.xaqc.xsequencer_time3)=0 v(xpixel.xaqc.xsequencer_clear)=0

* photons at 0.5 ns, while the flag is still set, and at 20 ns
VPH PH 0 pwl(0 0 0.5n 0 0.55n 1 0.65n 1 0.7n 0 20n 0 20.05n 1 20.15n 1 20.2n 0)

.tran 0.1n 40n

.control
run
let avalanche = v.xspad.vaval#branch
let qg = v(xpixel.xaqc.qg)
let rg = v(xpixel.xaqc.rg)
let flag = v(xpixel.xaqc.flag)
write powerup.raw ph anode out qg rg flag avalanche vdd vq
.endc
.end
