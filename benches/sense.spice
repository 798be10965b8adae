Balqua sense bench: threshold of the sense inverter, loaded by the sequencer
VDD VDD 0 {vdd}
VQ VQ 0 {vq}
VANODE ANODE 0 0
* DONE held high keeps the detection latch reset, so the sense load is on
* as it is whenever the pixel is armed
VDONE DONE 0 {vdd}
xaqc ANODE DONE START LSP OUT 0 VQ VDD 0 aqc
COUT OUT 0 20f

.dc VANODE 0 2 2m

.control
run
let sn = v(xaqc.sn)
write sense.raw anode sn vdd
.endc
.end
