* Balqua bench photon timing

* A 150 ps photon OFFSET seconds after ARM rises, timed by a 1 V/ns ramp
.subckt photon_delay PH ARM OFFSET=0
BRAMP 0 RAMP I = (v(ARM) > 0.5 && v(RAMP) < {OFFSET * 1e9 + 1}) ? 1m : 0
CRAMP RAMP 0 1p
RRAMP RAMP 0 1g
BPHOTON PH_SET 0 V = (v(RAMP) > {OFFSET * 1e9} && v(RAMP) < {OFFSET * 1e9 + 0.15}) ? 1 : 0
RPHOTON PH_SET PH 1k
CPHOTON PH 0 20f
.ends photon_delay

* A photon OFFSET seconds after RG rises, on the first reset after START: a
* latch arms on the reset gate, so the photon lands in reset at every corner.
.subckt photon_in_reset PH RG VDD START=0 OFFSET=0
BARM ARM_SET 0 V = (v(ARM) > 0.5 || (v(RG) > v(VDD) / 2 && time > {START} && time < {START + 15n})) ? 1 : 0
RARM ARM_SET ARM 5k
CARM ARM 0 1f
xdelay PH ARM photon_delay offset={OFFSET}
.ends photon_in_reset

* A photon OFFSET seconds after re-arm, once SEEN is set: the reset gate has
* fallen back under 10% of VDD, the switch gate is past 90% of its swing
* toward off, the blanking flag is clear and the anode is within 50 mV of
* 0 V. Timing it from the measured re-arm keeps it just outside the dead time
* at every corner.
.subckt photon_on_rearm PH SEEN RG SWG FLAG ANODE VDD VK VKL OFFSET=0
BARM ARM_SET 0 V = (v(ARM) > 0.5 || (v(SEEN) > 0.5 && v(RG) < 0.1 * v(VDD)
+ && v(SWG) > v(VKL) + 0.9 * (v(VK) - v(VKL)) && v(FLAG) < v(VDD) / 2 && abs(v(ANODE)) < 0.05)) ? 1 : 0
RARM ARM_SET ARM 5k
CARM ARM 0 1f
xdelay PH ARM photon_delay offset={OFFSET}
.ends photon_on_rearm

* A photon OFFSET seconds after re-arm, on the first reset after START
.subckt photon_after_rearm PH RG SWG FLAG ANODE VDD VK VKL START=0 OFFSET=0
BSEEN SEEN_SET 0 V = (v(SEEN) > 0.5 || (v(RG) > v(VDD) / 2 && time > {START} && time < {START + 15n})) ? 1 : 0
RSEEN SEEN_SET SEEN 5k
CSEEN SEEN 0 1f
xarm PH SEEN RG SWG FLAG ANODE VDD VK VKL photon_on_rearm offset={OFFSET}
.ends photon_after_rearm

* A photon OFFSET seconds after re-arm, on the first reset after PREVIOUS,
* an earlier photon, so that a chain of them gives back-to-back detections
.subckt photon_next PH PREVIOUS RG SWG FLAG ANODE VDD VK VKL OFFSET=0
BAFTER AFTER_SET 0 V = (v(AFTER) > 0.5 || v(PREVIOUS) > 0.5) ? 1 : 0
RAFTER AFTER_SET AFTER 5k
CAFTER AFTER 0 1f
BSEEN SEEN_SET 0 V = (v(SEEN) > 0.5 || (v(AFTER) > 0.5 && v(RG) > v(VDD) / 2)) ? 1 : 0
RSEEN SEEN_SET SEEN 5k
CSEEN SEEN 0 1f
xarm PH SEEN RG SWG FLAG ANODE VDD VK VKL photon_on_rearm offset={OFFSET}
.ends photon_next
