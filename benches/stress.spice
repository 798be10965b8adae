Balqua stress bench: terminal voltages over power-up and one detection
.include cells/pixel.spice
.include benches/spad.spice
.include benches/rails.spice

xrails VDD VQ VK VKL IBIAS 0 rails
xcode HO2 HO1 HO0 VDD 0 code_pins code=3
xpixel ANODE CATHODE VDD VQ 0 VK VKL IBIAS HO2 HO1 HO0 OUT pixel
xspad CATHODE ANODE PH spad
COUT OUT 0 20f

VPH PH 0 pwl(0 0 1.5u 0 1.50005u 1 1.50015u 1 1.5002u 0)

.tran 1n 1.52u 0 100p

* Every node is kept: the post script reads each device's terminals.
.control
run
write stress.raw all
.endc
.end
