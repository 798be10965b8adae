Design notes
============

Each entry is a failure met while designing the first cut, with its cause and
the fix that went in. Block runs were made on scratch benches at tt, ss_hot and
ff_cold; whole-pixel runs are the benches of this project through ``signoff sim``.

Anode AQC
---------

START stuck at 0.67 V
   A scratch bench loaded START with 1 kOhm of its delay line. START is now
   buffered in that bench. No cell change.

DONE to RG took 1.0 ns and RG was 1.1 ns wide
   FLAG_N had a heavy fan-out and the skewed detectors were weak. The latch
   reset now takes a lightly loaded copy (ARM), and the reset gate reads QG
   directly through series nMOS.

FLAG dipped to -0.45 V at DONE
   Falling gate outputs coupled into FLAG through an open pMOS channel gated by
   FLAG. DONE now sits next to the output in the pMOS stacks.

IDLE_SLOW dipped to -0.2 V
   IDLE coupled through the long nMOS gate into a node whose gate capacitor is
   off near 0 V. The long nMOS now has its gate on VDD with a small switch below
   it.

Reset kick of -40 to -56 mV on the anode
   The reset nMOS released with a fast edge and dumped its channel charge on the
   anode. A weaker RG pull-down gives a 0.2 to 0.3 ns release edge and about half
   the kick.

SENSED bootstrapped to 6 V
   LATCH_N rose under an on nMOS whose gate was weakly held. ARM now sits at the
   top of the stack, and the redundant RG input of the latch was removed.

The latch came up set from the operating point
   After that removal one net was left with only a wire capacitor and the
   operating point failed silently. The net was deleted.

CLEAR inverter drew 0.6 pJ of crowbar current
   Its input ramps slowly through the trip point. It is now small and long, and
   the timer capacitor was cut so the blanking time stays near 1.5 ns at tt.

Reset gate ahead of the shorting switch
   The switch conducted 0.24 to 0.32 ns after RG reached 1 V. RG was eight
   gates after DONE and LSP two, and the level shifter and monostable take
   0.5 to 0.8 ns. The sequencer was rebuilt: LSP now rises two gates after
   DONE, and RG waits for a starved timing node, so it reaches 1 V 0.10 to
   0.27 ns after the switch conducts.

Anode lifted after a short reset
   With a reset of 0.6 to 0.75 ns the anode rose to 55 to 88 mV after the
   release and the dead time grew to 11 to 14 ns. The cathode dips by about
   0.6 V through the switch while the anode falls, and it was still 50 to
   100 mV low at the release, so its recovery lifted the free anode through
   the junction. No AQC change removes this. The reset stays 0.78 to 1.30 ns
   wide, and can shrink to about 0.6 ns once the cathode recovers faster.

Switch released too soon after the reset at ss
   With the starving gates on VDD the delays spread by a factor of two over
   the corners, and the switch let go 0.12 to 0.15 ns after the reset at
   ss_cold and ss_hot. The starving gates now sit on VQ, which is the same at
   every corner, and the release comes at least 0.29 ns later.

Timing node kicked 0.9 V above VDD
   A long starving nMOS next to TIME1 formed its channel at each turn-on and
   drew the charge from TIME1. A long-channel inverter does the same. The
   short switch now sits next to TIME1 with the starving device below it.
   TIME1 then drops to about 1.5 V at once by charge sharing, so TIME2 trips
   low, below that step.

Stack nodes 0.4 V below ground
   A floating nMOS stack node was kicked below ground by the falling gate
   under it, which put 5.9 V from drain to source on the device above at ff.
   In the SENSED stack SN moved to the bottom. The LATCH_N and RG_N stacks
   got clamps driven by FLAG and CLEAR.

NOR flag latch above VDD
   Its pMOS stack nodes floated above VDD when the second input turned off.
   The flag is now an inverter pair set and cleared through wider nMOS.

SN kicked above VDD at the end of blanking
   The recovery pull-up dumped its channel charge on SN when it turned off
   fast. TIME3 now rises through a long pMOS, so the pull-up lets go slowly.

Sense threshold at 0.03 V in the sense bench
   The bench held DONE low, and the latch came up set from the operating
   point, which turned the sense load off. DONE is now held high, which keeps
   the latch reset as when the pixel is armed. The threshold then read
   1.28 V at tt with a 3 um sense nMOS and a 0.42/6 load. The nMOS is back to
   4 um and the load is 0.42/8 (1.13 to 1.21 V over the corners).

Gate pairs of 5.67 V at ff
   Still open. Fast logic edges push their neighbours 50 to 150 mV past the
   rails through gate-drain capacitance (SENSED when LATCH_N rises at DONE,
   LATCH and LATCH_N at the detection, TIME3, FLAG and FLAG_N), and at VDD =
   5.5 V any overshoot misses. The stack fixes above took the AQC's drain to
   source figure from 5.91 to 5.62 V (ff_cold) and 5.64 V (ff_hot).

Sequencer energy of 6.0 pJ
   The first rebuild drew 8.1 pJ from VDD, 3.6 pJ of it in a ten-stage
   timing chain with slow edges and in the recovery pull-up fighting the
   sense nMOS. The chain is now three starved stages and the pull-up starts
   at the reset's end. What is left is mostly the START and OUT loads
   (about 1.2 pJ), the latch nodes (1.3 pJ) and the crowbar current of the
   flag latch on CLEAR's slow edge.

Long wiring in the first layout
   The first script ran every track to a strap column right of the rows,
   with source and drain tracks outside the rows and gate tracks between
   them. Nets carried 15 to 35 fF, and the AQC alone took 2.5 ns from photon
   to 90% of VQ. Every terminal now rises toward the other row into two bands
   between the rows, nets that do not overlap share a track row, and each
   strap sits inside its net's span. The anode's strap sits left of the
   rows, next to all its devices, and its wiring is 8 fF. The rows' inner
   edges are aligned, so the tall quench switch no longer lengthens every
   pMOS riser.

Extracted timing and energy
   Still open. The drawn cell carries about 150 fF of wiring on its signal
   nets, 5 to 16 fF a net against the 1 to 3 fF of the schematic estimates,
   most of it tracks across a 64 um row. Charge (398 fC at tt, 393 fC at
   ss_hot) and quench delay (1.22 and 1.51 ns) hold on the extracted
   netlist, but the starved timing nodes run two to three times slower: RG
   reaches 1 V 2.0 ns after the switch conducts, the switch lets go 3.3 ns
   before the reset does, and the AQC draws 13.2 pJ from VDD (36.5 pJ for
   the pixel at tt). A compact placement with abutted diffusions and direct
   drain straps is needed first, and then the starved stages must be tuned
   on the extracted netlist. The pixel configuration therefore still
   simulates the schematic.

Devices without metal1
   The kit's generators drew no metal1 or contact to it when the script had
   set Magic's units to microns first. The script now gives every coordinate
   with its unit instead.

Hold-off timer
--------------

Mirror drains on the ramp
   In the first cut the mirror drains followed the ramp and added 35 to 45 fF,
   about 5 ns at code 0. A cascode fed from the bias stack now holds them near
   1 V.

Sink charge taken from the ramp
   At START the mirror drains rose from 0 V and took their charge from the ramp,
   which dropped by 0.5 to 3 V. The precharge now releases about 0.5 ns late and
   holds the ramp while the drains charge.

NB kick at START
   Each time the mirror left triode it kicked NB up by about 0.1 V, a 30% current
   error that took tens of ns to recover. Dummy nMOS on NB form a channel at the
   same moment, driven from VQ so the cancel does not move with VDD.

Cascode gate pulled down at switch-on
   The surge dragged the IBIAS node down and the sink took 5 ns to charge. IBIAS
   got its own decoupling.

Slow DONE fall
   Waiting for the ramp made DONE fall 0.7 to 0.8 ns after START. DONE is now a
   NOR with the inverted START.

Crowbar in the level stage, trip too low
   The slow trip output drove the cross-coupled stage directly (spikes of
   360 uA), and the first trip inverter tripped near 1.5 V on the moving ramp.
   An extra sharpening inverter went in, and the trip inverter was re-skewed to
   about 2.1 V.

Hold-off slope too steep from cycle to cycle
   After START fell the mirror alone took about 5 ns to empty its drains, NB
   sat 80 mV high meanwhile, and each 20 ns cycle left NB about 1.3 mV lower.
   In the hold-off bench the code steps with time, so the drift read as 8% of
   extra slope. An nMOS gated by the inverted START now empties the sink at
   once, and the charge-cancel driver was widened to match.

Short first code step at the hot corners
   With 0.42 um transmission gates each code group lagged the ramp, and the
   step from code 0 to code 1 was 0.6 ns at ff_hot against 1.14 ns. The gates
   are now 1, 2 and 4 um. A first try with a x20 mirror and larger units made
   every step nonlinear for the same reason.

Code 0 spread over the corners
   The fixed part of the hold-off (precharge hold, trip chain, sequencer) moves
   from 1.7 to 2.5 ns between ff_cold and ss_hot, which is most of the error
   budget at code 0. The quench-off delay in the sequencer was cut to the
   least that still turns the cathode switch on with the reset, which brought
   the worst corner from 26.6% to 22.7%. A stronger precharge made the steps
   linear but added 0.5 ns of spread at ss_hot, and a weaker one let the ramp
   droop at the low codes. Both were reverted.

Bias took 1 us to settle
   The NB decoupling capacitor (20/20) and the mirror gates put about 2.7 pF on
   a 2 uA bias, and the pixel sat in its power-up hold-off for about 1 us. The
   decoupling was cut to 10/10, which the NB charge cancel allows, and the bias
   now settles in about 0.8 us. The benches place their first photon at 1.5 us.

Cathode side
------------

Idle current in the level shifter
   The diode load crept back toward VK in subthreshold, so the receiver pMOS
   kept drawing about 1 uA for hundreds of ns. An always-on weak pMOS pull-up
   returns SHIFT to VK.

Slow level-shifter turn-on
   A keeper gated by the receiver output fought the sink and pushed the delay to
   0.53 ns. It was replaced by the always-on pull-up.

Monostable too long and too costly
   Long inverters driving 2/2 capacitors gave 2.3 ns and 10 pJ from VK through
   crowbar current. Two inverters starved only on the timing edge, 1/1
   capacitors and skewed squaring stages replaced them.

Slow switch release
   The clear went through the latch before reaching the driver. SWG is now the
   latch's second NAND, so the release takes one stage (85 ps at tt).

Q kicked 0.9 V above VK
   Q floated high while SWG rose. An nMOS now clears Q one stage ahead of the
   release.

Whole pixel
-----------

Keeper current off by the unit size
   The keeper was sized as half of an assumed 2 x 2/4 diode, but the hold-off's
   diode is one 5/5 unit. It is now 2.5/5, half a diode unit.

Cathode dip at the start of reset
   The switch came on 0.2 ns after the reset nMOS, so the falling anode pulled
   the cathode down by 0.6 V through the junction. The cathode then recovered
   after the reset release and lifted the anode to 80 to 150 mV, which the 1 uA
   keeper removes only over tens of ns. RG now waits for a short delay after QG
   rises, and the reset lasts long enough for the cathode to recover under it.

Cathode spike at the release instant
   The dummy's gate trailed the switch's by 56 ps, so the switch's overlap kick
   (about 45 mV) stood on the cathode just when the dead time is read. The
   dummy driver's pull-down went from 1 to 3 um, and the reading fell to 7 mV.

Gate-pair stress at 5.5 V
   The stress bench reads 5.5 to 6 V on logic nodes at ff_cold and ff_hot. Three
   attempts are recorded here. The long-channel inverters of the QG delay let
   QG's edge couple through their overlap (6.03 V); they became short devices
   into gate capacitors (5.92 V). The sense output and several stacks were then
   reordered so the input that turns a stack off sits next to its output, and
   the sense nMOS got a cascode (the AQC's worst node fell from 5.81 to 5.67 V,
   at the cost of 60 ps of quench delay). The pixel's worst node is now the
   hold-off level restore at 5.88 V. At VDD = 5.5 V any overshoot above the rail
   misses the row, so it stays pending.

Time-step noise in the timing figures
   With a 1 ns step limit ngspice stepped across the slow ramps, moved single
   hold-off codes by up to 0.5 ns and, in one ff_cold mismatch sample, lost a
   reset pulse. Every transient bench now limits the step to 100 ps; against a
   20 ps limit the hold-off codes agree within about 0.05 ns.

Anode left charged at ff_hot
   With a 0.9 ns reset the cathode was still 50 mV low when the reset nMOS let
   go, and its recovery lifted the anode to 47 mV at ff_hot. The reset-width
   delay now drives larger gate capacitors (1.1 ns at tt), and the monostable's
   starving devices went from 6 to 8 um long so the switch still releases at
   least 0.55 ns after the reset at every corner.

False gate-pair voltages
   The stress bench first showed 8.9 V on a pMOS stack node. The trapezoidal rule
   rang on that floating node at the long time steps of the bias settling; a run
   with 50 ps steps showed 5.5 V. All runs now use gear integration, which agrees
   with the fine-step run.

13 V on a code pin
   The bench's code driver wrote a parameter expression inside a behavioural
   source without parentheses, and ngspice substitutes it as text, so HO0 got
   5 x 3 - 2 V. The expressions are now in parentheses.
