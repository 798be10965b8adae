Balqua code change bench: photons at code 3 and code 7, then code 3 changed to 7 halfway through a hold-off
.include cells/pixel.spice
.include benches/spad.spice
.include benches/rails.spice

.param first = 1.5u
.param cycle = 20n

xrails VDD VQ VK VKL IBIAS 0 rails
xpixel ANODE CATHODE VDD VQ 0 VK VKL IBIAS HO2 HO1 HO0 OUT pixel
xspad CATHODE ANODE PH spad
COUT OUT 0 20f

* code pins through 1 kOhm, 100 ps edges
* HO1 and HO0 stay high. HO2 rises 8 ns before the second photon, falls 8 ns
* before the third, and rises again 3.4 ns after the third photon, about the
* middle of its code 3 hold-off.
.param change = {first + 2 * cycle + 3.4n}
VHO0 HO0_DRIVE 0 pwl(0 0 1n 0 4n {vdd})
VHO1 HO1_DRIVE 0 pwl(0 0 1n 0 4n {vdd})
VHO2 HO2_DRIVE 0 pwl(0 0
+ {first + cycle - 8n} 0 {first + cycle - 8n + 100p} {vdd}
+ {first + 2 * cycle - 8n} {vdd} {first + 2 * cycle - 8n + 100p} 0
+ {change} 0 {change + 100p} {vdd})
RHO0 HO0_DRIVE HO0 1k
RHO1 HO1_DRIVE HO1 1k
RHO2 HO2_DRIVE HO2 1k

VPH PH 0 pulse(0 1 {first} 50p 50p 100p {cycle} 3)

.tran 1n {first + 3 * cycle} 0 100p

.control
run
* photons at 1.5, 1.52 and 1.54 us, as set by first and cycle above
meas tran supply find v(vdd) at=1.4u
let half = supply / 2
meas tran start3 when v(xpixel.xaqc.qg)=$&half fall=1 from=1.5u
meas tran end3 when v(xpixel.xaqc.rg)=$&half rise=1 from=1.5u
meas tran start7 when v(xpixel.xaqc.qg)=$&half fall=1 from=1.52u
meas tran end7 when v(xpixel.xaqc.rg)=$&half rise=1 from=1.52u
meas tran start_changed when v(xpixel.xaqc.qg)=$&half fall=1 from=1.54u
meas tran end_changed when v(xpixel.xaqc.rg)=$&half rise=1 from=1.54u
let code3_ns = (end3 - start3) * 1e9
let code7_ns = (end7 - start7) * 1e9
let changed_ns = (end_changed - start_changed) * 1e9
let low_ns = code3_ns
let high_ns = code7_ns
if code7_ns < code3_ns
  let low_ns = code7_ns
  let high_ns = code3_ns
end
let outside_ns = 0
if changed_ns > high_ns
  let outside_ns = changed_ns - high_ns
end
if changed_ns < low_ns
  let outside_ns = low_ns - changed_ns
end
print code3_ns code7_ns changed_ns outside_ns
.endc
.end
