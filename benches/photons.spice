* Balqua bench photon timing

* A photon OFFSET seconds after RG rises, on the first reset after START: a
* latch arms on the reset gate and a 1 V/ns ramp times the offset, so the
* photon lands in reset at every corner.
.subckt photon_in_reset PH RG VDD START=0 OFFSET=0
BARM ARM_SET 0 V = (v(ARM) > 0.5 || (v(RG) > v(VDD) / 2 && time > {START} && time < {START + 15n})) ? 1 : 0
RARM ARM_SET ARM 5k
CARM ARM 0 1f
BRAMP 0 RAMP I = (v(ARM) > 0.5 && v(RAMP) < 5) ? 1m : 0
CRAMP RAMP 0 1p
RRAMP RAMP 0 1g
BPHOTON PH_SET 0 V = (v(RAMP) > {OFFSET * 1e9} && v(RAMP) < {OFFSET * 1e9 + 0.15}) ? 1 : 0
RPHOTON PH_SET PH 1k
CPHOTON PH 0 20f
.ends photon_in_reset
