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

Switch on after the reset
   LSP to SWG at 90% of its swing took 0.55 ns at tt, through seven stages: the
   receiver, a two-stage output buffer, an edge detector, the latch and the
   switch driver. The receiver now drives LSK itself, and LSK pulls SWG down
   in one stage, so the delay is 0.27 ns at tt and 0.35 ns at ss_hot
   (schematic, pixel bench).

SHIFT below VKL
   A first cut of the faster level shifter had a 0.6/0.5 sink into a 0.6/0.5
   diode load, and SHIFT fell to 3.3 V at ff_cold, 6.7 V across the receiver
   pMOS from gate to source. The load is now 1.5/0.5 and SHIFT stays above
   6 V at every corner.

Release kick of 45 mV on the cathode
   The dummy's gate was an inverter on SWG, so its channel formed after the
   switch had let go. The dummy's gate is now the latch output, which falls
   one stage after the width delay like CLRB. A scratch bench with the anode
   held swept its pull-down: the kick was least (7 to 10 mV over the corners)
   with the middle of the dummy's edge about 40 ps ahead of SWG's, and grew
   to 23 mV with the two edges together.

Cathode logic energy
   The monostable drew 7.4 pJ and the level shifter 2.8 pJ from VK at tt,
   almost all of it switched capacitance: the edge detector, the output
   buffer, the separate dummy driver and wide drivers on CLRB and WIDTH4.
   Those stages are gone or smaller, and the two blocks draw 3.7 and 2.6 pJ.
   Two further tries were reverted. A pull-up switched off by LSK stopped
   fighting the sink, but LSK then fell 0.15 ns later and the receiver drew
   more than was saved. A weaker pull-up in the first squaring stage moved
   its crowbar current into the next stage.

Late LSK against the release
   One version of the rebuilt sequencer held LSP until the reset started, up
   to 1.5 ns at ss_hot, and LSK then ended close to the switch's release. The
   LSK pull-down would fight the release pull-up there. CLRB now sits in the LSK stack as
   well, at a cost of 8 ps on the switch-on.

Switch lag at ss_cold
   With 7 um starving devices the switch released 0.20 ns after the reset at
   ss_cold, on the row's limit. At 8 um the lag was 0.26 ns.

Slow level shifter after extraction
   The first lshift layout ran every net's track across the whole cell. SHIFT
   carried 10.5 fF and LSK 6.7 fF of wiring, and LSP to SWG at ss_hot went
   from 0.32 to 0.53 ns (the chain alone, scratch bench). The devices on SHIFT
   now sit together, the long pull-up is placed last, and each track is only
   as long as its terminals: 6.2 and 2.3 fF, and 0.42 ns.

Release pull-up missing from the stress figures
   With the release-edge parameters written as ``{0.29 * release}``, the
   stress bench's netlist reader took the last bare word of the line for the
   model and skipped the device without a word. The expressions are now
   written without spaces or parentheses, and the bench counts every device.

Cathode error at fast release edges
   The release-edge sweep (release pull-up and CLRB driver widened or
   narrowed) showed the cathode error lowest at the design's edge, about
   0.13 ns at tt and 0.18 ns at ss_hot (10 and 7 mV). A 0.05 ns edge gave
   63 mV and a 0.29 ns edge 23 mV, because the dummy's edge stays where it
   is while the switch's moves. The design edge stays, and the dummy's
   timing must be rechecked whenever the release driver changes.

Switch lag with the rebuilt sequencer
   The rebuilt sequencer holds the reset 0.9 to 1.5 ns after RG reaches 1 V,
   and with it and the extracted layouts the switch released only 0.17 ns
   after the reset at ff_cold and ss_cold. Starving devices of 11 um gave
   0.30 ns or more, but the stress bench then read 8 to 9.4 V across the
   second stage's pMOS at ff: its source node between two long devices
   floated to -2 to -3 V during the supply ramp. They are back at 8 um, and
   a 0.6/0.6 gate capacitor on WIDTH1 lengthens the pulse instead.

Sink gate above 5.5 V at ff
   With the first-cut sequencer, LSP rose 0.12 V above VDD when its driver's
   pMOS turned off, and the stress bench read 5.62 to 5.64 V from the sink's
   gate to its source at ff_cold and ff_hot. The sink's gate is LSP itself,
   so the level shifter was left as it is. With the rebuilt sequencer's LSP
   driver the reading is 5.00 and 5.04 V.

K shorted to SWG in the first kswitch layout
   The metal2 strap from R_KQ's upper end to K crossed the SWG track. LVS
   reported the short. The gate straps now leave the devices upward.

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
