Balqua SPAD pixel front end
===========================

Balqua quenches one SPAD from both terminals on SKY130. The anode is driven by
an active quenching circuit in a 5 V domain, and the cathode sits on a 10 kOhm
res_high_po resistor (R_KQ) to VK = 10 V. During the avalanche the anode rises
and the cathode falls, so the junction discharges through the anode and cathode
capacitances in series and less charge flows than with the cathode tied to VK.
During reset a pMOS shorts R_KQ, so the cathode is held at VK while the anode is
pulled back to 0 V, instead of recovering with R_KQ's time constant.

Every block is drawn in this release: the anode AQC, the hold-off timer, the
level shifter, the monostable and the cathode switch. Each passes DRC and LVS,
and each meets its own row on its extracted netlist at every corner. The pixel
benches simulate all five blocks extracted, with estimated wires between the
blocks until the pixel is drawn as one cell. Every figure below names the run
that made it.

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
     - detection pulse, high from the detection to the end of the hold-off.
       The energy and timing figures are given with 20 fF on OUT, the load
       of the sign-off benches. OUT's load adds to the energy per detection,
       so a heavier load must be budgeted.

Supply order
------------

VDD, VQ and IBIAS must be up before VK, VK must be removed first, and VKL must
follow VK so that VK - VKL never exceeds 5.5 V. Whatever holds VKL must sink
about 614 fC per detection (tt), the charge that the cathode logic draws
from VK. With VK up and VQ absent, the
quench pMOS's drain junction clamps the anode near 0.6 V, and R_KQ then feeds
the avalanche more than its 100 uA hold current, so one photon latches it until
VQ arrives. Every sign-off bench that ramps its supplies follows the order.

``make supply-order`` runs the wrong order: VDD and the bias first, VK and VKL
at 4 to 10 ns, VQ held at 0 V until 300 ns, and one photon at 100 ns. The
latched avalanche lasts until VQ comes up, at every corner (``make
supply-order`` on the circuits of commit d37037e, every block extracted, runs
``build/signoff/supply_order_*``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Latched current
     - Duration
     - Charge
   * - tt
     - 177 uA
     - 200.2 ns
     - 35.9 pC
   * - ss_cold
     - 161 uA
     - 200.1 ns
     - 32.6 pC
   * - ss_hot
     - 165 uA
     - 200.2 ns
     - 33.6 pC
   * - ff_cold
     - 196 uA
     - 200.2 ns
     - 39.5 pC
   * - ff_hot
     - 201 uA
     - 200.2 ns
     - 40.7 pC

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
node. A bleed of about 0.45 uA from VQ through the cascode holds the cascode
node in idle at the level it reaches a few ns after each hold-off, so code 0
after a long idle is timed like code 0 in a burst of detections. START
drives the mirror's switches and the precharge directly, so that little gate
delay stands in code 0. The precharge is wide enough to refill even the
code 7 ramp to within about 20 mV of VQ before the pixel re-arms, so a photon
that lands just after re-arm starts a full hold-off. A trip inverter on VQ
ends the hold-off; its foot opens once it has tripped, so it draws current
only through part of the ramp. The hold-off runs from the quench gate falling
through VQ/2 to the reset gate rising through VDD/2, and its nominal value is
2 ns + code x 8/7 ns.

When the timer ends, the sequencer sets a blanking flag, clears its latch so
that the quench turns off, and one gate after the timer's output fires a
current pulse into the cathode domain. A cascoded sink and a pMOS diode load
carry it across, and the monostable pulls the shorting switch's gate down in one
stage. The monostable then holds the switch by itself for its width (about
2.5 ns at tt), which a thick-oxide gate capacitor discharged by a long nMOS
sets. The blanking flag sets the reset gate once the quench gate is back near
VQ, so quench and reset never conduct together (nor while the supplies ramp,
when a gate capacitor on RG keeps it below the reset nMOS's threshold), and the switch conducts before
the reset gate reaches 1 V at every corner. The reset nMOS then pulls the anode
to 0 V for about 1 ns. The switch releases at least 0.9 ns after the reset,
with a half-size dummy whose gate moves on the complementary edge to absorb its
channel charge. The blanking flag clears after the reset, and from then on the
sense level alone can start a new detection. The pixel is armed again once the
switch has released, the flag has cleared and the anode is within 50 mV of 0 V.

Performance
-----------

The table below is generated from the values of the sign-off runs that ``bash
.ci/run`` made on a clean clone at commit 8450856 (``signoff run`` of each
configuration in ``signoff/``, corners tt, ss_cold, ss_hot, ff_cold and
ff_hot). Its last column says which netlist made each figure: "extracted"
for a drawn block in its own configuration, "pixel, every block extracted" for
the pixel benches, in which all five blocks are extracted and
only the wires between them are estimates, and "model" for the real-number
model. The cathode figure is the peak distance from VK from the shorting
switch's release (SWG at mid-swing) to re-arm.

.. include:: results.rst

Energy counts what each rail delivers over the detection, less its idle power.
A rail that takes current in earns no credit, because whatever holds it burns
that energy. At tt the 27.27 pJ of code 3 and the 28.40 pJ of code 7 split
as below (the pixel bench's figures in the same CI run). The bench reads each
block's share through a 0 V probe in that block's supply, in its own copy of
the top level; the top level delivered holds no source. VKL
takes in 614 fC per detection from the cathode logic, which whatever holds VKL
must sink.

.. list-table::
   :header-rows: 1

   * - Block
     - Rail
     - Code 3
     - Code 7
   * - AQC (sense, quench, reset, sequencer)
     - VDD
     - 8.51 pJ
     - 8.53 pJ
   * - AQC (quench lift)
     - VQ
     - 1.45 pJ
     - 1.47 pJ
   * - hold-off timer
     - VDD
     - 1.61 pJ
     - 1.65 pJ
   * - hold-off timer
     - VQ
     - 2.57 pJ
     - 3.58 pJ
   * - level shifter
     - VK
     - 4.50 pJ
     - 4.51 pJ
   * - monostable
     - VK
     - 4.91 pJ
     - 4.92 pJ
   * - cathode switch (the avalanche from VK)
     - VK
     - 4.14 pJ
     - 4.13 pJ

By rail the figure is VDD 10.04, VQ 3.95 and VK 13.21 pJ at code 3, and VKL
delivers 0.07 pJ. The avalanche and the quench lift are about 5.6 pJ of it.
Code 7 costs 1.1 pJ more, nearly all of it the timer's VQ charge: the ramp's
own charge and the precharge that refills it grow with the selected
capacitance. The AQC's VDD share is 8.5 pJ, against 12.9 pJ in the previous
release, with the compact layout (101 fF of wiring against 175 fF) and a
sequencer whose flag latch and timing stages no longer fight or draw crowbar
current. The cathode logic is the largest share now, because every
femtofarad it swings is drawn from VK at 10 V. Over the corners the energy
runs from 24.23 pJ (ss_cold) to 30.80 pJ (ff_hot); the specification gives the
energy row at tt only.

The hold-off codes, in ns, from the same CI run (without mismatch), each read
from the quench gate falling through VQ/2 to the reset gate rising through
VDD/2. Each corner has three readings of every code:

- 20 ns apart: the hold-off bench, which the hold-off rows read. Code 0 takes
  the first photon, 100 ns after the bench starts from its operating point,
  and each later code a photon 20 ns after the one before, with the code
  stepped 8 ns before its photon.
- after idle: the re-arm bench, one run a code from its operating point, its
  first photon at 100 ns.
- 0.1 ns after re-arm: the same run's second photon, which lands 0.1 ns after
  the re-arm that the first leads to (row holdoff_rearm).

.. list-table::
   :header-rows: 1

   * - Corner
     - Photon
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
     -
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
     - 20 ns apart
     - 1.92
     - 2.98
     - 4.16
     - 5.11
     - 6.34
     - 7.52
     - 8.69
     - 9.74
     - 5.8%
   * -
     - after idle
     - 1.92
     - 2.95
     - 4.08
     - 4.97
     - 6.08
     - 7.13
     - 8.13
     - 9.00
     - 10.0%
   * -
     - 0.1 ns after re-arm
     - 1.91
     - 3.00
     - 4.21
     - 5.16
     - 6.37
     - 7.51
     - 8.59
     - 9.54
     - 4.9%
   * - ss_cold
     - 20 ns apart
     - 1.82
     - 2.80
     - 3.97
     - 4.92
     - 6.14
     - 7.33
     - 8.51
     - 9.58
     - 10.8%
   * -
     - after idle
     - 1.82
     - 2.78
     - 3.89
     - 4.75
     - 5.85
     - 6.89
     - 7.88
     - 8.74
     - 12.6%
   * -
     - 0.1 ns after re-arm
     - 1.81
     - 2.83
     - 4.02
     - 4.97
     - 6.18
     - 7.32
     - 8.41
     - 9.35
     - 9.9%
   * - ss_hot
     - 20 ns apart
     - 2.32
     - 3.30
     - 4.50
     - 5.45
     - 6.67
     - 7.83
     - 8.98
     - 10.01
     - 16.2%
   * -
     - after idle
     - 2.32
     - 3.27
     - 4.43
     - 5.32
     - 6.43
     - 7.47
     - 8.46
     - 9.32
     - 16.2%
   * -
     - 0.1 ns after re-arm
     - 2.31
     - 3.31
     - 4.53
     - 5.47
     - 6.67
     - 7.79
     - 8.85
     - 9.77
     - 15.3%
   * - ff_cold
     - 20 ns apart
     - 1.70
     - 2.78
     - 3.95
     - 4.91
     - 6.13
     - 7.33
     - 8.51
     - 9.58
     - 15.0%
   * -
     - after idle
     - 1.70
     - 2.76
     - 3.87
     - 4.75
     - 5.86
     - 6.91
     - 7.91
     - 8.78
     - 15.0%
   * -
     - 0.1 ns after re-arm
     - 1.69
     - 2.81
     - 4.01
     - 4.97
     - 6.19
     - 7.35
     - 8.44
     - 9.39
     - 15.3%
   * - ff_hot
     - 20 ns apart
     - 2.15
     - 3.24
     - 4.43
     - 5.39
     - 6.61
     - 7.78
     - 8.92
     - 9.95
     - 7.4%
   * -
     - after idle
     - 2.15
     - 3.22
     - 4.36
     - 5.26
     - 6.39
     - 7.44
     - 8.44
     - 9.31
     - 7.4%
   * -
     - 0.1 ns after re-arm
     - 2.14
     - 3.26
     - 4.48
     - 5.43
     - 6.64
     - 7.77
     - 8.84
     - 9.77
     - 6.9%

A photon just after re-arm starts a full hold-off: the worst error of the
re-arm bench over the codes and corners is 16.2% (ss_hot, code 0), and every
second photon is counted once. At code 7 such a photon reads 0.45 to 0.61 ns
longer than one after idle, because the edges of START leave the bias node a
little low for tens of ns; the later a code 7 photon comes, the closer it
reads to the idle figure. ``make rearm-sweep`` on commit d2df5ad, the same circuits,
moved the second photon from 0.1 to 40 ns after re-arm at every code and
corner, and its worst error was 16.4% (ss_hot, code 0, 20 ns after re-arm).

Most of the spread is still code 0, which carries the sequencer's path from
the timer's output through the flag and the quench interlock to the reset
gate, and the charge that the ramp gives to the mirror's drawn drain wiring at
the start. Code 0 runs from 1.70 ns (ff_cold) to 2.32 ns (ss_hot) after idle,
and the five back-to-back detections of the burst bench, each photon 0.1 ns
after the re-arm that the one before it leads to, read 1.69 to 2.33 ns. The
20 mismatch samples of the hold-off bench give 2.9 to 8.7% at tt and 13.8 to
18.1% at ss_hot. The 25 mismatch samples of the burst bench give 12.4 to 18.6%
at ff_cold and 14.0 to 18.6% at ss_hot. With the same 25 samples every code
of the re-arm bench stays within 18.6% (ff_cold, code 0), and over the five
corners and those samples code 0 reads 1.63 to 2.36 ns and code 7 8.50 to
10.05 ns there. In the burst bench code 0 stays within 1.63 to 2.37 ns over
corners, mismatch and count rate.

.. figure:: pixel_tt.png

   One detection at code 3, tt: anode, cathode and gates (top), and the
   avalanche current of the 2T pixel and of the 1T reference from the same
   photon (bottom). Generated by ``make plots`` from the pixel bench, with
   every block extracted.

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
comes from the same CI run.

===========================  ======  =======  ======  =======  ======
Figure                       tt      ss_cold  ss_hot  ff_cold  ff_hot
===========================  ======  =======  ======  =======  ======
Model charge, fC             371.6   370.6    371.5   371.4    372.2
Transistor charge, fC        370.5   369.9    375.0   372.7    371.6
Charge error, %              0.28    0.18     0.93    0.35     0.17
Model quench delay, ns       0.878   0.895    1.081   0.734    0.858
Transistor quench delay, ns  0.957   0.981    1.166   0.815    0.956
Model dead time, ns          8.03    7.92     9.23    7.22     8.27
Transistor dead time, ns     8.03    7.88     9.28    7.19     8.33
C_AQC, fF                    22.7    21.9     22.2    23.0     22.9
C_KSW, fF                    19.5    19.8     20.1    18.8     19.1
R_KQ, kOhm                   10.00   10.79    11.35   8.65     9.10
R_Q, Ohm                     611     561      735     511      667
I_RS, mA                     1.84    1.65     1.38    2.33     1.96
R_RS, Ohm                    599     565      775     490      650
R_SW, Ohm                    906     845      1069    773      969
V_TH, V                      1.086   1.171    1.098   1.063    0.988
T_LOOP, ns                   0.687   0.704    0.868   0.563    0.669
T_HO0, ns                    1.93    1.83     2.33    1.72     2.15
T_HO1, ns                    2.98    2.82     3.30    2.78     3.22
T_HO2, ns                    4.15    3.97     4.48    3.94     4.40
T_HO3, ns                    5.09    4.90     5.42    4.88     5.35
T_HO4, ns                    6.29    6.10     6.61    6.09     6.54
T_HO5, ns                    7.46    7.28     7.75    7.27     7.69
T_HO6, ns                    8.61    8.44     8.88    8.43     8.82
T_HO7, ns                    9.64    9.49     9.86    9.49     9.82
T_RS, ns                     0.959   0.991    1.307   0.736    0.975
T_LS, ns                     -0.379  -0.361   -0.466  -0.318   -0.395
W_MONO, ns                   2.55    2.58     3.32    2.01     2.58
T_CLR, ns                    0.663   0.796    1.024   0.481    0.600
===========================  ======  =======  ======  =======  ======

The transistor figures in this table come from the model bench's own short
pixel deck, which starts from the operating point, so they differ by up to
1.5% from the pixel bench's. The model's quench delay is 0.08 to 0.10 ns
short of the transistors'. The fitted R_Q is the quench pMOS's slope near VQ
with its gate at 0 V, while in the pixel the lift begins with the gate only
halfway down. The model bench writes the same compatibility setting for the
kit (ngbehavior=hsa) as sign-off's own runs; without it, its pixel deck
settled into a different operating point than the pixel benches do. The
model's own self-checking bench (``make model-tb``, row model_bench) checks
78 cases: photons in every phase, codes 0 to 7, and a code change from 3 to 7
and from 7 to 0 during a hold-off. It reports no failure, and its power-on test (row
model_reset) finds no unknown output.

Records
-------

The records run the pixel model in Icarus (``make count-rate`` and ``make
reset-window``, outside CI) with 2000 Poisson photons a point from fixed
seeds, at 12 rates from 1 kcps to 500 Mcps, with the parameters that the model
bench fitted at tt in the CI run at commit d37037e (its params.json). Idle gaps
are cut 5 ns after re-arm to keep the runs short, and the skipped time counts
in the rates. The anode is then at most 31 mV from 0 V, inside the 50 mV that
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
0     4.996     185 Mcps          141 Mcps        +31.0% at 479 Mcps
3     8.123     117 Mcps          97.9 Mcps       +19.1% at 479 Mcps
7     12.73     75.7 Mcps         67.5 Mcps       +12.6% at 151 Mcps
====  ========  ================  ==============  ===========================

At code 3 the share of detections that start in reset grows from 1.0% at
4.2 Mcps to 3.7% at 14 Mcps, 26% at 151 Mcps and 62% at 479 Mcps (``make
reset-window`` with the model at commit 61a5558 and the same fitted
parameters, the same seeds). From 1.3 Mcps up such a detection carries 600 to
670 fC on average and up to 1.21 pC (the two at 113 kcps carried 809 fC on
average), against 372 fC for one that finds the pixel armed. The transistor
runs below give up to 1133 fC, at four photon times only; the model's reset
lasts the fitted 0.96 ns at tt.

Photon during reset
-------------------

A photon that arrives once the junction is back above breakdown, while the
reset nMOS still clamps the anode, draws avalanche current through the reset
nMOS and the switch until the reset releases. After that it sees a free anode
and a held cathode, like the 1T reference, and is counted once blanking clears.
The reset_photon bench (rows reset_photon_charge and reset_photon_count) times
a second photon from the reset gate's rise at 0.1, 0.3, 0.6 and 1.0 ns.

Each cell gives the second photon's avalanche charge (the same CI run,
rows reset_photon_charge and reset_photon_count, every block
extracted).

.. list-table::
   :header-rows: 1

   * - Photon after RG rises
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 0.1 ns
     - 1037 fC
     - 1035 fC
     - 1133 fC
     - 969 fC
     - 1067 fC
   * - 0.3 ns
     - 1022 fC
     - 1015 fC
     - 1122 fC
     - 900 fC
     - 1020 fC
   * - 0.6 ns
     - 831 fC
     - 843 fC
     - 1009 fC
     - 561 fC
     - 860 fC
   * - 1.0 ns
     - 455 fC
     - 454 fC
     - 704 fC
     - 393 fC
     - 483 fC

Every second photon avalanched and was counted exactly once. The charge of an
early one stays nearly twice the 550 fC row, because the reset lasts about 1 ns
(T_RS fitted by the model bench from 0.74 ns at ff_cold to 1.31 ns at ss_hot):
a shorter reset left the anode 55 to 88 mV high as the cathode recovered. This row is open (see Limits of this
release).

Release edge of the shorting switch
-----------------------------------

``make switch-edge`` slows the switch's release edge by loading SWG with 0 to
40 fF more in the switch's own bench (``signoff/kswitch.toml``), where the
drawn switch is driven by the level shifter and the monostable from the
sequencer's LSP stage after an avalanche dip. The cathode figure is the worst
distance from VK from the middle of the release edge to re-arm. The drawn
monostable has fixed sizes, so the sweep can only slow the edge; the faster
edges that the previous release swept through the driver's width need a
redrawn driver.

The table comes from ``make switch-edge`` at commit d37037e, with the
monostable extracted (runs ``build/signoff/switch_edge_tt`` and
``build/signoff/switch_edge_ss_hot``).

.. list-table::
   :header-rows: 1

   * - Extra load on SWG
     - Edge (10-90%), tt
     - Cathode, tt
     - Edge, ss_hot
     - Cathode, ss_hot
   * - none (design)
     - 0.245 ns
     - 25.1 mV
     - 0.310 ns
     - 23.1 mV
   * - 5 fF
     - 0.267 ns
     - 26.4 mV
     - 0.335 ns
     - 24.3 mV
   * - 10 fF
     - 0.290 ns
     - 27.5 mV
     - 0.361 ns
     - 25.4 mV
   * - 20 fF
     - 0.335 ns
     - 29.2 mV
     - 0.414 ns
     - 27.1 mV
   * - 40 fF
     - 0.431 ns
     - 31.2 mV
     - 0.525 ns
     - 29.3 mV

A slower edge leaves more of the switch's kick on the cathode, because the
dummy's edge stays where it is. In the pixel bench the edge is 0.30 ns at tt
with the wire estimate on SWG, and the cathode reads 25.8 to 28.6 mV over the
corners.

Crossings
---------

``make crossings`` runs each block's shortest bench, and the pixel bench, once
at corners that the specification's ranges allow outside the five locked ones:
ss at 5.5 V and -20 C with passives high, ff at 4.5 V and 85 C with passives
low, and ff at 5.5 V and -20 C with passives high, plus sf at 4.5 V and -20 C
and fs at 5.5 V and 85 C for the sense threshold. No mismatch samples were run
there. Every block is simulated extracted, except the monostable in the level
shifter's and the switch's own benches, which took it from its schematic at
the time (``make crossings`` on the circuits of commit d37037e, runs
``build/signoff/crossings_*``).

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - ss, 5.5 V, -20 C, high
     - ff, 4.5 V, 85 C, low
     - ff, 5.5 V, -20 C, high
   * - sense: threshold
     - 1.245 V
     - 1.037 V
     - 1.181 V
   * - holdoff: worst error, codes 0 to 7
     - 13.2%
     - 7.7%
     - 15.7%
   * - function: count errors, quench and reset overlap
     - 0, 0 ns
     - 0, 0 ns
     - 0, 0 ns
   * - pixel: charge, quench delay
     - 373.9 fC, 0.92 ns
     - 372.3 fC, 1.02 ns
     - 375.1 fC, 0.82 ns
   * - pixel: dead time, cathode, anode residue
     - 8.03 ns, 27.2 mV, 36.5 mV
     - 8.60 ns, 26.5 mV, 17.5 mV
     - 7.44 ns, 27.8 mV, 17.0 mV
   * - pixel: switch lag, switch lead
     - 1.18 ns, 0.20 ns
     - 1.17 ns, 0.16 ns
     - 0.90 ns, 0.15 ns
   * - aqc: quench delay
     - 0.83 ns
     - 0.93 ns
     - 0.74 ns
   * - lshift: count errors, delay
     - 0, 0.22 ns
     - 0, 0.30 ns
     - 0, 0.20 ns
   * - mono: count errors, width
     - 0, 2.49 ns
     - 0, 2.46 ns
     - 0, 1.95 ns
   * - kswitch: cathode error
     - 17.5 mV
     - 18.6 mV
     - 19.9 mV

The sense threshold reads 1.015 V at sf (4.5 V, -20 C) and 1.279 V at fs
(5.5 V, 85 C), inside 0.5 to 1.4 V. Every block works at every crossing, and
every row that a block or the pixel has at the locked corners is met there.
The pixel's energy reads 29.6 pJ at ss, 5.5 V, -20 C and 30.3 pJ at ff, 5.5 V,
-20 C, where the specification gives no energy row.

Layout
------

Each drawn block is a short Magic Tcl script in ``layout/`` that places the
kit's generated devices or its own strips of shared diffusion, and draws their
straps by hand; ``make layout`` writes the GDS into ``build/layout/``. Each has
a configuration of its own in ``signoff/``, whose run checks DRC (the kit's
KLayout deck and Magic), LVS (Magic and Netgen) and one row on the extracted
netlist at the five corners. The figures below come from the same CI run.
Wiring is signoff's wiring_fF, the extracted capacitance of the block's wires,
rails included.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Wiring
     - Content
     - Row, extracted
   * - aqc
     - 42.4 x 16.6 um (706 um2)
     - 101 fF, 4.4 fF of it on the anode
     - two mirrored rows of shared-diffusion strips sharing the VDD well, the
       quench pMOS as two 5 um fingers around one anode contact in its VQ
       well, the reset, keeper and sense nMOS inside a VSS p+ ring
     - quench delay 0.74 to 1.07 ns
   * - holdoff
     - 36.2 x 37.7 um (1368 um2)
     - 165 fF
     - the bias diode and 14 mirror units in three rows of six 5/5 devices,
       both mirror groups centred on the array, a dummy at each end; the
       bleed's two 5/10 devices beside the cascode; the code capacitors
       interleaved 2 1 0 2 2 C0 1 2 beside their selects; one VSS p+ ring
     - worst hold-off error 5.8 to 16.2%, the other blocks extracted too
   * - lshift
     - 24.6 x 8.7 um (213 um2)
     - 31 fF
     - sink and cascode in the substrate; load, pull-up and receiver in a deep
       n-well at VK, the receiver's nMOS in its own p-well at VKL
     - 0 pulses missed over the train, every corner
   * - mono
     - 29.7 x 20.3 um (604 um2)
     - 145 fF
     - the nMOS in a VKL p-well inside a deep n-well at VK, the width timer in
       a row of its own, the pMOS in the VK n-well
     - 0 switch-gate pulses missed over the train, every corner
   * - kswitch
     - 10.3 x 16.4 um (168 um2)
     - 26 fF
     - R_KQ over a plain n-well at VK; the switch's two fingers and the
       dummy's one side by side with matched gate contacts
     - cathode error 23.1 to 26.5 mV, the monostable extracted too

The five blocks take 3059 um2 before any spacing between them, which is more
than the pixel's 3000 um2 footprint. The monostable and the timer have room
left inside them, and the pixel cell that places the blocks is the next step.
Magic writes a shorted dummy's whole diffusion as its source, so the switch's
K net extracts about 3.4 fF high, which is pessimistic for the cathode.

Four planted faults, each a patch that sign-off applies to a copy of the
project, check that CI sees a designer's slip. Each was caught in the same CI
run.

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

   The AQC, 42.4 x 16.6 um, wells and implants hidden. Generated by ``make
   layout-png`` from the built layout.

.. figure:: layout_holdoff.png

   The hold-off timer, 36.2 x 37.7 um: the mirror array below, the code
   capacitors and logic above. Generated by ``make layout-png``.

.. figure:: layout_lshift.png

   The level shifter, 24.6 x 8.7 um. Generated by ``make layout-png``.

.. figure:: layout_mono.png

   The monostable, 29.7 x 20.3 um. Generated by ``make layout-png``.

.. figure:: layout_kswitch.png

   The cathode resistor, the shorting switch and its dummy, 10.3 x 16.4 um.
   Generated by ``make layout-png``.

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
  than 5.5 V from drain to source (up to 6.60 V, the stress bench in the CI
  run at commit 8450856), inside the 10.5 V drain rating of the g5v0d10v5
  devices.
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

- A photon early in the reset gives up to 1133 fC (ss_hot, 0.1 ns after the
  reset gate rises) against the 550 fC of a normal detection's row, because
  the reset lasts about 1 ns and the photon avalanches until it releases.
- Gate pairs reach 5.75 V at VDD = 5.5 V (ff_hot, 5.72 V at ff_cold): the
  sense load's switch, gated by LATCH at VDD, sees the stack node below it a
  little under ground through the hold-off, and the hold-off timer and level
  shifter reach 5.62 and 5.57 V.

The pixel is not yet drawn as one cell. Its blocks are drawn and extracted one
by one, the wires between them are estimates, and the spacings between the
anode and cathode domains' wells are not checked yet. The five blocks take
3059 um2 before spacing, more than the 3000 um2 footprint the pixel cell must
meet.
