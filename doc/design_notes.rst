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
   The drawn cell carries about 150 fF of wiring on its signal nets, 5 to
   16 fF a net against the 1 to 3 fF of the schematic estimates, most of it
   tracks across a 64 um row. Charge and quench delay held on the extracted
   netlist, but the starved timing nodes ran two to three times slower: RG
   reached 1 V 2.0 ns after the switch conducted, the switch let go 3.3 ns
   before the reset did, and the AQC drew 13.2 pJ from VDD (36.5 pJ for the
   pixel at tt). The script now orders the nMOS and pMOS rows on their own,
   so the timing chain, the reset gate driver and the flag latch sit
   together. The signal-net wiring went from 151 to 143 fF, most of the gain
   on the starved nodes:

   =======  ======  =====
   Net      Before  After
   =======  ======  =====
   TIME1    10.8    8.0
   TIME2    10.0    8.4
   TIME3    14.4    8.8
   CLEAR    9.9     3.5
   RG       16.1    4.7
   RG_N     6.8     7.7
   A        8.4     15.6
   SN       7.5     12.9
   =======  ======  =====

   Values are in fF, each including its coupling to the other nets. The
   anode and SN grew because the reset nMOS now sits beside its driver and
   the recovery pull-up beside TIME3. The delays were then retuned on the
   extracted netlist (next entry), and the pixel configuration simulates
   the drawn AQC.

TIME2 tripped only at the bottom of the TIME1 fall
   With 8 fF of wiring on TIME1 against about 1 fF below its switch, the
   charge-sharing step that used to drop TIME1 to 1.5 V at once is small
   (we read this from the extracted capacitances, TIME1 is not probed), so a
   low trip point waited for the starved fall to finish, and FLAG to RG stayed at 1.1 ns with both starving devices at
   minimum length. TIME2's pMOS went from 0.42/1 to 1.5/0.5, which puts
   the trip point near 3 V. The TIME1 pull-down went to 0.6 um, the flag
   pMOS to 0.6 um (with its clearing nMOS at 1.2 um), TIME3_STARVE to
   0.7 um and the CLEAR starving pMOS from 6 to 3 um. RG now reaches 1 V
   0.23 to 0.40 ns after the switch conducts and lets go 0.40 to 0.87 ns
   before the switch does, and the pixel draws 27.5 pJ at tt (11.3 pJ of it
   from the AQC's VDD).

Anode lifted after a 0.9 ns reset
   With TIME3_STARVE at 0.5 um (or a 0.84 um RG pull-down) the reset was
   0.73 to 0.90 ns wide at 1 V, and the anode rose to 56 to 117 mV after the
   release at tt, ss_cold and ff_cold, with dead times of 13 to 32 ns. At tt
   and ss_cold a reset of 1.0 ns or more at 1 V keeps it under 25 mV (ff_cold
   is fine from 0.89 ns), so TIME3_STARVE is 0.7 um and the RG pull-down
   stays 0.42/0.7.

Runt reset after a photon in reset
   In the function bench at code 0 the pixel fired 17 to 20 times with no
   avalanche after the photon that lands 0.1 ns into a reset. That photon
   is detected once the flag clears, so the next DONE comes about 2.5 ns
   later, and with 8.7 fF of wiring TIME3 had not yet risen back through
   its 0.42/3 pMOS. RG then reached only 1.1 to 1.5 V, the anode stayed
   near 3.8 V and every clear of the flag set the latch again. The TIME3
   pMOS is now 0.42/1, and the function bench counts no errors at tt and
   ss_hot. A longer blanking (CLEAR starving pMOS of 4.5 or 6 um) did not
   help.

FLAG pushed below ground when the flag is set
   In the stress bench at ff_cold FLAG dipped to -0.22 V as FLAG_N fell,
   which put 5.72 V from the gate of the FLAG_N pMOS to VDD (5.66 V before
   the new placement). The FLAG and FLAG_N tracks now run side by side with
   4.0 fF between them, against 2.3 fF before, and only a 0.42 um nMOS held
   FLAG low. That nMOS is now 0.84 um, and the AQC's worst gate pair is
   5.65 V at ff_cold and 5.66 V at ff_hot.

Quench and reset overlap while the rails ramp
   In the function bench RG follows VDD up to 0.73 V at tt while QG is still
   more than 0.7 V under VQ, which counted 0.3 ns of overlap at tt and 0.7 ns
   at ss_hot with the compact placement (the cell before it peaked at 0.49 V
   and counted none). Putting the TIME2 pMOS back to 0.84 um, or the flag and
   TIME1 devices back to 0.42 um, left it unchanged. A 0.42/0.5 RG pull-down
   cleared it at tt and left 0.2 ns at ss_hot, but it shortened the reset to
   0.93 ns at ss_cold and the anode rose to 52 mV, so it was not kept. With
   the quench interlock below (runs ``b4_fn_*``) tt, ff_cold and ff_hot count
   none, and ss_cold and ss_hot count 0.4 ns, all of it while VDD passes 2.0
   to 2.5 V: every node then sits near half of VDD, RG at 0.74 V and QG at
   0.85 V with VQ at 1.9 V. The RG inverter is skewed hard toward its pMOS
   (3 um against a 0.42/0.7 pull-down, for the slow release edge), so it
   lifts RG while RG_N sits at two thirds of VDD. The two RG_N pull-ups went
   from 0.42 to 1 um, which left 0.2 ns at ss_hot and 0.3 ns at ss_cold (runs
   ``c1_fn_*``). The reset nMOS is still below its threshold there, but the
   row counts it.

   An nMOS from RG to ground gated by LATCH, so that RG is held low while
   the quench is on, left 0.1 ns at ss_cold at 0.42 um (run ``fn1``), and at
   1 um RG still peaked at 0.70 V (run ``fn2``). A scratch run that saved
   the inner nodes of the ramp showed why: at the peak (VDD 2.26 V) LATCH is
   at 1.0 V, so the clamp barely conducts, and a wider clamp lifts RG higher
   (0.73 V at 3 um, 0.76 V at 10 um) because the rising LATCH couples
   through its gate overlap. RG, with only about 2 fF of wiring to ground,
   is coupled up by the ramp through the 3 um pull-up and the wiring to RG_N
   and VDD; no device conducts enough at that VDD to hold it. A capacitor
   to ground divides the coupling instead: 1 fF brought the peak to
   0.67 V and an nMOS gate of 1/1 to 0.63 V in the same scratch deck. The
   clamp was dropped, and RG now carries an nMOS gate capacitor of 0.84/1
   at the end of the nMOS row. With it the function bench counts no
   overlap at the five corners, and RG peaks at 0.61 V at ss_cold (runs
   ``h1`` and ``r2b``; 0.60 V with the 0.42/0.6 pull-down below, in the CI
   run at commit 3b17afd). The slower RG edges cost about 0.2 pJ at tt
   (30.04 pJ with a 1/1 capacitor, run ``h1_pixel_tt``), which the shorter
   level-shift pulse below wins back.

Level-shift pulse shortened for energy
   LSP was 0.89 ns wide at tt (above half of VDD), while the monostable
   holds the switch on by itself once SWD is past 6 V, 0.54 ns after LSP
   rises; the sink drew 350 to 500 uA from VK all that time, 3.85 pJ of the
   pixel's 29.8 pJ. A wider LSP_END pMOS raises the trip point on TIME1's
   fall and ends LSP earlier: 0.80 ns wide at 1.5 um and 0.72 ns at 2.5 um
   (scratch runs of the pixel deck at tt with the inner nodes saved). With
   the RG capacitor the pixel drew 29.78 pJ at tt with 1.5 um and 29.66 pJ
   with 2.5 um, where the larger crowbar on TIME1's slow fall gives back part
   of the VK saving (runs ``r2a`` and ``r2b``). 2.5 um went into CI first.

LSP ended with DONE and kicked DONE_N below ground
   In the CI run at commit 602b621, with the 2.5 um LSP_END pMOS, the stress
   bench read 5.87 V at ff_hot on the LSP stack's DONE_N pMOS: at ff_hot LSP
   now ended just as DONE fell, and the falling LSP and DONE both coupled
   into DONE_N, which only a 0.42 um nMOS holds, down to -0.37 V against the
   5.5 V well. The 1.5 um pMOS ends LSP a little later, while DONE_N rises,
   and the worst gate pair is back on the sense node's SENSED pMOS (5.74 V
   at ff_hot and ff_cold, runs ``r4e``), whose drain SENSED overshoots VDD by
   0.18 V while its gate SN dips 0.06 V below ground. A 0.84 or 1.5 um
   DONE_N nMOS also held DONE_N (5.75 V), but it starts LSP earlier, and the
   pixel drew 29.89 and 30.11 pJ at tt (runs ``r4f`` and ``r3d``), so it was
   not kept.

Reset stretched by the RG capacitor
   The same CI run gave 1084 fC at ss_hot for a photon 0.1 ns into the
   reset, against 1008 fC before the RG capacitor, because the capacitor
   slows the reset's release edge as well. The RG pull-down went from
   0.42/0.7 to 0.42/0.6, which brought the worst at ss_hot to 1029 fC in a
   scratch run (run ``r5``). In the CI run at commit 3b17afd the worst is
   1033 fC (ss_cold, 1029 fC at ss_hot), and the anode residue at ff_hot rose
   from 20 to 29 mV against its 50 mV row. The
   charge of a photon 0.1 ns into the reset is decided on an edge: it
   avalanches only if the junction is back above breakdown before the
   150 ps photon ends, and with a 1.5 um DONE_N nMOS it did not (0.2 fC).

Devices without metal1
   The kit's generators drew no metal1 or contact to it when the script had
   set Magic's units to microns first. The script now gives every coordinate
   with its unit instead.

Extracted AQC moves code 0
   A compact placement (each row ordered on its own, the timing chain, the
   reset driver and the flag latch each kept together) cut the wiring on the
   timing nets by a third, and the starved delays were retuned on the
   extracted cell (TIME1's starving nMOS from 0.42/3.4 to 0.6/0.5, TIME3's
   from 0.42/3 to 0.42/0.7). With that cell extracted every pixel row held at
   the five corners and the pixel drew 27.5 pJ at tt, but the hold-off's code
   0 read 2.61 ns at ss_hot (30.3%) against 1.70 ns at ff_cold (runs
   ``b0_ho_*``). A scratch run that timed every sequencer node at code 0
   showed where the time went: DONE to RG took 0.96 ns at ff_cold and 1.60 ns
   at ss_hot, of which the flag latch took 0.46 to 0.74 ns (FLAG rises
   through a 0.6 um pMOS against its own hold-down), LSP waited 0.33 to
   0.43 ns on the loaded FLAG_N, and TIME1 and TIME2 added 0.32 to 0.54 ns
   more. All of it is gate delay, which slows by half from cold to hot.

Shorter path from DONE to the reset
   The switch path now starts from DONE_N, a light local inverter of DONE,
   with a 2 um pMOS stack for LSP, and RG is set from FLAG itself instead of
   from TIME2, two stages earlier. TIME1 and TIME2 now only end LSP and time
   the reset width. With C0 at 1.2 um, code 0 ran from 1.60 ns (ff_cold,
   19.8%) to 2.38 ns (ss_hot, 18.8%) (runs ``b2_ho_*``).

Quench and reset overlapped after DONE
   Set from FLAG, RG rose as early as QG did, because FLAG reaches RG in as
   many stages as it reaches QG through the latch. The function bench counted
   0.6 to 2.5 ns of overlap over the corners (run ``b3``), and the AQC drew
   more from VQ. QG now sits on top of the RG_N stack, so the reset waits for
   the quench gate to be back near VQ. It has no pMOS partner, because a 4 V
   gate would leave a pMOS from VDD half on.

Reset cut short by the interlock
   The interlock delayed RG by about 0.3 ns while the timing chain still
   ended the reset at the same time, so the reset fell to 0.79 ns at tt, and
   at ff_cold and ff_hot the anode rose to 76 and 102 mV after the release,
   with dead times of 17.6 and 27.6 ns (run ``b5``). The latch now clears
   faster (the FLAG_N pMOS of LATCH_N from 1.2 to 2.4 um, the LATCH nMOS from
   1.5 to 2.5 um and the QG pMOS from 2 to 3 um), which brings RG back by
   0.25 ns and the reset to about 1 ns. The LSP stop nMOS went from 0.42 to
   1 um, because the 2 um pull-up stack had left LSP 1.0 to 1.4 ns wide.

Switch released with the reset at ss_cold
   With RG later and the switch earlier, the switch let go only 0.05 ns after
   the reset at ss_cold (run ``b6_px_ss_cold``). The monostable's width
   capacitor went from 0.6/0.6 to 1/1, and the lag is now 0.36 ns or more.

Blanking clear squared, then restored
   The starved CLEAR ramp drives the flag's clearing nMOS and the gates after
   it, which drew 300 to 400 uA of crowbar current for about 2 ns at tt. A
   version with the ramp on one small inverter and two fast stages after it
   drew more, not less (30.8 pJ for the pixel at tt, run ``b7_px_tt``),
   because the small inverter sat in its crowbar region for 2 ns, and RG
   pulsed to 0.58 V when the chain emptied: CLEAR now fell two stages after
   TIME3 rose, and the RG_SET_STACK clamp then pulled RG_N down through the
   stack. The single starved stage was restored.

Code 0 with the drawn AQC
   C0 went to 1.45 um. A base capacitor moves code 0 less than its area
   suggests (0.45 um of C0 moved it by 0.08 ns), because at code 0 the ramp
   carries the select switches' junctions and the precharge device as well.
   The hold-off bench now gives 1.70 ns (ff_cold, 14.8%) to 2.36 ns (ss_hot,
   18.1%) for code 0 (runs ``b7_ho_*``), and the AQC's VDD energy is the
   price: 12.6 pJ at tt, of which about 5 pJ is crowbar current on the
   starved edges and the flag and latch overrides.

Ratioed flag latch and starved stages
   Supply probes on every VDD pMOS of the drawn first cut, in a scratch copy
   of the pixel deck at tt, put 2.8 of the AQC's 12.9 pJ in the two flag
   pull-ups (the inverter pair that wider nMOS override, with CLEAR ramping
   slowly into the fight) and 1.9 pJ in the pull-ups of the stages after
   the starved edges (LSP_END and TIME2 on TIME1, the RG_N stack and CLEAR
   on TIME3), part of it crowbar current. The flag is now two NOR gates.
   Each input's pMOS sits at VDD, so DONE and CLEAR cut the pull-up that
   they override, and the feedback pMOS sits below it, because the other
   order leaves the stack node at VDD when the feedback gate rises (the NOR
   latch entry above). TIME2 and CLEAR now pull down from FLAG_N, which is
   already low when their starved input moves, so they draw no crowbar
   current, and TIME2 ends LSP itself. With TIME3 at the bottom of the RG_N
   stack, the node under FLAG is lifted with RG_N before the flag clears,
   so the RG_SET_STACK clamp went.

TIME1 ramp without the fight
   Without the TIME2 nMOS against it, TIME2 rose as soon as TIME1 left VDD,
   and with the schematic at 4 fF a net LSP was 0.34 ns wide and the reset
   0.6 ns (scratch runs). A weaker TIME1 starving device alone moved little
   (0.42/6 made LSP 0.26 ns longer), so the starving device is 0.42/3 and
   TIME1 carries the gate of the long TIME2 hold below, which sets most of
   the delay instead of the wiring. A 1/1.5 gate capacitor did the same job
   before the hold went in.

Gate pairs of 6.06 V from floating TIME2 and CLEAR
   The stress bench read 6.06 V at ff_hot (run ``p3_st_ff_hot``) on the
   CLEAR pMOS of the flag. With their pull-downs on FLAG_N, TIME2 and CLEAR
   floated low from the flag set until their starved input moved, and the
   falling FLAG_N pushed them to -0.30 and -0.56 V through the gate overlap.
   TIME2 now has a 0.42/4 hold on TIME1 and CLEAR a 0.42/0.5 hold on TIME3.
   The hold on TIME2 is weak and long, so it barely fights the rise, and
   the CLEAR pull-up is starved, so its overlap current stays small. The
   same run showed LSP_STACK at 5.92 V: DONE falls before TIME2 rises, so
   with TIME2 on top the stack node floated at VDD when TIME2 cut it off.
   DONE_N is now the device at VDD. The worst gate pair is then 5.71 V at
   ff_hot, on the CLEAR pMOS (run ``p5_st_ff_hot``). The hold made TIME2
   rise about 0.17 ns later, so TIME3's starving nMOS went back to 0.42/1.2.
   The reset was then 1.26 ns wide at 1 V, and the anode residue read 16 mV
   at tt, 20 mV at ss_hot, 13 mV at ff_cold and 22 mV at ff_hot, with a
   switch lead of 0.27, 0.33, 0.22 and 0.27 ns (runs ``p5_px_*``).

Sense load on LATCH
   The 0.42/8 load put 10 fF of gate on LATCH and its channel on SN. It is
   now a 0.42/0.5 switch on LATCH next to SN, under a 0.42/7.5 device whose
   gate is on VSS and which sits at VDD, so the long channel switches with
   neither node.

Switch behind the faster reset
   The lighter cell and the NOR flag brought DONE to RG from 1.04 ns (drawn
   first cut) down to 0.69 ns at tt, and the reset gate reached 1 V only
   0.03 ns after the switch conducted (scratch run on the extracted cell).
   The RG_N stack went to 0.42/0.65 and the RG pull-up to 1.2 um, which gave
   DONE to RG 1.01 ns and a switch lead of 0.29 ns at tt and 0.23 ns at
   ff_cold (runs ``p3_px_*``).

Code 0 longer at ss_hot
   With that stack the hold-off bench gave code 0 as 2.44 ns at ss_hot
   (22.1%, run ``p5_ho_ss_hot``) against 2.36 ns before, because the weak
   long stack slows most where the gates are slowest. The stack went to
   0.42/0.5 and the RG pull-up to 1.5 um. Code 0 now reads 2.32 ns at
   ss_hot (16.0%, run ``p6_ho_ss_hot``) and the switch lead 0.16 ns at
   ff_cold (run ``p6_px_ff_cold``). The reset then starts earlier, and a
   photon 0.1 ns into it gave 1047 fC at ss_cold with TIME3's starving nMOS
   at 0.42/0.85 (run ``p6_rp_ss_cold``, 1033 fC in the first cut). At
   0.42/0.75 it gives 1022 fC (run ``p7_rp_ss_cold``), and the anode
   residue reads 17.7 mV at tt (run ``p7_px_tt``).

Anode lifted by the late sense recovery
   With the recovery pull-up also gated by RG, so that it waits for the
   release and no longer fights the sense nMOS, the pixel bench read an
   anode residue of 40 mV at tt (run ``p1_px_tt``, 11.5 mV before). SN then
   recovers after the release, and SENSE_MID, lifted with it through the
   cascode, couples into the free anode through the sense nMOS. The pull-up
   is back on TIME3 alone, so SN recovers while the reset still holds the
   anode.

Reset released before the cathode recovered
   The residue was still 32 mV at tt (run ``p2_px_tt``) with the reset
   1.11 ns wide at 1 V: the lighter cell starts and ends the reset about
   0.4 ns earlier, and the cathode was 100 mV short of VK at the release.
   TIME3's starving nMOS went from 0.42/1.3 to 0.42/1.6, which gives 1.18 ns
   (1.20 ns in the first cut) and 12.8 mV at tt, 10.3 mV at ff_hot and
   27.8 mV at ff_cold (runs ``p3_px_*``).

Compact layout
   The cell is now drawn by hand in two mirrored rows that share the VDD
   well and its tap row, with the sequencer's stacks on shared diffusion
   and gates of one net shared between the n and p sides. The anode
   devices sit in a strip of their own at the left, inside a VSS p+ ring:
   the quench pMOS as two 5 um fingers around one anode contact with the
   QG driver beside it in the VQ well, and the reset, keeper and sense nMOS
   below them. Signal straps run on metal2 over the rows and change rows on
   metal3. The cell is 706 um^2 with 100 fF of wiring, 4.4 fF of it on the
   anode (1970 um^2, 175 fF and 16.4 fF before). With the sequencer above,
   the AQC draws 8.2 pJ from VDD and 1.5 pJ from VQ at tt (12.9 and 1.9 pJ
   before), and the pixel reads 24.7 pJ at code 3 and 25.6 pJ at code 7
   (runs ``p7_px_tt`` and ``p7_px7_tt``). Most of what is left charges
   nodes: LATCH_N, LATCH, FLAG and FLAG_N carry 16 to 27 fF each, and OUT,
   START and LSP drive their loads outside the cell.

Sense load's stack node at -5.2 V during the supply ramp
   The switched sense load first had its long device (0.42/7.5, gate on VSS)
   at VDD and the short LATCH switch below it. While VDD ramped up in 3 ns,
   the long device's channel formed and drew its charge partly from the small
   node between the two, which fell to -5.2 V at ss_hot and put 5.6 V across
   the switch's gate (stress bench, ss_hot, with VDD at only 4.5 V). A scratch
   run of the sense cell alone showed the same, less with shorter devices
   (-0.9 V at l = 5, -0.05 V at l = 4, and -2.1 V again at l = 4 with a
   0.5 ns ramp). The switch now sits at VDD and the long device hangs from
   SN, which is held by the cascode and the recovery pull-up, and the stress
   bench reads 5.17 V at ss_hot. The threshold is unchanged (1.146 V at tt).
   At ff the switch is now the pixel's worst gate pair, 5.75 V at ff_hot
   against 5.71 V on the flag latch before, because the node below it sits a
   little under ground while the switch is off through the hold-off. That row
   stays open.

Hold-off timer
--------------

The ramp is precharged to VQ and, while START is high, discharged by a
cascoded mirror of 14 units (28 uA) taken from the IBIAS diode. The ramp
capacitance is C0 plus code x Cu, all thick-oxide nMOS in inversion, and a
deselected code group is held at VQ by its own pMOS. A trip inverter on VQ
fires near 2 V, a ratioed stage restores the level to VDD, and an inverter
drives DONE. Once TRIP_N falls, a foot device in the trip inverter's nMOS leg
opens, so the inverter conducts only until the trip, and START_N bypasses the
foot again at the end of the cycle. C0 is the knob for code 0, which also
carries the sequencer's DONE to RG delay. In the drawn cell it moves code 0 by
about 0.05 ns per fF (0.48 ns for the 8.7 fF of the first drawn C0 at tt).

The mirror is split. Ten units (group A) idle in triode with their drains at
0 V, four (group B) idle cut off with source and drain on the cascode node.
When the mirror starts, group A gives a third of its channel charge back to
NB and group B takes two thirds of its own, so to first order the two cancel
at every corner and NB needs no dummy devices. START drives the mirror
switches and the precharge itself, so the ramp starts one gate after the
sequencer's latch. The precharge, two 1.7/0.5 fingers, refills even the
code 7 ramp to within about 20 mV of VQ before the pixel re-arms. The idle
holds follow START_N and are long (0.42/1), so the one gate of overlap at
the start draws little from the cascode node.

A bleed of about 0.45 uA, two 5/10 devices in series on NB, runs from the
cascode node to VSS. In idle it keeps the cascode conducting, so the node
settles within the dead time at the level that it also holds after a long
idle, and the first ramp after idle starts like one that follows another
detection. The two devices are also NB's decoupling, and the bleed is most
of the pixel's quiescent current beyond IBIAS.

The cell is drawn in layout/holdoff.tcl as strips of shared diffusion. The
bias diode and the 14 mirror units sit in three rows of six 5/5 devices,
with both mirror groups centred on the middle of the array, a dummy at each
end of the array and IBIAS_CAP beside the diode in the middle row. The
bleed, the cascode and its bias transistor form a fourth row, and a tap row above it
closes the VSS p+ ring round the matched devices. The code inverters and the
trip stage share the next row with the VDD well. The code capacitors (2 1 0 2
2 C0 1 2, so each group has its centroid in the middle) share the top row with
the selects in the VQ well. The gate contacts of the two logic rows face one
channel of metal2 tracks between them, and metal3 jumps take DRAIN_A, CAS,
SOURCE_B, NB and IBIAS down into the array. The cell is 36.2 x 37.7 um
(1368 um^2) and carries 165 fF of wiring, of which NB has 51 fF, DRAIN_A
21 fF, CAS 16 fF and RAMP 16 fF.

The hold-off bench in the pixel's configuration (CI run at commit 8450856) gives
these figures with the drawn cell, C0 = 1.7/1.35 and the precharge at two
1.7/0.5 fingers:

========  ===========  ===========  =========
Corner    Code 0 (ns)  Code 7 (ns)  Error (%)
========  ===========  ===========  =========
tt        1.92         9.74         5.8
ss_cold   1.82         9.58         10.8
ss_hot    2.32         10.01        16.2
ff_cold   1.70         9.58         15.0
ff_hot    2.15         9.95         7.4
========  ===========  ===========  =========

With 20 mismatch samples the worst error is 18.1% at ss_hot and 8.7% at tt.
In the burst bench code 0 reads from 0.02 ns shorter to 0.04 ns longer in
back-to-back detections than after idle, and the worst error over its 25 mismatch samples
is 18.6% at ff_cold and at ss_hot. The re-arm bench, a photon 0.1 ns after
re-arm at each code, gives 16.2% at worst over the corners and 18.6% over its
25 mismatch samples at ff_cold and ss_hot. The pixel bench at tt gives
27.27 pJ at code 3 and 28.40 pJ at code 7, of which the timer draws 4.18 and
5.23 pJ.

Mirror kick without the cancel dummies
   Taking the cancel dummies out of the first cut gave code steps of 0.50 to
   0.69 ns instead of 1.14 ns at tt, because the mirror leaving triode kicks NB
   up and nearly doubles its current for tens of ns. Steering the mirror
   into a dump node in idle would keep it in saturation, but it would then
   draw its full 28 to 32 uA in idle against the 4 uA quiescent row. The
   mirror was split into a triode group and a cut-off group whose charges
   cancel (see above).

Cut-off group held on IBIAS
   The first split held the cut-off group at the cascode gate (IBIAS). Each
   cycle the holds took charge from that node, which fell to 0.54 V, starved
   the diode and let NB drift by 30 mV. The group now idles on the cascode
   node itself.

Code 0 set by the start transient
   At START the drains of group A charge from 0 V to about 0.9 V, and that
   charge comes from the ramp, about 1.5 to 1.9 V of the 2 V swing at code 0.
   The drains settle higher at the cold corners (0.96 V at ss_cold against
   0.80 V at ff_hot in a block run), so code 0 came out 0.65 ns shorter at
   ss_cold than at ff_hot. Holding the cascode node at VQ in idle overshot the
   other way and added about 2 ns to every code. The spread was then
   0.4 ns at code 0 and the largest error left (about 10% at ss_hot and
   ss_cold), with the other codes within about 5%.

Crowbar current in the trip inverter
   A 1/3 um trip inverter at L = 0.5 um conducted from both rails while the
   ramp crossed from 3 V to 2 V and drew 0.34 pC of VQ per detection. It is
   now 0.42/1.5 um at L = 1 um, and the hold-off's VQ energy at tt fell from
   3.1 to 2.0 pJ. The DC trip level moves by about 0.13 V over the corners.

Switch and idle hold overlap
   With the switches on START and the idle holds on START_N, both conducted for
   one gate delay at the start of the ramp and shorted the cascode node to
   ground. Code 0 then depended on the speed of the START_N inverter, and a
   gate capacitor on START_N moved code 0 by 0.26 ns at tt. The break-before-make
   drive above removed the dependence.

Idle hold of group A removed and restored
   Without the idle pull-down, group A emptied its own drains after START fell.
   The code steps grew from 1.10 to 1.35 ns over the hold-off bench, so the
   pull-down went back.

Gate pairs in the output stage
   A NOR of TRIP_N and START_N on DONE left a floating stack node that pulled
   TRIP_N to -0.19 V, and then START_N to -0.10 V when the stack was reordered
   (5.74 and 5.60 V gate pairs at ff_cold). DONE now follows the trip alone
   through an inverter. It falls about 0.5 ns after START, well before the reset
   ends. The select gates were coupled below ground by the ramp and got
   stronger inverters with gate capacitors. The worst gate pair left in the
   timer is on START itself, which the sequencer's START inverter pushes 0.05
   to 0.07 V above VDD when it switches (5.56 V at ff_cold, 5.55 V at ff_hot).
   The same overshoot shows in the first cut's stress runs.

History in the code 7 hold-off
   Code 7 reads 8.93 to 9.48 ns in the code change bench, where it follows a
   code 3 cycle by 20 ns at a 100 ps step, 9.58 to 10.01 ns in the hold-off
   bench, where it follows code 6 by 20 ns, and 8.74 to 9.32 ns after a long
   idle in the re-arm bench (CI run at commit 8450856). Part of the spread is
   NB, which the START edges leave about 13 mV low for tens of ns after each
   cycle (see Code 7 short just after re-arm). How much comes from the
   previous code and how much from the code change bench's coarser step was
   not isolated.

Bias settling
   With 14 mirror units instead of 15 and no NB filter resistor, NB comes
   within 1 mV of its final value 740 to 845 ns after power-up over the five
   corners (1355 ns for the first cut at tt), and the power-up hold-off ends
   after 430 to 475 ns.

Code 0 spread with the rebuilt sequencer
   With the rebuilt sequencer the reset waits for the shorting switch, and
   DONE to RG grew to 0.8 ns at ff_cold and 1.4 ns at ss_hot. Code 0 then ran
   from 2.2 to 2.8 ns, and the whole-pixel run gave 40.8% at ss_hot and 43%
   in its mismatch samples. C0 went from 2.55 to 0.8 um, which centres code 0
   between the two corners (21.6% at both) and keeps the ss_hot mismatch
   samples within 20.8 to 23.1%. The first unit's step shrinks with a small
   C0 (0.75 ns instead of 1.14 ns at ss_cold), so a smaller C0 does not help.

VQ charge is the precharge, not the trip
   Splitting the timer's VQ source by device at tt (schematic, wire
   estimates of 0.5 to 4 fF) gave 32 fC through the trip inverter and 252 fC
   through the precharge at code 0, and 103 fC against 492 fC at code 7. Of
   the precharge's share about 200 fC a cycle goes back into the cascode node
   and SOURCE_B, which the cascode lifts to about 1.44 V after every ramp
   while group B's gate capacitance is still on SOURCE_B. Idling group B with
   SOURCE_B floating saved about 120 fC at code 7 but upset the charge
   balance on NB (code steps of 0.88 to 1.05 ns with four to six units in
   group B), so it was not kept. This charge is the largest energy item left
   in the timer.

Latched trip drew more than the plain inverter
   A latch pMOS on TRIP, set by TRIP_N and cleared by START_N, made the trip
   faster, but the clear fought the latch for as long as TRIP_N took to rise
   and the trip's VQ charge went up to 92 to 150 fC over the codes. The latch
   was dropped for the foot and its START_N bypass, which cut the
   conduction after the trip without a fight.

Drawn wiring made code 0 too long
   The first drawn cell ran RAMP 48 um across the logic row and UNIT0 from
   one end of the code array to the other. Extracted, RAMP carried 26 fF,
   DRAIN_A 34 fF, CAS 25 fF and TRIP 9 fF against the schematic's 2 to 6 fF
   estimates, and the hold-off bench gave code 0 at 2.78 ns (39%) at tt with
   the first unit's step 1.22 ns and bit 0 about 30% larger than the other
   bits. The trip stage, C0, the cascode and the mirror switches now sit
   together beside the code array with the VDD and VQ wells above them, each
   select sits over its own units, C0 went from 1.45/2 to 1.2/1, the trip
   inverter from 1.5/1 and 0.42/1 to 2/0.5 and 2/0.5 (0.7 ns of trip delay at
   code 0 at ss_hot with the long inverter), TRIP_N's nMOS from 1 to 2 um, the
   precharge from 4 to 0.84 um and the selects from 2, 4 and 8 to 1, 2 and
   4 um. RAMP still carries about 18 fF of wiring.

The first unit's step is short
   At START the cascode charges DRAIN_A (about 50 fF drawn) from 0 V to about
   0.75 V out of the ramp, and the last part of that settles with the
   cascode's small-signal time constant, about 0.4 ns at 4 um. Code 0 trips
   before it has settled and the higher codes after, so the first unit added
   only 0.5 to 0.7 ns at ss_hot and code 0 stood 0.35 to 0.6 ns above the
   line through the other codes. The cascode went from 4 to 8 um (two 4 um
   devices). Holding the precharge on for two gates after the switches close,
   so that the ramp starts after the dump, made the codes even but put
   1.0 ns on code 0 at every corner, beyond what a smaller C0 can take back.
   The code 0 spread over the corners (0.75 to 0.8 ns, of which 0.44 ns is
   the sequencer's DONE to RG) is the largest error left.

The AQC's schematic alone re-fires in the hold-off bench
   With every block but the timer on its schematic, the pixel set its latch
   again after each reset from code 3 on: the schematic AQC's reset lasted
   about 0.4 ns, left the anode near 1.0 V, and the sense inverter tripped
   once blanking cleared. The AQC's timing chain is tuned on its drawn
   wiring, so the timer's configuration takes the AQC, the level shifter and
   the switch from their layouts as well.

Drawn timer over the energy row
   With the drawn timer extracted, the pixel bench gives 31.92 pJ at tt and
   code 3 against the 30 pJ row (29.76 pJ with the schematic timer), and
   33.32 pJ at code 7. The timer itself draws 2.12 pJ from VDD and 3.20 pJ
   from VQ at code 3, and 2.26 and 4.41 pJ at code 7. Split by device in a
   scratch run at code 3, the trip inverter's VQ charge is 351 fC (the 2/0.5
   inverter conducts through the window from 3 V down to its trip), the
   precharge 429 fC, the TRIP_N stage 165 fC and the DONE driver 165 fC of
   VDD. A 0.42/6 foot cut the trip's share to 134 fC at code 3, but it
   limits the nMOS leg, so the trip level follows the pMOS threshold: the
   codes came out 20% short and, with larger units, code 0 reached 23.8% at
   ss_hot and code 1 -24.3% at ff_cold. The weaker 1.5/1 inverter drew
   143 fC and gave 34.5% at ss_hot. Neither was kept, and the energy row is
   not met with the timer drawn.

Compact layout moved code 0 down
   Redrawn as shared-diffusion strips, the cell went from 3494 to 1368 um^2
   and its wiring from 269 to 165 fF. With less wiring on DRAIN_A and RAMP,
   code 0 came down by 0.15 to 0.21 ns in the pixel's hold-off bench, to
   1.49 ns at ff_cold (25.5% against the 25% row) and 2.18 ns at ss_hot.
   C0 went from 1.2/1 to 2.4/1, which moved code 0 up again by 0.15 to
   0.18 ns, and the worst error is now 16.5% at ss_hot and 16.4% at ff_cold.
   The cell is still larger than the roughly 1200 um^2 that would fit the
   pixel in 3000 um^2 beside the other blocks. The array's rows fix its width
   at 36 um, and the four rows of other devices with their channel take
   19 um of height above the array.

Code 0 shorter in back-to-back detections
   The hold-off bench read code 0 once, as the first photon after idle, and
   at a 100 ps step, which read code 0 4% short at ff_cold (1.683 against
   1.743 ns at 10 ps). The burst bench times five photons each 0.1 ns after
   the re-arm that the one before it leads to. In it code 0 read 1.879 ns
   after idle and 1.60 to 1.61 ns in the later detections at ff_cold, and
   2.467 ns after idle at ss_hot, where 4 of 25 mismatch samples passed 25%
   (26.7% worst). In idle only leakage loaded the cascode node, so the
   cascode's subthreshold current lifted it for microseconds after each
   cycle, to 1.54 V after a long idle against 1.13 to 1.17 V a few ns after
   a cycle (ff_cold). At START this node merges with group A's drains, and
   the higher it stands, the less charge the ramp gives up and the later the
   ramp starts. NB_CAP's two 5/10 halves became the bleed described above,
   and C0 went from 2.4/1 to 2.4/1.35 to centre code 0 again. A single
   5/10 bleed (about 1 uA) matched the first ramp as well but raised the
   quiescent current at tt from 2.03 to 3.04 uA, against 2.48 uA with the
   stack. Both hold-off benches now start from the operating point and run
   at a 10 ps step.

Code 7 short just after re-arm
   A photon 0.1 ns after re-arm read code 7 26.7 to 32.3% short over the
   corners (6.77 ns at ff_cold) and code 6 21.8 to 28.0% short
   (``signoff sim`` of the re-arm bench at each corner on commit c518531,
   every block extracted). The precharge pMOS (0.84/0.5, gate on START)
   refilled the code 7 ramp from the trip level more slowly than the pixel
   re-arms, so as the second hold-off started the ramp still stood 0.44 to
   0.52 V under VQ, and it tripped early. The hold-off bench missed it because
   its photons come 20 ns apart, and the burst bench because it runs code 0
   alone, whose small ramp is back by re-arm. The precharge is now two
   1.7/0.5 fingers. Their drain junction and gate overlap lengthened code 0
   after idle by 0.12 to 0.16 ns at ff_cold and ss_hot, and C0 went from
   2.4/1.35 to 1.7/1.35 to centre it again.
   With the ramp refilled, a photon just after re-arm reads longer than one
   after idle, by up to 0.6 ns at code 7 (9.39 against 8.78 ns at ff_cold,
   CI run at commit 8450856): the START edges pull NB about 13 mV down (a
   scratch run at ff_cold, code 7), and it recovers over tens of ns.
   ``make rearm-sweep`` on commit
   d2df5ad (the second photon 0.1 to 40 ns after re-arm, codes 0 to 7, the
   five corners) counted every photon once; code 7 fell steadily with the
   delay at every corner, and the worst error was 16.4% (ss_hot, code 0,
   20 ns after re-arm). For the sweep's long delays the bench photon's timing
   ramp now stops 1 V past its offset instead of at 5 V. With the photon at
   the same time, that alone moved the photon-in-reset charge at ss_hot,
   0.1 ns, from 1141.5 to 1132.6 fC (``signoff sim`` of that one case with
   either photon source), so at its 100 ps step that bench's charge carries
   about 1% of numerical noise.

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

Monostable width moved with the wiring
   The starved inverters set W_mono with a few femtofarads of gate and
   junction on WIDTH1 and WIDTH2, so the drawn wiring would have moved it,
   and their slow edges drew 4.00 pJ from VK in the pixel at tt. The width
   now comes from RAMP. It is precharged to VK, discharged while SWD is high
   by a 0.42/6 nMOS with its gate on VK into a 2/2 nMOS gate capacitor
   (about 12 fF, twice RAMP's drawn wiring), and the pulse ends once RAMP
   is a pMOS threshold below VK. TRIP has no pull-down while SWG is low, so
   the slow ramp draws no crowbar current, and RAMP swings less than 2 V.
   The monostable bench on the extracted cell gives:

   ========  ============
   Corner    W_mono (ns)
   ========  ============
   tt        2.50
   ss_cold   2.52
   ss_hot    3.28
   ff_cold   1.98
   ff_hot    2.57
   ========  ============

   The trip level follows the pMOS threshold, which is highest at the cold
   corners, so W_mono at ss_cold equals that at tt, where the schematic it
   replaces was 0.2 ns shorter (2.04 against 2.24 ns). With the drawn cell
   in the pixel the switch releases 1.17 ns after the reset at ss_cold
   (0.61 ns before), and the dead time at ss_hot is 10.12 ns (9.66 ns
   before).

Width set by a charge step
   A first cut had the switch next to RAMP and the current source above
   it. STARVE's charge then jumped onto RAMP at each start and made up most
   of the swing to the trip, and a 6 or 8 um source gave 1.70 and 1.63 ns.
   The source now sits next to RAMP with the switch below it. Its channel
   forms at each start and lifts RAMP 0.15 V above VK, so the capacitor
   sees 5.15 V.

Latch branch fighting the release
   In the first layout SWD fell after CLRB, and the latch branch still held
   SWG down while the release pull-up came on. The SWD pull-down went from
   0.5 to 1.5 um, and the cell's VK energy fell from 5.22 to 4.76 pJ (mono
   bench, tt). SWD's edge now leads SWG's by about 0.2 ns, and the pixel's
   cathode error at tt is 29 mV. A 1 um pull-down gave 20.5 mV and 0.19 pJ
   more, and was not kept.

Slow release edge after extraction
   TRIP takes about 0.5 ns to rise through 7 fF of drawn wiring and the
   gates on it, and CLRB follows it, so the release edge (10 to 90%) is
   0.30 ns at tt and 0.37 ns at ss_hot in the pixel, against 0.14 ns for
   the schematic it replaces. Two squaring stages between TRIP and CLRB
   brought it to 0.17 ns but drew 6.2 pJ, and a feedback pMOS on TRIP gated
   by CLRB left the edge at 0.23 ns (all on the extracted cell, mono bench).
   Neither was kept.

Monostable energy with drawn wiring
   The drawn cell draws 5.0 pJ from VK per pulse (mono bench, every
   corner) and 5.02 pJ in the pixel at tt, code 3, which brings the pixel
   to 30.96 pJ against the 30 pJ limit. Most of it is charge: SWG carries
   about 30 fF (the switch gate, 9 fF of the cell's own wiring and the
   3 fF between blocks), SWD 22 fF, CLRB 16 fF and TRIP 11 fF, and each
   swing from VK costs 50 fJ/fF, about 4 pJ in all. RAMP adds 0.36 pJ and
   crowbar current the rest. SWG and SWD alone take 2.6 pJ, so 2.5 pJ
   needs a smaller switch or charge shared between SWG and SWD at each
   edge. These tries drew more (extracted cell, tt): a keeper on TRIP gated
   by SWD (6.2 to 7.5 pJ) or by CLRB (5.6 to 6.0 pJ), wider NOR pull-ups
   (5.25 pJ), and SWD as an inverter of SWG with a pMOS pull-down on CLRB
   (5.8 pJ).

Shared ring sides in the monostable layout
   Neighbouring devices first shared a guard-ring side. Rings of different
   heights overlapped only in part, and the contacts of two top sides came
   closer than the contact spacing, so DRC failed. The rings now sit
   0.77 um apart, as in the level shifter. Half widths written as w / 2
   were integer divisions for w = 3 and put those rings 0.5 um off, which
   the first DRC run also showed.

Wiring of the monostable layout
   One 41 um row put the switch driver, the latch, the timer and the trip
   stage side by side. Two nMOS rows, with the long nMOS and the capacitor
   under the logic, cut the cell's width to 27 um, but the signal wiring
   hardly moved (SWG 8.7 to 9.2 fF, SWD 8.2 to 8.5 fF, TRIP 7.1 to 6.7 fF,
   CLRB 6.9 to 7.2 fF), because most of it sits in the devices' own
   stripes and in the risers into the band between the rows. Magic writes
   the capacitor's whole VKL diffusion as its source, as for the switch's
   dummy.

Short LSP pulse lost in the sequencer's stage
   The benches now drive LSP through the sequencer's own output stage, so
   LSP is DONE and not LSP_END and rises about 0.2 ns after DONE. With
   LSP_END 0.4 ns after DONE, the short pulse of the level-shifter bench
   reached only 3.87 V for 0.2 ns and gave no LSK (count_errors = 1 at tt).
   LSP_END now follows DONE by the pulse width plus 0.2 ns. In the first
   monostable bench LSP_END ended before DONE and LSP pulsed a second time,
   so LSP_END now ends after DONE in every bench.

Release-edge sweep
   The drawn monostable has fixed sizes, so ``make switch-edge`` no longer
   widens its release pull-up. It loads the switch gate in the switch
   bench instead (switch_load of 0 to 40 fF), which slows the release edge
   from 0.15 to 0.35 ns at tt and moves the cathode error from 21.5 to
   29.3 mV (schematic monostable, run ``switch_edge_tt``). Edges faster
   than the drawn driver's are no longer swept.

Monostable stuck with the switch on
   The model bench stopped at tt with no switch-gate fall after the photon.
   Its pixel deck starts from the operating point, which left SWG at
   5.66 V, the switch fully on, until the first LSK pulse 36 ns later. SWD
   gated both the precharge and the discharge switch, so a partly risen
   TRIP pulled SWD part way down, the precharge balanced the 0.42/6 source,
   and RAMP, TRIP, SWD and CLRB sat mid-swing while the latch branch held
   SWG low. With SWG forced and swept from VKL to VK and LSK low, the cell
   alone (extracted) has that equilibrium at every corner, between 5.58 and
   5.82 V, so a chip could power up with its switch on.

   The precharge is now gated by LATCH and drawn from HOLD, and the trip
   pMOS draws from LATCH. Once LSK has gone and SWG is low, LATCH sits at
   VK and HOLD follows SWG, so the precharge can never hold RAMP up. RAMP
   runs down, TRIP rises fully and the release completes. The same sweep
   finds no equilibrium below VK at any corner, and the cell pulls SWG up
   by at least 29 uA (ss_hot). Started from the old stuck voltages, the
   cell reaches idle in 1.2 ns at tt, 1.8 ns at ss_hot and 1.0 ns at
   ff_cold, and from SWG at VKL with SWD at VK it does so in 0.2 ns.

   LATCH also cuts the trip pMOS off at the release, so TRIP no longer
   fights its pull-down until RAMP has been precharged. That saving pays
   for the rest. The trip through LATCH is slower, so the capacitor went
   from 2/2 to 2/0.8, and W_mono stays within 0.11 ns of its old value at
   every corner (2.47 against 2.51 ns at tt, cell alone on a scratch
   bench). The trip through LATCH also starts SWD down earlier, so its
   pull-down went from 1.5 to 1 um to keep the dummy's lead near 0.2 ns.
   The precharge now takes about 2 ns, and SWG sags about 0.15 V below VK
   while it draws through HOLD. The pixel bench gives:

   ========================  ========  ========
   Pixel bench               Before    After
   ========================  ========  ========
   Energy, tt, code 3 (pJ)   28.27     28.26
   Energy, tt, code 7 (pJ)   29.65     29.63
   Monostable VK, tt (pJ)    4.97      4.98
   Cathode error, tt (mV)    29.3      25.3
   Cathode error, ss_cold    28.9      24.9
   Cathode error, ff_cold    29.3      26.5
   Switch lag, tt (ns)       1.28      1.24
   Switch lag, ss_cold       1.26      1.24
   Switch lag, ff_cold       1.02      0.98
   Switch lag, ss_hot        1.63      1.57
   Switch lead, tt (ns)      0.108     0.109
   ========================  ========  ========

   Three other fixes were tried and dropped. An inverter on SWG driving
   the precharge and the discharge switch drew 1.47 pJ more in the pixel
   at tt, from the inverter's own charge and a longer fight on TRIP at the
   release. LATCH on the precharge gate with VK as its supply still had an
   equilibrium at 6.48 V at ff_hot. That version with a 0.84 um LATCH
   pull-up had none but drew 0.24 pJ more.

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

Shorter benches by breakpoints
   We tried to drop the 100 ps step limit outside the detection and to force
   short steps near it with the corners of a pulse source. A pulse with no
   width set no breakpoints, and the photon-in-reset timer latched on a long
   step and fired in the hold-off. With a width, each corner restarted the
   integration, the pixel bench ran slower than before and its charge moved by
   1%. The benches keep the step limit. The photon-in-reset rows got a short
   bench of their own that starts from the operating point with the bias
   settled, 8 s a run instead of 2 minutes.


Energy held at code 3 only
   The locked energy row reads the pixel bench at code 3, but the hold-off
   timer draws more from VQ the longer its ramp runs, and code 7 read 30.62 pJ
   at tt against 30 pJ (``signoff sim`` of the pixel bench at code 7, before
   this release's repairs). The pixel bench now takes the code as the parameter
   holdoff_code, and a project row reads the energy at code 7 at tt. The
   repairs that brought it back are in the AQC and hold-off sections: the flag
   latch and timing stages without ratioed fights or crowbar, the compact AQC,
   and the timer's trip foot and compact layout.

Photon after re-arm inside the dead time
   The function bench placed its last photon a fixed 5.0 ns after the one
   before. At code 0 that lands in blanking at ss_hot, where re-arm comes
   about 6.6 ns after the photon. The photon is now timed from the measured
   re-arm (the reset gate back under 10% of VDD, the switch gate past 90% of
   its swing toward off, the flag clear and the anode within 50 mV) plus
   0.1 ns, at every corner.

Wire estimates between blocks
   With every block drawn, the wires inside the blocks come from extraction
   and only the wires between blocks are estimates, in ``cells/pixel.spice``.
   They follow the drawn blocks' pin positions in a 60 um floorplan: the AQC
   at the SPAD edge with ANODE near its lower left corner, the timer above it
   turned so that its pins face the AQC, the level shifter beside the AQC's
   LSP pin, and the monostable beside the switch in the cathode corner. Each
   estimate is the Manhattan length at 0.12 fF/um (a minimum metal2 line
   gives 0.08 fF/um alone in the kit's extraction rules, more with
   neighbours) plus 0.5 fF for the pin's vias. The pixel cell's own
   extraction replaces them once it is drawn.

   ========  ===========  ===========
   Net       Length (um)  Estimate
   ========  ===========  ===========
   ANODE     10           2 fF
   CATHODE   10           2 fF
   START     24           3.5 fF
   DONE      37           5 fF
   NB        33           4.5 fF
   LSP       9            1.5 fF
   LSK       15           2.5 fF
   SWG       15           2.5 fF
   SWD       15           2.5 fF
   ========  ===========  ===========

   The first estimates, 10 fF on each of ANODE and CATHODE, had stood for the
   anode's wiring inside an undrawn AQC; the drawn AQC carries 4.4 fF on its
   anode net by itself.

Hold-off judged on the schematic AQC
   The timer's own configuration first simulated every other block from its
   schematic. The AQC's schematic carries none of its drawn wiring, so DONE to
   RG ran faster than in the pixel and code 0 read 1.53 ns at tt against
   1.85 ns with the AQC extracted (23.3% against 11.0%, with the first drawn
   timer); an earlier AQC cut on
   its schematic ended the reset after 0.4 ns and the pixel fired again. The
   configuration now takes every drawn block from its extraction, so the timer
   is judged in the pixel that is built.


The pixel on its schematics
   With every block drawn, the schematics carry no wire estimates inside the
   blocks, so ``signoff sim ... --schematic`` shows what the layout costs. At
   tt the pixel bench reads 19.3 pJ there against 27.6 pJ extracted (the AQC's
   VDD share 5.5 pJ against 8.4 pJ), and the function bench counts no error.
   The reset, though, is timed by starved stages whose delay the drawn wiring
   lengthens: on the schematics it ends sooner, the anode is left 190 mV high
   and the dead time reads 35 ns. The rows are judged extracted, where the
   anode residue is 18.8 to 27.8 mV, but the reset width leans on the wiring
   of the drawn sequencer, and a redrawn sequencer must be checked for it.


Block benches loaded by a bare schematic
   The level shifter's and the switch's own benches include the monostable,
   and their configurations listed only their own block, so the monostable
   came from its schematic, which carries no wiring now that it is drawn. Both
   configurations now list the monostable too, and simulate it extracted. The
   switch's cathode error went from 17.4 to 19.1 mV to 23.1 to 26.5 mV over
   the corners, close to the pixel bench's 25.8 to 28.6 mV; the level shifter
   still passes every pulse.


Model fit
---------

The real-number model takes its parameters from block runs at the corner
that it is compared at. The model bench (``python3 -m balqua.modelbench``, a
command bench of ``signoff/balqua.toml``) writes four short decks from
``benches/fit/`` into its run folder, each including the corner's header and
the netlist that signoff hands it, so the drawn AQC, level shifter and
cathode switch are the extracted ones. Every deck starts from the operating
point with the rails and the bias settled, and they run two at a time on one
thread each. A corner takes about 20 s.

========  ==============================================================
Deck      Parameters
========  ==============================================================
dc        R_Q, I_RS, R_RS (QG and RG held by sources on the inner nets,
          each current against a twin with the device off), R_KQ, R_SW
blocks    C_AQC (anode stepped 0 to 1.5 V with LATCH held low), C_KSW
          (K stepped 1 V below VK, switch idle), V_TH (SN at VDD/2 on a
          0.2 V/ns anode ramp), T_LOOP (AQC with the SPAD model and an
          idle switch on its cathode)
pixel     T_RS, T_LS, W_MONO, T_CLR and the transistor figures, one photon
          at code 3
holdoff   T_HO0 to T_HO7, one photon a code, 20 ns apart
========  ==============================================================

The capacitances come from the charge into the stepped pin less the
resistive current, which is taken to follow the pin voltage between its
settled values before and after the step. The fit then writes
``params.json`` and a wrapper, ``model_top.sv``, that gives the model one
photon at code 3, and the bench prints the model's charge against the
transistor pixel's. The pixel's charge, quench delay and dead time are
measured as the pixel bench measures them, on a 60 ns record.

The table gives the fit and the figures at the five corners, from
``signoff sim signoff/balqua.toml model --corner CORNER --samples 0 --out
build/signoff/model_CORNER`` with the model as it stood on its own branch.

=======================  ======  =======  ======  =======  ======
Figure                   tt      ss_cold  ss_hot  ff_cold  ff_hot
=======================  ======  =======  ======  =======  ======
Model charge, fC         413.1   412.5    411.1   415.4    413.4
Transistor charge, fC    408.2   405.2    404.3   404.8    404.2
Charge error, %          1.19    1.79     1.70    2.62     2.27
Model quench delay, ns   1.301   1.326    1.566   1.094    1.261
Transistor, ns           1.387   1.414    1.690   1.177    1.383
Model dead time, ns      8.28    7.99     9.49    7.48     8.74
Transistor, ns           8.47    8.15     9.75    7.63     8.93
C_AQC, fF                37.9    37.4     36.9    38.7     38.2
C_KSW, fF                19.7    20.0     20.2    19.0     19.2
R_KQ, kOhm               10.00   10.79    11.35   8.65     9.10
R_Q, Ohm                 599     546      721     500      659
I_RS, mA                 1.84    1.65     1.39    2.33     1.96
R_RS, Ohm                599     564      775     491      650
V_TH, V                  1.141   1.222    1.163   1.116    1.051
T_LOOP, ns               1.058   1.081    1.294   0.875    1.019
T_HO0, ns                1.953   1.891    2.380   1.748    2.137
T_HO3, ns                5.156   4.978    5.430   5.016    5.410
T_HO7, ns                9.865   9.698    10.05   9.778    10.09
T_RS, ns                 1.208   1.326    1.633   0.948    1.134
T_LS, ns                 -0.366  -0.319   -0.398  -0.322   -0.394
W_MONO, ns               2.32    2.12     3.05    1.80     2.61
R_SW, Ohm                906     843      1068    774      969
T_CLR, ns                0.334   0.420    0.558   0.204    0.315
=======================  ======  =======  ======  =======  ======

The charge agrees within 2.7% at every corner against the specification's
15%. The model's quench delay is 0.09 to 0.12 ns short of the transistors'.
In the pixel the loop from the sense threshold to the quench gate's mid fall
is within 0.02 ns of T_LOOP, so the difference is in the lift: R_Q is the
slope near VQ with the gate at 0 V, while in the pixel the lift starts with
the gate only halfway down and the pMOS carries less than the linear
resistance gives at 2 V across it. We left the model's equations alone and
record the difference here. The model bench also holds the model's quench
delay to the specification's 2 ns, a row of its own.

Anode capacitance depends on the step
   In a trial deck at tt with a 10 ps step limit, a 0.5 V step into the idle
   AQC gave about 36 fF and a 1.5 V step about 37.4 fF, the difference being
   the sense nMOS's gate going into inversion. The
   passive swing reaches about 2 V, so the fit uses the 1.5 V step. A step
   that high trips the sense inverter and sets the latch, after which the
   quench pMOS drives the stepped pin, so LATCH is held low by a source for
   this instance.

Block deck took a minute
   With the DC instances inside the transient, at a 10 ps step limit, the
   block deck ran 61 s at tt. The DC instances now have an operating-point
   deck of their own and the transient deck runs 6 s.

Quench device drawn ten times too narrow
   The planted fault ``tests/faults/quench_small.patch`` draws and netlists
   the quench pMOS 1 um wide. On a patched copy at tt (``make layout``, then
   the model bench) R_Q went from 599 to 6380 Ohm and the model's quench
   delay from 1.30 to 2.39 ns, so the model quench-delay row fails. The
   transistor pixel's own quench delay went to 2.65 ns. At ff_cold, the
   fastest corner, the model gave 2.002 ns with R_Q at 5284 Ohm, so the row
   fails there too, if only just. C_AQC fell to
   31.7 fF with the smaller drain, so the charge moved by only 3%, and the
   charge row does not see this fault.

Model
-----

The model (``model/balqua_pixel.sv``) is a real-number SystemVerilog module for
Icarus. Every phase of a detection is one linear circuit of two nodes, the
anode and the cathode, joined by the junction C_SP and, while the avalanche
lasts, by V_BD in series with R_SP. This is the circuit of Fig. 3 of "Double-
Terminal Quenching Topology for Threefold After-Pulsing Reduction: Model and
Experimental Validation" (Section II), with our own elements in it:

=================  =======================================  ========================
Phase              Anode                                    Cathode
=================  =======================================  ========================
passive quench     1 MOhm keeper to 0 V                     R_KQ to VK
active quench      R_Q to VQ                                R_KQ to VK
hold-off           R_Q to VQ                                R_KQ, with R_SW across it
                                                            from T_LS before DONE
reset              I_RS out of the node, then R_RS to 0 V   R_KQ parallel R_SW
                   below I_RS x R_RS
after the release  keeper                                   R_KQ parallel R_SW, until
                                                            W_MONO has run out
=================  =======================================  ========================

At each change of circuit we compute the denominator a s^2 + b s + 1 from
eq. (8) and (9) with the avalanche or eq. (27) and (28) without it, its time
constants tau_h and tau_l, and each node's final value from the DC solution of
the new circuit. Both nodes then follow eq. (2) from the voltages where the
previous phase ended, with A and B from eq. (3). The paper derives the zero
from each phase's transfer function for a step from rest. A phase that starts
with charged capacitors has the same poles, so we take each node's zero from
its slope at the start, which the currents into the capacitors fix. For a
phase that starts at rest this is the zero of the paper's transfer function.
The reset's current-source part is the same network with the keeper as R_a,
which is eq. (35) and (36) when the keeper is left out.

The events are the sense crossing of V_TH plus T_LOOP (the quench lift, which
sets the latch and OUT and starts the hold-off), the SPAD current below I_TH
(in any phase, before or after the lift), the switch T_LS ahead of DONE, DONE
after T_HO of the code on the pins, the reset release after T_RS, the blanking
clear T_CLR later and the switch release W_MONO after it came on. The hold-off
is tracked as the ramp's progress, elapsed time over T_HO of the present code,
so a code change part-way gives a hold-off between the two settings. A photon
starts an avalanche only when the cathode is more than V_BD above the anode at
that instant, and a photon that avalanches during blanking is counted at the
blanking clear if the anode is then above V_TH. A 5 ps loop evaluates the
closed forms, finds the crossings between two steps by interpolation and
integrates the SPAD current for the charge. The pixel is armed again once the
switch is released and the blanking flag is clear, and the dead time runs from
the photon to that instant. Until VDD is above 2 V the logic is held in
hold-off with the latch clear and the flag set, so it reaches idle after one
hold-off and reset. A model started with the rails already up begins the same
way.

With its default (rough typical) parameters, one photon at code 3, VK = 10 V
and VQ = 4 V gives 412.1 fC, a quench delay of 1.147 ns and a dead time of
7.763 ns (the log of ``make model-tb``, ``build/model/balqua_pixel_tb.log``).
The architecture's charge budget with the model's capacitances (C_A 90 fF,
C_K 171 fF) gives 418 fC. The current falls below I_TH 0.52 ns after the
photon, before the lift at 1.025 ns. A scratch integration of the passive
circuit with scipy's solve_ivp (not kept) put the V_TH crossing at 0.1255 ns
and the I_TH event at 0.521 ns, against 0.125 and 0.520 ns from the closed
forms. The comparison with the transistors is the model row's and was not run
here.

The testbench (``model/balqua_pixel_tb.sv``, ``make model-tb``) holds three
pixels: the default one, one with T_LOOP = 0.1 ns so that the avalanche
outlives the lift (it takes a second photon in that short active quench), and
one at 0.5 V of overvoltage (V_BD = 9.5 V) with V_TH = 0.45 V, whose avalanche
quenches passively below the threshold. It checks OUT's pulse count, delay and
width for photons when armed, in passive and active quench, in hold-off, at
0.02, 0.05, 0.3, 0.6 and 0.9 x T_RS after the reset gate's rise, 0.2 ns after
the reset release and just after re-arm, at every code, with the code changed
from 3 to 7 halfway through a hold-off, and with it changed from 7 to 0 when a
tenth of the ramp is left (0.9 x T_HO7 + 0.1 x T_HO0 expected). The expected
count for a photon in reset follows from the junction voltage that the bench
reads at that instant. The power-on test ramps the rails from 0 V with the code
and photon inputs unknown, and counts X or Z on OUT and NaN on either node from
the end of the ramps to the end of the run. It prints 78 PASS lines,
``failures = 0`` and ``unknowns = 0`` in about 5 s, and the planted fault
``tests/faults/model_ith_order.patch`` makes it print ``failures = 2``.

Note that a photon is an instant here, while the SPAD bench model triggers for
as long as its photon pulse is high (100 ps on the benches). A pulse that
begins just before the junction crosses V_BD avalanches on the transistor
benches and not in the model.

Re-arm waited for an anode that the VK ramp had lifted
   The first model re-armed only with the anode within 50 mV of 0 V, as the
   pixel bench measures the dead time. In the power-on test with the code at 3,
   the power-on hold-off ended at 8.1 ns while VK still ramped to 10 ns, and
   the ramp pushed about 130 uA through C_SP onto the anode. The 1 MOhm keeper
   left it at 0.5 to 0.75 V, so the pixel was not armed 40 ns later. The
   transistor pixel's logic does not wait for the anode either, so re-arm is now
   the switch release and the blanking clear alone. In the bench the code stays
   unknown until VK is up, so the power-on hold-off runs at the code-7 length
   and ends after the ramps. The transistor pixel waits for its bias, about
   0.8 us, which the model does not have.

Photon in reset at the breakdown edge
   0.1 ns after the reset gate's rise the junction was at 6.97 V, 30 mV below
   V_BD, and it rises by about 10 mV/ps there. The bench's expectation, read from
   voltages up to 5 ps older than the model's own decision, could then disagree
   with it. That point moved to 0.05 ns (6.48 V), clear of breakdown.

Simulator hung on a late code change
   With the code changed from 7 to 0 when a tenth of the ramp was left, the
   predicted time of the switch (T_LS ahead of DONE) fell before the present
   time. The event loop then stopped time at the present instant without firing
   the event and never left the time step, so Icarus hung and the bench's
   watchdog never ran. A past event now fires at once. The loop also stops the
   run after 1000 events in one step, so a bench of a broken model ends without
   its figures and ``make model-tb`` fails instead of hanging.

Bench run time
   With fixed 20 ns waits after each photon the bench ran 2.2 us of three
   pixels in 40 s. It now polls for re-arm, with a limit, and waits 3 ns more
   for a late pulse, which gives 0.35 us in about 5 s.

Records
-------

The long records run the model in Icarus around a bench of their own
(``records/count_rate_tb.sv``), driven by ``balqua.records``. Python draws
2000 Poisson arrivals a point from a fixed seed (4100 for the lowest rate, one
more for each of the 12 rates from 1 kcps to 500 Mcps) and the bench replays
them and counts OUT's rising edges. Each detection is put down to the last
photon that met the pixel armed, in reset or waiting for the switch release,
and its charge is read at its own DONE. Before the train the bench times one
lone detection, whose dead time is the tau of the non-paralysable formula
m = n / (1 + n tau). Rates are taken over each point's own arrivals, so the
scatter of a 2000-photon sample does not show as a deviation.

``make count-rate`` (model at ac248b9, default parameters) gave each code's
dead time and its largest deviation from the formula:

====  =============  ==============================  ===============
Code  Dead time, ns  Worst deviation from formula    Photon rate
====  =============  ==============================  ===============
0     4.545          +20.1%                          479 Mcps
3     7.765          +12.3%                          479 Mcps
7     12.49          +8.8%                           151 Mcps
====  =============  ==============================  ===============

The model has since moved to d806cb9, which only fires a switch time that a
late code change pushed into the past. The 479 Mcps points at codes 0 and 3,
rerun on it, gave the same counts and charges to the last digit, and the other
34 points were not rerun.

Up to 4.2 Mcps every code stays within 0.6% of the formula. The pixel counts more
than the formula above that, because a photon that lands in the reset once the
junction is back above breakdown is counted when the blanking clears. The
pixel is then dead for less than tau after a detection, by up to the reset
and blanking (about 1.6 ns with the default parameters), which weighs most at
code 0.

``make reset-window`` (same model and parameters, code 3, the same seeds) puts
down 0.1% of the detections to photons in reset at 1.3 Mcps, 2.8% at 14 Mcps,
19% at 151 Mcps and 51% (243 of 476) at 479 Mcps. Their charge reads 526 to
1143 fC on average over the rates (low, see the last entry below) and at
worst 1.32 pC at every rate from 4 Mcps up, against 415 fC for the lone
detection and the specification's 550 fC. This is the model's side of the
photon-in-reset row, which the transistor pixel misses as well, and the record
shows how often it happens.

Records rerun with the fitted parameters
   ``make count-rate`` and ``make reset-window`` now take the tt parameters
   that the model bench fitted in the CI run at commit 3b17afd (its
   params.json, through ``PARAMS``). Against the default parameters the dead
   times grew (code 0 from 4.55 to 5.07 ns, code 3 from 7.77 to 8.28 ns and
   code 7 from 12.49 to 13.00 ns), the deviation at 479 Mcps grew to +24.5%
   at code 0 and +15.0% at code 3, and the share of detections in reset at
   479 Mcps to 59%, with up to 1.16 pC. The fitted reset (0.91 ns) is
   shorter than the default (1.0 ns), so the worst charge of a photon in
   reset fell from 1.33 pC to 1.16 pC. Within 4.2 Mcps the formula still holds
   to 0.8%. The idle gaps that the runs cut left the anode up to 45 mV from
   0 V (19 mV with the default parameters), inside the 50 mV of re-arm.

Model too slow for a 1 kcps record
   The model evaluates its closed forms every 5 ps, and Icarus runs about
   180 ns of model time a second on this machine, so 2000 photons at 1 kcps
   (2 s) could not be simulated. The bench now cuts an idle gap 5 ns after
   re-arm and fires the next photon then, and the skipped time still counts
   in both rates. The pixel is not quite settled at that point: over all 36
   points the anode was at most 19.4 mV above 0 V at a cut photon (the 1 MOhm
   keeper settles it with a time constant of about 90 ns) and the cathode
   0.18 mV below VK. This lowers the junction by at most 19.6 mV against 3 V of
   overvoltage, so no count changes, and a detection after a cut gap reads
   413.3 fC against 415.4 fC for the lone one, which came 300 ns after the
   last re-arm.
   A model that waits for the next photon while it is armed and settled would
   not need the cut. A code 7 point still takes about 3 min.

VK stepped at power-up gave a detection
   The first bench stepped VK from 0 to 10 V at once. The step lifted the anode
   through C_SP past V_TH after the power-on hold-off had ended, and the model
   counted a detection with no photon. The rails now ramp in their order, as in
   the model's own testbench (VDD and VQ over 3 ns, then VK and VKL over 6 ns,
   with the code unknown until VK is up), and the bench fails if the pixel has
   counted anything or is not armed 300 ns later.

Second avalanche in passive quench restarts the charge
   The mean charge of detections from an armed pixel fell from 413 fC at low
   rates to 307 fC at 479 Mcps (code 3), which no circuit effect explains. A
   scratch copy of the bench that printed every detection (300 photons at 479 Mcps,
   with a print added to a scratch copy of the model) showed 10 of 42 armed
   and 11 of 39 reset detections at 7 to 14 fC. In each, a second photon came
   after the avalanche had stopped below I_TH and before the quench lift,
   while the junction sat 0.1 to 0.15 V above V_BD, and started a small
   avalanche of its own. The model sets ``charge`` to zero at every avalanche
   start, so it then holds the second avalanche alone, not the detection's
   total. The counts are right (the latch is already on its way, so no OUT
   edge is added), but the record's mean charges at high rates are low and its
   worst charges are a lower bound. The model should sum the charge over a
   detection, from the avalanche that finds the pixel armed or in reset to the
   next one that does.
   The model now does: an avalanche that starts while the latch is set or
   the quench is already timed adds its charge to the detection under way,
   and keeps that detection's photon time for the quench delay. The
   count-rate record was run before this change, which moves no count.
