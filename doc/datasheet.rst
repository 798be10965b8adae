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
follow VK so that VK - VKL never exceeds 5.5 V. Whatever holds VKL must sink
about 504 fC per detection (tt), the charge that the cathode logic draws
from VK. With VK up and VQ absent, the
quench pMOS's drain junction clamps the anode near 0.6 V, and R_KQ then feeds
the avalanche more than its 100 uA hold current, so one photon latches it until
VQ arrives. Every sign-off bench that ramps its supplies follows the order.

``make supply-order`` runs the wrong order: VDD and the bias first, VK and VKL
at 4 to 10 ns, VQ held at 0 V until 300 ns, and one photon at 100 ns. The
latched avalanche lasts until VQ comes up, at every corner (``make
supply-order`` at commit 3b17afd, runs ``build/signoff/supply_order_*``):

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
VQ, so quench and reset never conduct together (nor while the supplies ramp,
when a gate capacitor on RG keeps it below the reset nMOS's threshold), and the switch conducts before
the reset gate reaches 1 V at every corner. The reset nMOS then pulls the anode
to 0 V for about 1 ns. The switch releases at least 0.61 ns after the reset,
with a half-size dummy whose gate moves on the complementary edge to absorb its
channel charge. The blanking flag clears after the reset, and from then on the
sense level alone can start a new detection. The pixel is armed again once the
switch has released, the flag has cleared and the anode is within 50 mV of 0 V.

Performance
-----------

The table below is generated from the values of the sign-off runs that ``bash
.ci/run`` made on a clean clone of this release at commit 3b17afd (``signoff
run`` of each configuration in ``signoff/``, corners tt, ss_cold, ss_hot,
ff_cold and ff_hot). Its last column says which netlist made each figure:
"extracted" for a drawn block in its own configuration, "pixel, drawn blocks
extracted" for the pixel benches, in which the AQC, level shifter and switch
are extracted and the hold-off timer and monostable are schematics, and
"model" for the real-number model.

.. include:: results.rst

Energy counts what each rail delivers over the detection, less its idle power.
A rail that takes current in earns no credit, because whatever holds it burns
that energy. At tt the 29.76 pJ split as below (the pixel bench's figures in
the same CI run at commit 3b17afd). VKL takes in 504 fC per detection from the
cathode logic, which whatever holds VKL must sink.

.. list-table::
   :header-rows: 1

   * - Block
     - Rail
     - Energy
   * - AQC (sense, quench, reset, sequencer)
     - VDD
     - 12.88 pJ
   * - AQC (quench lift)
     - VQ
     - 1.86 pJ
   * - hold-off timer
     - VDD
     - 1.60 pJ
   * - hold-off timer
     - VQ
     - 1.78 pJ
   * - level shifter
     - VK
     - 3.57 pJ
   * - monostable
     - VK
     - 4.00 pJ
   * - cathode switch (the avalanche from VK)
     - VK
     - 4.43 pJ

By rail the figure is VDD 14.44, VQ 3.57 and VK 11.69 pJ, and VKL delivers
0.07 pJ. The avalanche and the quench lift are about 5.5 pJ of it. The AQC's
VDD share doubled when its drawn cell replaced the schematic: its signal nets
carry about 150 fF of wiring, and its starved edges and ratioed overrides draw
crowbar current (see the design notes). Over the corners the energy runs from
25.95 pJ (ss_cold) to 34.27 pJ (ff_hot). The specification gives the energy row
at tt only.

The hold-off codes, in ns, from the same CI run (the runs without mismatch):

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
     - 1.97
     - 2.97
     - 4.07
     - 5.19
     - 6.30
     - 7.49
     - 8.67
     - 9.91
     - 5.4%
   * - ss_cold
     - 1.91
     - 2.82
     - 3.90
     - 5.01
     - 6.12
     - 7.30
     - 8.49
     - 9.74
     - 10.2%
   * - ss_hot
     - 2.42
     - 3.24
     - 4.36
     - 5.48
     - 6.58
     - 7.74
     - 8.90
     - 10.11
     - 21.2%
   * - ff_cold
     - 1.75
     - 2.84
     - 3.92
     - 5.05
     - 6.17
     - 7.37
     - 8.58
     - 9.85
     - 12.7%
   * - ff_hot
     - 2.17
     - 3.22
     - 4.32
     - 5.46
     - 6.58
     - 7.75
     - 8.93
     - 10.16
     - 8.4%

Most of the spread is code 0, which carries the sequencer's path from the
timer's output through the latch clear and the quench interlock to the reset
gate. That path is a chain of gate delays, which slows by half from cold to
hot, so code 0 runs from 1.75 ns (ff_cold) to 2.42 ns (ss_hot).

.. figure:: pixel_tt.png

   One detection at code 3, tt: anode, cathode and gates (top), and the
   avalanche current of the 2T pixel and of the 1T reference from the same
   photon (bottom). Generated by ``make plots`` from the pixel bench, with the
   AQC, the level shifter and the switch extracted and the hold-off timer and
   monostable as schematics.

.. figure:: holdoff_tt.png

   Hold-off against code at tt, with the nominal line and the 25% band.
   Generated by ``make plots``.

.. figure:: holdoff_corners.png

   Hold-off against code at the five corners (top) and its error against
   2 ns + code x 8/7 ns (bottom). Generated by ``make plots``, one holdoff run
   a corner without mismatch samples.

Model
-----

The real-number model (``model/balqua_pixel.sv``) is a SystemVerilog module for
Icarus. Each phase of a detection (passive quench, active quench, hold-off,
reset and armed) is the two-node circuit of the anode and the cathode from
Section II of "Double-Terminal Quenching Topology for Threefold After-Pulsing
Reduction: Model and Experimental Validation", whose voltages follow that
section's two-pole, one-zero step responses from the boundary values of the
phase before. The phase changes are events: the sense threshold crossed plus
the loop delay, the SPAD current falling below I_TH (before or after the quench
lift), the end of the hold-off, the reset release and the switch release. It
has the pixel's pins (rails and voltages as reals, HO2 to HO0 and OUT as bits).

The model bench (``python3 -m balqua.modelbench``, a command bench of
``signoff/balqua.toml``) fits the model's parameters at each corner from short
block runs on the same netlists that sign-off simulates, the drawn blocks
extracted, and compares the model's charge with the transistor pixel's at code
3, Vov 3 V and Vho 1 V. The locked row holds the difference to 15%. The table
comes from the CI run at commit 3b17afd.

===========================  ======  =======  ======  =======  ======
Figure                       tt      ss_cold  ss_hot  ff_cold  ff_hot
===========================  ======  =======  ======  =======  ======
Model charge, fC             408.2   409.3    407.1   409.8    406.8
Transistor charge, fC        406.9   403.6    409.1   404.7    404.2
Charge error, %              0.31    1.39     0.50    1.26     0.65
Model quench delay, ns       1.297   1.323    1.559   1.072    1.254
Transistor quench delay, ns  1.388   1.417    1.686   1.176    1.383
Model dead time, ns          8.28    8.02     9.49    7.47     8.75
Transistor dead time, ns     8.47    8.15     9.77    7.63     8.94
C_AQC, fF                    37.9    37.4     36.9    38.3     38.2
C_KSW, fF                    19.7    20.0     20.2    19.0     19.2
R_KQ, kOhm                   10.00   10.79    11.35   8.65     9.10
R_Q, Ohm                     599     546      721     500      659
I_RS, mA                     1.84    1.65     1.39    2.33     1.96
R_RS, Ohm                    599     564      775     491      650
R_SW, Ohm                    906     843      1068    774      969
V_TH, V                      1.141   1.222    1.163   1.116    1.051
T_LOOP, ns                   1.058   1.081    1.291   0.857    1.016
T_HO0, ns                    2.01    1.94     2.45    1.79     2.19
T_HO1, ns                    2.99    2.84     3.24    2.86     3.23
T_HO2, ns                    4.09    3.92     4.38    3.94     4.34
T_HO3, ns                    5.21    5.03     5.50    5.07     5.47
T_HO4, ns                    6.32    6.14     6.60    6.19     6.59
T_HO5, ns                    7.51    7.32     7.76    7.38     7.76
T_HO6, ns                    8.69    8.51     8.92    8.58     8.94
T_HO7, ns                    9.93    9.76     10.12   9.84     10.17
T_RS, ns                     0.906   1.002    1.211   0.731    0.848
T_LS, ns                     -0.425  -0.377   -0.473  -0.366   -0.452
W_MONO, ns                   2.32    2.11     3.06    1.80     2.61
T_CLR, ns                    0.678   0.781    1.037   0.465    0.654
===========================  ======  =======  ======  =======  ======

The transistor figures in this table come from the model bench's own short
pixel deck, which starts from the operating point, so they differ by up to
1.7% from the pixel bench's. The model's quench delay is 0.09 to 0.13 ns
short of the transistors'. The
fitted R_Q is the quench pMOS's slope near VQ with its gate at 0 V, while in the
pixel the lift begins with the gate only halfway down. The model's own
self-checking bench (``make model-tb``, row model_bench) checks 78 cases:
photons in every phase, codes 0 to 7, and a code change from 3 to 7 and from 7
to 0 during a hold-off. It reports no failure, and its power-on test (row
model_reset) finds no unknown output.

Records
-------

The records run the pixel model in Icarus (``make count-rate`` and ``make
reset-window``, outside CI) with 2000 Poisson photons a point from fixed
seeds, at 12 rates from 1 kcps to 500 Mcps, with the parameters that the model
bench fitted at tt in the CI run at commit 3b17afd (its params.json). Idle gaps
are cut 5 ns after re-arm to keep the runs short, and the skipped time counts
in the rates. The anode is then at most 45 mV from 0 V, inside the 50 mV that
re-arm allows.

.. figure:: count_rate.png

   Output count rate against photon rate at codes 0, 3 and 7, against the
   non-paralysable formula m = n / (1 + n tau) with each code's own dead time
   (top), and the deviation (bottom). Generated by ``make count-rate`` with
   the model at commit 61a5558 (unchanged since) and those fitted parameters.

Up to 4.2 Mcps the pixel follows the formula within 0.8% at every code. Above
that it counts more, because a photon that lands in the reset once the
junction is back above breakdown is counted when blanking clears, so the
pixel is dead for less than tau after such a detection.

====  ========  ================  ==============  ===========================
Code  tau (ns)  Output, 479 Mcps  Formula         Largest deviation
====  ========  ================  ==============  ===========================
0     5.073     174 Mcps          140 Mcps        +24.5% at 479 Mcps
3     8.279     111 Mcps          96.5 Mcps       +15.0% at 479 Mcps
7     13.00     72.3 Mcps         66.3 Mcps       +10.9% at 151 Mcps
====  ========  ================  ==============  ===========================

At code 3 the share of detections that start in reset grows from 0.7% at
4.2 Mcps to 3.0% at 14 Mcps, 24% at 151 Mcps and 59% at 479 Mcps (``make
reset-window`` with the model at commit 61a5558 and the same fitted
parameters, the same seeds). From 1.3 Mcps up such a detection carries 450 to
680 fC on average and up to 1.16 pC (the one at 113 kcps carried 1043 fC),
against 409 to 411 fC for one that finds the pixel armed. The transistor runs
below give up to 1033 fC, at four photon times only; the model's reset lasts
the fitted 0.91 ns at tt.

Photon during reset
-------------------

A photon that arrives once the junction is back above breakdown, while the
reset nMOS still clamps the anode, draws avalanche current through the reset
nMOS and the switch until the reset releases. After that it sees a free anode
and a held cathode, like the 1T reference, and is counted once blanking clears.
The reset_photon bench (rows reset_photon_charge and reset_photon_count) times
a second photon from the reset gate's rise at 0.1, 0.3, 0.6 and 1.0 ns.

Each cell gives the second photon's avalanche charge (the CI run at commit
3b17afd, rows reset_photon_charge and reset_photon_count).

.. list-table::
   :header-rows: 1

   * - Photon after RG rises
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 0.1 ns
     - 997 fC
     - 1033 fC
     - 1029 fC
     - 976 fC
     - 948 fC
   * - 0.3 ns
     - 968 fC
     - 1011 fC
     - 1009 fC
     - 903 fC
     - 913 fC
   * - 0.6 ns
     - 826 fC
     - 844 fC
     - 909 fC
     - 657 fC
     - 743 fC
   * - 1.0 ns
     - 467 fC
     - 463 fC
     - 571 fC
     - 443 fC
     - 458 fC

Every second photon avalanched and was counted exactly once. The charge of an
early one stays nearly twice the 550 fC row, because the reset lasts about 1 ns
(T_RS fitted by the model bench from 0.73 ns at ff_cold to 1.21 ns at ss_hot):
a shorter reset left the anode 55 to 88 mV high as the cathode recovered. This row is open (see Limits of this
release).

Release edge of the shorting switch
-----------------------------------

``make switch-edge`` varies the width of the switch gate's release pull-up (and
of its driver) in the pixel bench, at code 3. The cathode figure is the worst
distance from VK from the middle of the release edge to re-arm. The dummy's
edge stays where it is, so a faster switch edge leaves part of its kick
uncancelled. The design's 0.145 ns edge (tt) sits near the minimum, which
lies at about 0.19 ns.

The table comes from ``make switch-edge`` at commit 3b17afd (runs
``build/signoff/switch_edge_tt`` and ``build/signoff/switch_edge_ss_hot``).

.. list-table::
   :header-rows: 1

   * - Edge (10-90%), tt
     - Cathode, tt
     - Dead time, tt
     - Edge, ss_hot
     - Cathode, ss_hot
     - Dead time, ss_hot
   * - 0.060 ns
     - 66.6 mV
     - 8.30 ns
     - 0.078 ns
     - 67.3 mV
     - 9.59 ns
   * - 0.095 ns
     - 34.2 mV
     - 8.28 ns
     - 0.120 ns
     - 34.3 mV
     - 9.56 ns
   * - 0.145 ns (design)
     - 9.5 mV
     - 8.37 ns
     - 0.197 ns
     - 9.6 mV
     - 9.66 ns
   * - 0.186 ns
     - 6.3 mV
     - 8.40 ns
     - 0.224 ns
     - 5.9 mV
     - 9.72 ns
   * - 0.247 ns
     - 13.1 mV
     - 8.48 ns
     - 0.302 ns
     - 11.5 mV
     - 9.82 ns
   * - 0.327 ns
     - 20.6 mV
     - 8.58 ns
     - 0.399 ns
     - 19.1 mV
     - 9.93 ns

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
     - 1.267 V
     - 1.056 V
     - 1.203 V
   * - holdoff: worst error, codes 0 to 7
     - 10.2%
     - 8.2%
     - 12.7%
   * - function: count errors, quench and reset overlap
     - 0, 0 ns
     - 0, 0 ns
     - 0, 0 ns
   * - aqc (extracted): quench delay
     - 1.17 ns
     - 1.33 ns
     - 1.04 ns
   * - lshift (extracted): count errors, delay
     - 0, 0.19 ns
     - 0, 0.25 ns
     - 0, 0.18 ns
   * - kswitch (extracted): cathode error
     - 12.1 mV
     - 8.8 mV
     - 8.5 mV

The sense threshold reads 1.027 V at sf (4.5 V, -20 C) and 1.310 V at fs
(5.5 V, 85 C), inside 0.5 to 1.4 V. Every block works at every crossing, and
every row that a block has at the locked corners is met there. The pixel
benches there simulate the AQC, level shifter and cathode switch extracted
(``make crossings`` at commit 3b17afd, runs ``build/signoff/crossings_*``).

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
     - 64.3 x 30.6 um (1970 um2)
     - an nMOS row in the substrate, pMOS rows in a VQ well (quench) and a VDD
       well, metal2 track bands between the rows
     - quench delay 1.04 to 1.53 ns
   * - lshift
     - 24.6 x 8.7 um (213 um2)
     - sink and cascode in the substrate; load, pull-up and receiver in a deep
       n-well at VK, the receiver's nMOS in its own p-well at VKL
     - 0 pulses missed over the train, every corner
   * - kswitch
     - 10.3 x 16.4 um (168 um2)
     - R_KQ over the n-well at VK; the switch's two fingers and the dummy's one
       side by side with matched gate contacts
     - cathode error 8.7 to 12.2 mV

Four planted faults, each a patch that sign-off applies to a copy of the
project, check that CI sees a designer's slip. Each was caught in the CI run.

.. list-table::
   :header-rows: 1

   * - Patch
     - Slip
     - Caught by
   * - ``dummy_gate_on_swg.patch``
     - the switch's gate strap drawn across the dummy's gate
     - LVS of ``signoff/kswitch.toml``
   * - ``narrow_reset.patch``
     - the reset nMOS netlisted and drawn 1 um wide instead of 3 um
     - the dead-time row (at tt the short reset leaves the anode near 1.1 V,
       at the sense threshold, and the pixel keeps starting detections with no
       photon, so it has not re-armed by the bench's end, 80 ns after the
       photon)
   * - ``quench_small.patch``
     - the quench pMOS netlisted and drawn 1 um wide instead of 10 um
     - the model's quench-delay row, through the fitted R_Q (599 to 6380 Ohm
       at tt)
   * - ``model_ith_order.patch``
     - the model ends an avalanche on I_TH only once the quench has lifted
     - the model's self-checking bench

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
  than 5.5 V from drain to source (up to 6.45 V), inside the 10.5 V drain
  rating of the g5v0d10v5 devices.
- A pMOS of 6/0.5 with a half-size dummy replaces the pnp, and the switch turns
  on before the reset nMOS so the cathode is held while the anode falls.
- R_KQ is 10 kOhm of res_high_po. With this SPAD the cathode capacitance (about
  180 fF) is larger than the anode's (about 90 fF), so the series combination
  stays close to the anode's and the 2T pixel saves only about 13% of the charge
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

Two rows of the project's own are open, each listed in ``signoff/pending``
with its analysis and attempts and recorded in the design notes:

- A photon early in the reset gives up to 1033 fC (ss_cold, 0.1 ns after the
  reset gate rises) against the 550 fC of a normal detection's row, because
  the reset lasts about 1 ns and the photon avalanches until it releases.
- Gate pairs reach 5.74 V at VDD = 5.5 V (ff_cold and ff_hot): the SENSED node
  overshoots VDD by about 0.18 V while the sense node it is gated by is kicked
  below ground through its drawn wiring, and the hold-off and level shifter
  reach 5.57 and 5.53 V.

Besides these, the energy per detection (29.76 pJ at tt) meets the 30 pJ row
with little margin and misses the 12 pJ stretch, the 2T charge is 0.87 of the
1T reference's against the 0.85 stretch, and the hold-off timer and the
monostable are not drawn.
