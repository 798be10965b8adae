Balqua SPAD pixel front end
===========================

Balqua quenches one SPAD from both terminals on SKY130. The anode is driven by
an active quenching circuit in a 5 V domain, and the cathode sits on a 10 kOhm
res_high_po resistor (R_KQ) to VK = 10 V. During the avalanche the anode rises
and the cathode falls, so the junction discharges through the anode and cathode
capacitances in series and less charge flows than with the cathode tied to VK.
During reset a pMOS shorts R_KQ, so the cathode is held at VK while the anode is
pulled back to 0 V, instead of recovering with R_KQ's time constant.

This first release is a schematic. Every figure below comes from ngspice runs
of the transistor netlist with junction areas and estimated wire loads, and
names the run that made it. Layout, extraction and the real-number model follow.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Domain
     - Direction
     - Function
   * - ANODE
     - anode
     - inout
     - SPAD anode
   * - CATHODE
     - cathode
     - inout
     - SPAD cathode
   * - VDD
     - anode
     - supply
     - 4.5 to 5.5 V, sense, sequencer and timer logic
   * - VQ
     - anode
     - supply
     - 4.0 V quench rail (Vov + Vho), also the timer's reference
   * - VSS
     - both
     - ground
     - 0 V, substrate
   * - VK
     - cathode
     - supply
     - 10.0 V, SPAD bias, n-wells and deep n-well of the cathode domain
   * - VKL
     - cathode
     - supply
     - VK - 5 V, p-well of the cathode domain and the level shifter's cascode gate
   * - IBIAS
     - anode
     - input
     - 2 uA reference current into an nMOS diode
   * - HO2, HO1, HO0
     - anode
     - input
     - hold-off code, static, VDD or VSS levels
   * - OUT
     - anode
     - output
     - detection pulse, high from the detection to the end of the hold-off

Operation
---------

In idle a 1 uA keeper holds the anode at 0 V and R_KQ holds the cathode at VK,
so the SPAD sees 10 V, 3 V above its 7 V breakdown. A photon starts the
avalanche. The anode rises and the cathode falls until the sense inverter,
skewed to trip near 0.93 V, sets the sequencer's latch. The quench pMOS then
lifts the anode to VQ = 4.0 V, which leaves the SPAD 1 V below breakdown, and
the hold-off timer starts.

The timer discharges a ramp, precharged to VQ, with a x15 mirror of the IBIAS
diode. The ramp's own parasitics set code 0, and HO0 to HO2 switch 1, 2 and 4
thick-oxide nMOS capacitor units onto it. A trip inverter on VQ ends the hold-off. The hold-off
runs from the quench gate falling to the reset gate rising, and its nominal
value is 2 ns + code x 8/7 ns.

When the timer ends, the sequencer sets a blanking flag, turns the quench off
and fires a 0.6 ns current pulse into the cathode domain. A cascoded sink and a
pMOS diode load carry it across, and a monostable turns the shorting switch on
for about 1.8 ns (tt). The reset nMOS pulls the anode to 0 V for about 1.1 ns (tt),
after a short delay that lets the switch hold the cathode first. The switch
releases at least 0.55 ns after the reset, with a half-size dummy on the
complementary edge to absorb its channel charge. The blanking flag clears about
1.5 ns after the latch, the timer output and the reset gate are all low, and
from then on the sense level alone can start a new detection. The pixel is armed
again once the switch has released.

Performance
-----------

The table gives each figure at its worst corner in the run ``signoff run
signoff/balqua.toml`` of this release (corners tt, ss_cold, ss_hot, ff_cold,
ff_hot; 30 mismatch samples of the sense threshold and 20 of the hold-off at
tt). All figures are schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Typical (tt)
     - Worst
   * - Avalanche charge per detection
     - 550 fC
     - 385 fC
     - 393 fC (ff_cold)
   * - 1T reference charge, same bench
     -
     - 441 fC
     -
   * - 2T over 1T charge (stretch)
     - 0.85
     - 0.873
     - 0.904 (ff_cold)
   * - Quench delay, photon to anode at 3.6 V
     - 2 ns
     - 0.77 ns
     - 0.91 ns (ss_hot)
   * - Dead time at code 3
     - 12 ns
     - 7.78 ns
     - 8.73 ns (ss_hot)
   * - Cathode distance from VK when reset ends
     - 50 mV
     - 5.9 mV
     - 7.1 mV (ff_hot)
   * - Anode distance from 0 V when reset ends
     - 50 mV
     - 6.5 mV
     - 28 mV (ff_hot)
   * - Hold-off error, codes 0 to 7
     - 25%
     - 7.0%
     - 22.7% (ss_hot)
   * - Hold-off error, 20 mismatch samples at tt
     - 25%
     -
     - 9.4%
   * - Sense threshold, 30 mismatch samples at tt
     - 0.5 to 1.4 V
     -
     - 0.926 to 0.955 V
   * - Quiescent current, all rails and the bias
     - 4 uA
     - 2.03 uA
     -
   * - Energy per detection at code 3
     - 30 pJ (12 pJ stretch)
     - 27.3 pJ
     -

Energy at tt splits by rail as 13.6 pJ from VDD, 4.1 pJ from VQ and 14.0 pJ
from VK, less 4.4 pJ returned into VKL. The cathode logic (monostable and level
shifter) and the sequencer take most of it, well above the plan's lines of 1.0,
1.5 and 3.5 pJ, so the 12 pJ stretch is missed and the 30 pJ row has little
margin left for extraction.

The hold-off codes at tt, in ns, are 1.98, 2.92, 4.10, 5.33, 6.57, 7.85, 9.14
and 10.47. Most of the corner spread sits in the fixed part: code 0 runs from
1.70 ns at ff_cold to 2.45 ns at ss_hot.

.. figure:: pixel_tt.png

   One detection at code 3, tt: anode, cathode and gates (top), and the
   avalanche current of the 2T pixel and of the 1T reference from the same
   photon (bottom). Generated by ``make plots``.

.. figure:: holdoff_tt.png

   Hold-off against code at tt, with the nominal line and the 25% band.
   Generated by ``make plots``.

Photon during reset
-------------------

A photon that arrives once the junction is back above breakdown, while the
reset nMOS still clamps the anode, draws avalanche current through the reset
nMOS and the switch until the reset releases. After that it sees a free anode
and a held cathode, like the 1T reference, and is counted once blanking clears.
The table comes from ``make photon-in-reset`` (the pixel bench with a second
photon timed from the reset gate's rise).

Each cell gives the second photon's avalanche charge and the count errors over
the run (avalanches without exactly one OUT pulse plus OUT pulses without an
avalanche). Every second photon avalanched and was counted exactly once. The
charge reaches 2.9 times a normal detection's when the photon lands early in the
reset, because the reset is held for about 1.1 ns (tt) so the cathode can
recover under it. A 0.6 ns reset would cut this charge, but it left the anode
up to 150 mV above 0 V (see the design notes).

.. list-table::
   :header-rows: 1

   * - Photon after RG rises
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 0.1 ns
     - 1048 fC, 0
     - 1118 fC, 0
     - 1112 fC, 0
     - 998 fC, 0
     - 989 fC, 0
   * - 0.3 ns
     - 999 fC, 0
     - 1092 fC, 0
     - 1107 fC, 0
     - 894 fC, 0
     - 950 fC, 0
   * - 0.6 ns
     - 786 fC, 0
     - 866 fC, 0
     - 968 fC, 0
     - 572 fC, 0
     - 728 fC, 0
   * - 1.0 ns
     - 420 fC, 0
     - 461 fC, 0
     - 631 fC, 0
     - 413 fC, 0
     - 419 fC, 0

Power-up and bias
-----------------

The bias settles slowly. IBIAS (2 uA) charges the gates of the 5/5 mirror units
and their decoupling, and the pixel leaves its power-up hold-off about 0.8 us
after the bias is applied. Until then the timer cannot end, so the pixel waits
in hold-off, dead but safe. The sign-off benches place their first photon at
1.5 us. A blanking flag that powers up set clears by itself within the blanking
time, because it clears on the level of the latch, the timer output and the
reset gate, and a photon that arrives meanwhile is counted once it clears (the
powerup bench).

From a board to one die
-----------------------

The published double-terminal circuit (F. Malanga et al., "Double-Terminal
Quenching Topology for Threefold After-Pulsing Reduction: Model and Experimental
Validation", IEEE Sensors Journal, 2024, Section IV) built the cathode switch on
a board with ECL logic, an HV npn that shifted the detection pulse up into the
cathode domain and an RF pnp switch across a 4.7 kOhm resistor. Balqua carries
the same idea into 5 V MOS on one die:

- The cathode logic runs from VK down to VKL = VK - 5 V in a deep n-well, so no
  gate sees more than 5 V.
- A current pulse from a cascoded nMOS sink replaces the npn. The cascode's gate
  sits at VKL, which keeps the sink's gate-to-drain voltage within 5.5 V while
  its drain reaches 10 V against the substrate.
- A pMOS of 6/0.5 with a half-size dummy replaces the pnp, and the switch turns
  on before the reset nMOS so the cathode is held while the anode falls.
- R_KQ is 10 kOhm of res_high_po. With this SPAD the cathode capacitance (about
  170 fF) is larger than the anode's (about 80 fF), so the series combination
  stays close to the anode's and the 2T pixel saves only about 13% of the charge
  against the 1T reference, where the board's small cathode capacitance gave a
  threefold gain in after-pulsing.

Limits of this release
----------------------

- Nothing is drawn or extracted yet. The charge and quench-delay rows of the
  specification are to be met on the extracted layout.
- The gate-pair stress row misses at VDD = 5.5 V (5.88 V at ff_cold): logic
  nodes overshoot their rails by 0.1 to 0.4 V.
- The crossings outside the locked corners have not been run.
- The real-number model and its agreement row are not built yet.
