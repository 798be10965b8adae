Balqua SPAD pixel front end
===========================

Balqua quenches one SPAD from both terminals on SKY130. The anode is driven by
an active quenching circuit in a 5 V domain, and the cathode sits on a 10 kOhm
res_high_po resistor (R_KQ) to VK = 10 V. During the avalanche the anode rises
and the cathode falls, so the junction discharges through the anode and cathode
capacitances in series and less charge flows than with the cathode tied to VK.
During reset a pMOS shorts R_KQ, so the cathode is held at VK while the anode is
pulled back to 0 V, instead of recovering with R_KQ's time constant.

Three blocks are drawn in this release: the anode AQC, the level shifter and
the cathode switch. Each passes DRC and LVS, and each meets its own row on its
extracted netlist at every corner. The pixel benches simulate the three drawn
blocks extracted, and the hold-off timer and monostable as schematics with
junction areas and estimated wire loads. Every figure below names the run that
made it.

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

Supply order
------------

VDD, VQ and IBIAS must be up before VK, VK must be removed first, and VKL must
follow VK so that VK - VKL never exceeds 5.5 V. With VK up and VQ absent, the
quench pMOS's drain junction clamps the anode near 0.6 V, and R_KQ then feeds
the avalanche more than its 100 uA hold current, so one photon latches it until
VQ arrives. Every sign-off bench that ramps its supplies follows the order.

``make supply-order`` runs the wrong order: VDD and the bias first, VK and VKL
at 4 to 10 ns, VQ held at 0 V until 300 ns, and one photon at 100 ns. The
latched avalanche lasts until VQ comes up, at every corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Latched current
     - Duration
     - Charge
   * - tt
     - 181 uA
     - 200.7 ns
     - 36.7 pC
   * - ss_cold
     - 163 uA
     - 200.2 ns
     - 33.1 pC
   * - ss_hot
     - 168 uA
     - 200.2 ns
     - 34.2 pC
   * - ff_cold
     - 199 uA
     - 200.9 ns
     - 40.4 pC
   * - ff_hot
     - 205 uA
     - 200.8 ns
     - 41.6 pC

Operation
---------

In idle a 1 uA keeper holds the anode at 0 V and R_KQ holds the cathode at VK,
so the SPAD sees 10 V, 3 V above its 7 V breakdown. A photon starts the
avalanche. The anode rises and the cathode falls until the sense inverter,
skewed to trip near 1.2 V, sets the sequencer's latch. The quench pMOS then
lifts the anode to VQ = 4.0 V, which leaves the SPAD 1 V below breakdown, and
the hold-off timer starts. The sense inverter's load is switched off while the
latch is set, so it draws no current with the anode at VQ.

The timer discharges a ramp, precharged to VQ, with a 28 uA mirror of the
IBIAS diode. A base capacitor sets code 0 together with the logic delays, and
HO0 to HO2 switch 1, 2 and 4 thick-oxide nMOS capacitor units onto the ramp;
a deselected unit is held at VQ, so a code change during a hold-off gives a
hold-off between the two settings. The mirror is split into a group that idles
in triode and one that idles cut off, whose turn-on charges cancel on the bias
node. A trip inverter on VQ ends the hold-off. The hold-off runs from the
quench gate falling to the reset gate rising, and its nominal value is 2 ns +
code x 8/7 ns.

When the timer ends, the sequencer sets a blanking flag, clears its latch so
that the quench turns off, and one gate after the timer's output fires a
current pulse into the cathode domain. A cascoded sink and a pMOS diode load
carry it across, and the monostable pulls the shorting switch's gate down in one
stage. The blanking flag sets the reset gate once the quench gate is back near
VQ, so quench and reset never conduct together, and the switch conducts before
the reset gate reaches 1 V at every corner. The reset nMOS then pulls the anode
to 0 V for about 1 ns. The switch releases at least 0.36 ns after the reset,
with a half-size dummy whose gate moves on the complementary edge to absorb its
channel charge. The blanking flag clears after the reset, and from then on the
sense level alone can start a new detection. The pixel is armed again once the
switch has released, the flag has cleared and the anode is within 50 mV of 0 V.

Performance
-----------

The table gives each figure at tt and at its worst corner in the run ``signoff
run`` of each configuration in ``signoff/`` made by ``bash .ci/run`` on a clean
clone of this release (corners tt, ss_cold, ss_hot, ff_cold, ff_hot). Rows
marked extracted come from the drawn blocks' own configurations; the others
come from the pixel benches, with the level shifter and cathode switch
extracted and the AQC, hold-off timer and monostable as schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Typical (tt)
     - Worst
   * - Avalanche charge per detection
     - 550 fC
     - 380 fC
     - 385 fC (ff_hot)
   * - 1T reference charge, same bench
     -
     - 426 fC
     -
   * - 2T over 1T charge (stretch)
     - 0.85
     - 0.891
     - 0.902 (ff_hot)
   * - Quench delay, photon to anode at 3.6 V
     - 2 ns
     - 0.79 ns
     - 0.96 ns (ss_hot)
   * - Quench delay, AQC alone, extracted
     - 2 ns
     - 1.09 ns
     - 1.37 ns (ss_hot)
   * - Dead time at code 3, photon to re-arm
     - 12 ns
     - 7.26 ns
     - 8.27 ns (ss_hot)
   * - Cathode distance from VK, release edge to re-arm
     - 50 mV
     - 7.7 mV
     - 8.2 mV (ss_cold)
   * - Cathode distance, resistor and switch alone, extracted
     - 50 mV
     - 9.1 mV
     - 10.9 mV (ss_cold)
   * - Anode distance from 0 V, reset release to re-arm
     - 50 mV
     - 28 mV
     - 43 mV (ff_hot)
   * - Switch conducting before RG reaches 1 V
     - 0 ns
     - 0.38 ns
     - 0.28 ns (ff_cold)
   * - Switch release after the reset release
     - 0.2 ns
     - 0.50 ns
     - 0.40 ns (ff_cold)
   * - Hold-off error, codes 0 to 7
     - 25%
     - 11.9%
     - 21.6% (ss_hot)
   * - Hold-off error, 20 mismatch samples at tt
     - 25%
     -
     - 13.7%
   * - Hold-off error, 20 mismatch samples at ss_hot
     - 25%
     -
     - 23.1%
   * - Hold-off with the code changed from 3 to 7
     - between codes 3 and 7
     - 8.22 ns
     - inside at every corner
   * - Sense threshold, 30 mismatch samples at tt
     - 0.5 to 1.4 V
     -
     - 1.166 to 1.196 V
   * - Level-shifter pulses missed, extracted
     - 0
     - 0
     - 0
   * - Quiescent current, all rails and the bias
     - 4 uA
     - 2.03 uA
     -
   * - Energy per detection at code 3, delivered
     - 30 pJ (12 pJ stretch)
     - 20.3 pJ
     -
   * - Largest gate-pair voltage
     - 5.5 V
     - 5.15 V
     - 5.67 V (ff_hot)
   * - Largest drain-to-source voltage
     - 10.5 V
     - 6.52 V
     - 6.56 V (ss_cold)
   * - Largest junction voltage
     - 10.5 V
     - 10.0 V
     - 10.0 V

Energy counts what each rail delivers over the detection, less its idle power.
A rail that takes current in earns no credit, because whatever holds it burns
that energy. At tt (same run, pixel bench)
the 20.3 pJ split as below. VKL takes in 496 fC per detection from the cathode
logic, which whatever holds VKL must sink.

.. list-table::
   :header-rows: 1

   * - Block
     - Rail
     - Energy
   * - AQC (sense, quench, reset, sequencer)
     - VDD
     - 5.82 pJ
   * - AQC (quench lift)
     - VQ
     - 1.35 pJ
   * - hold-off timer
     - VDD
     - 1.32 pJ
   * - hold-off timer
     - VQ
     - 1.70 pJ
   * - level shifter
     - VK
     - 2.38 pJ
   * - monostable
     - VK
     - 3.93 pJ
   * - cathode switch (the avalanche from VK)
     - VK
     - 4.14 pJ

By rail the figure is VDD 7.12, VQ 2.98 and VK 10.13 pJ, and VKL delivers
0.07 pJ. The avalanche and the quench lift are about 5.5 pJ of it. Over the
corners the energy runs from 18.0 pJ (ss_cold) to 23.3 pJ (ff_hot).

The hold-off codes, in ns, from the same run (no mismatch):

.. list-table::
   :header-rows: 1

   * - Corner
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - Error
   * - nominal
     - 2.00
     - 3.14
     - 4.29
     - 5.43
     - 6.57
     - 7.71
     - 8.86
     - 10.00
     - 
   * - tt
     - 1.89
     - 2.77
     - 3.88
     - 5.01
     - 6.12
     - 7.29
     - 8.48
     - 9.71
     - 11.9%
   * - ss_cold
     - 1.81
     - 2.56
     - 3.66
     - 4.78
     - 5.88
     - 7.05
     - 8.25
     - 9.49
     - 18.7%
   * - ss_hot
     - 2.43
     - 3.10
     - 4.25
     - 5.38
     - 6.47
     - 7.63
     - 8.78
     - 9.99
     - 21.6%
   * - ff_cold
     - 1.57
     - 2.58
     - 3.67
     - 4.79
     - 5.91
     - 7.10
     - 8.30
     - 9.56
     - 21.6%
   * - ff_hot
     - 2.11
     - 3.07
     - 4.19
     - 5.31
     - 6.42
     - 7.60
     - 8.77
     - 10.00
     - 5.4%

Most of the spread is code 0, which carries the sequencer's DONE to RG delay
(0.8 ns at ff_cold to 1.4 ns at ss_hot). The first unit adds only 0.67 to
1.01 ns against 1.14 ns, so code 1 is the short one at tt and ss_cold.

.. figure:: pixel_tt.png

   One detection at code 3, tt: anode, cathode and gates (top), and the
   avalanche current of the 2T pixel and of the 1T reference from the same
   photon (bottom). Generated by ``make plots`` from the pixel bench, with the
   AQC as a schematic and the level shifter and switch extracted.

.. figure:: holdoff_tt.png

   Hold-off against code at tt, with the nominal line and the 25% band.
   Generated by ``make plots``.

Photon during reset
-------------------

A photon that arrives once the junction is back above breakdown, while the
reset nMOS still clamps the anode, draws avalanche current through the reset
nMOS and the switch until the reset releases. After that it sees a free anode
and a held cathode, like the 1T reference, and is counted once blanking clears.
The reset_photon bench (rows reset_photon_charge and reset_photon_count) times
a second photon from the reset gate's rise at 0.1, 0.3, 0.6 and 1.0 ns.

Each cell gives the second photon's avalanche charge (run ``signoff run
signoff/balqua.toml`` of this release, rows reset_photon_charge and
reset_photon_count). Every run counted each photon exactly once.

.. list-table::
   :header-rows: 1

   * - Photon after RG rises
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 0.1 ns
     - 1085 fC
     - 957 fC
     - 1173 fC
     - 1016 fC
     - 1245 fC
   * - 0.3 ns
     - 1065 fC
     - 936 fC
     - 1157 fC
     - 974 fC
     - 1225 fC
   * - 0.6 ns
     - 811 fC
     - 764 fC
     - 1044 fC
     - 685 fC
     - 988 fC
   * - 1.0 ns
     - 479 fC
     - 397 fC
     - 694 fC
     - 399 fC
     - 565 fC

Every second photon avalanched and was counted exactly once. The charge of an
early one stays about twice the 550 fC row, because the reset lasts 0.8 to
1.3 ns: a shorter reset left the anode 55 to 88 mV high as the cathode
recovered. This row is open (see Limits of this release).

Release edge of the shorting switch
-----------------------------------

``make switch-edge`` varies the width of the switch gate's release pull-up (and
of its driver) in the pixel bench, at code 3. The cathode figure is the worst
distance from VK from the middle of the release edge to re-arm. The dummy's
edge stays where it is, so a faster switch edge leaves part of its kick
uncancelled; the design's 0.14 ns edge (tt) sits near the minimum.

.. list-table::
   :header-rows: 1

   * - Edge (10-90%), tt
     - Cathode, tt
     - Dead time, tt
     - Edge, ss_hot
     - Cathode, ss_hot
     - Dead time, ss_hot
   * - 0.066 ns
     - 63.7 mV
     - 7.19 ns
     - 0.073 ns
     - 66.5 mV
     - 8.19 ns
   * - 0.094 ns
     - 31.1 mV
     - 7.18 ns
     - 0.118 ns
     - 31.8 mV
     - 8.18 ns
   * - 0.141 ns (design)
     - 7.7 mV
     - 7.26 ns
     - 0.194 ns
     - 8.1 mV
     - 8.27 ns
   * - 0.184 ns
     - 6.0 mV
     - 7.30 ns
     - 0.223 ns
     - 4.9 mV
     - 8.33 ns
   * - 0.246 ns
     - 14.3 mV
     - 7.38 ns
     - 0.298 ns
     - 11.9 mV
     - 8.43 ns
   * - 0.320 ns
     - 18.8 mV
     - 7.47 ns
     - 0.397 ns
     - 18.4 mV
     - 8.54 ns

Crossings
---------

``make crossings`` runs each block's shortest bench once at corners that the
specification's ranges allow outside the five locked ones: ss at 5.5 V and
-20 C with passives high, ff at 4.5 V and 85 C with passives low, and ff at
5.5 V and -20 C with passives high, plus sf at 4.5 V and -20 C and fs at 5.5 V
and 85 C for the sense threshold. No mismatch samples were run there.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - ss, 5.5 V, -20 C, high
     - ff, 4.5 V, 85 C, low
     - ff, 5.5 V, -20 C, high
   * - sense: threshold
     - 1.278 V
     - 1.068 V
     - 1.215 V
   * - holdoff: worst error, codes 0 to 7
     - 16.4%
     - 6.0%
     - 21.6%
   * - function: count errors, quench and reset overlap
     - 0, 0 ns
     - 0, 0 ns
     - 0, 0 ns
   * - aqc (extracted): quench delay
     - 1.04 ns
     - 1.18 ns
     - 0.92 ns
   * - lshift (extracted): count errors, delay
     - 0, 0.19 ns
     - 0, 0.25 ns
     - 0, 0.18 ns
   * - kswitch (extracted): cathode error
     - 10.6 mV
     - 8.6 mV
     - 5.5 mV

The sense threshold reads 1.036 V at sf (4.5 V, -20 C) and 1.323 V at fs
(5.5 V, 85 C), inside 0.5 to 1.4 V. Every block works at every crossing and
meets the rows it has at the locked corners. As in the sign-off runs, the
pixel benches there simulate the AQC as a schematic and the level shifter and
cathode switch extracted (``make crossings``, runs
``build/signoff/crossings_*``).

Layout
------

Each drawn block is a short Magic Tcl script in ``layout/`` that places the
kit's generated devices and draws their straps; ``make layout`` writes the GDS
into ``build/layout/``. Each has a configuration of its own in ``signoff/``,
whose run checks DRC (the kit's KLayout deck and Magic), LVS (Magic and Netgen)
and one row on the extracted netlist at the five corners. The figures below
come from the same clean-clone CI run.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Content
     - Row, extracted
   * - aqc
     - 66.2 x 28.8 um (1908 um2)
     - an nMOS row in the substrate, pMOS rows in a VQ well (quench) and a VDD
       well, metal2 track bands between the rows
     - quench delay 0.92 to 1.37 ns
   * - lshift
     - 24.6 x 8.7 um (213 um2)
     - sink and cascode in the substrate; load, pull-up and receiver in a deep
       n-well at VK, the receiver's nMOS in its own p-well at VKL
     - 0 pulses missed over the train, every corner
   * - kswitch
     - 10.3 x 16.4 um (168 um2)
     - R_KQ over the n-well at VK; the switch's two fingers and the dummy's one
       side by side with matched gate contacts
     - cathode error 6.1 to 10.9 mV

The planted layout fault (``tests/faults/dummy_gate_on_swg.patch``) draws the
switch's gate strap across the dummy's gate, a slip of the drawing script, and
LVS catches it.

.. figure:: layout_aqc.png

   The AQC. Generated by ``make layout-png`` from the built layout.

.. figure:: layout_lshift.png

   The level shifter. Generated by ``make layout-png``.

.. figure:: layout_kswitch.png

   The cathode resistor, the shorting switch and its dummy. Generated by
   ``make layout-png``.

Power-up and bias
-----------------

The bias settles slowly. IBIAS (2 uA) charges the gates of the 5/5 mirror units
and their decoupling, and the bias node is within 1 mV of its final value 0.75
to 0.85 us after the bias is applied. Until the first hold-off ends, the pixel
waits in hold-off, dead but safe. The sign-off benches place their first photon
at 1.5 us. A blanking flag that powers up set clears by itself, because it
clears on the level of the latch, the timer output and the reset gate, and a
photon that arrives meanwhile is counted once it clears (the powerup bench).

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
  its drain reaches 10 V against the substrate. The cascode alone sees more
  than 5.5 V from drain to source (up to 6.56 V), inside the 10.5 V drain
  rating of the g5v0d10v5 devices.
- A pMOS of 6/0.5 with a half-size dummy replaces the pnp, and the switch turns
  on before the reset nMOS so the cathode is held while the anode falls.
- R_KQ is 10 kOhm of res_high_po. With this SPAD the cathode capacitance (about
  170 fF) is larger than the anode's (about 80 fF), so the series combination
  stays close to the anode's and the 2T pixel saves only about 11% of the charge
  against the 1T reference, where the board's small cathode capacitance gave a
  threefold gain in after-pulsing.
- R_KQ went from the board's 4.7 kOhm to 10 kOhm. Section II of the paper
  gives the 2T passive quench its shortest time constant once R_k is more than
  about five times the SPAD's series resistance. With this SPAD's 1 kOhm and
  res_high_po's spread over the corners, 10 kOhm keeps that margin everywhere.
  The longer cathode recovery that a larger R_KQ would bring does not apply,
  because the switch shorts R_KQ during reset.

This release has no clocked logic. The sequencer is asynchronous 5 V custom
logic inside the AQC and is verified as circuits, so no block goes through the
OpenROAD flow. The gated-mode enable and the shared TDC interface of a later
release will bring synthesisable logic.

Limits of this release
----------------------

- The tables above that name the clean-clone run at commit a4533b7 were made
  with the AQC simulated as a schematic. With the drawn AQC extracted in the
  pixel (``signoff run signoff/balqua.toml`` at commit d0c06ed) every pixel row
  is met: charge 408 to 412 fC, quench delay 1.18 to 1.72 ns, dead time 7.5 to
  9.7 ns, cathode error 10.2 mV worst, hold-off 17.5% worst (18.6% over 20
  samples at ss_hot), and 29.7 pJ at tt. The supply ramp
  leaves 0.4 ns of quench and reset overlap at ss_cold and ss_hot while VDD
  passes 2 to 2.5 V (none in operation).
- A photon early in the reset gives up to 1240 fC (ff_hot, AQC schematic) and
  1402 fC (ss_hot, AQC extracted) against the 550 fC of a normal detection's
  row, because the reset lasts about 1 ns.
- Gate pairs reach 5.67 V at VDD = 5.5 V (ff_cold and ff_hot, AQC schematic)
  and 5.74 V with the AQC extracted: fast logic nodes overshoot their rails by
  50 to 250 mV.
- The 2T charge is about 0.89 of the 1T reference's, missing the 0.85 stretch,
  and the energy misses the 12 pJ stretch.
- The real-number model and its agreement row are not built yet.
