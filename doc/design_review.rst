Design review
=============

Findings R1 to R13 come from the design review of the plan, made before design
by working concrete cases through it by reading and arithmetic, with nothing
simulated. A second reading of the plan raised two more cases, S1 and S2.
Findings R14 to R22 come from a review of the first transistor cut, made by
reading its netlists, benches and post scripts and by short runs on a clean
clone. Findings R23 to R31 come from a review of the release with three drawn
blocks, made by reading the circuits, benches, model and layout scripts, by
short pixel and hold-off runs and by each drawn block's sign-off. The table
keeps each finding with its failing case, its severity, the fix that went in
and the run that covers it. Figures name their run; unless a
row says extracted, they are schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 16 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - DONE lasted 0.3 ns, shorter than the sense recovery, so the latch set
       again with RG high and quench and reset conducted together.
     - Serious
     - DONE sets a blanking flag that clears a fixed time (about 1.5 ns at tt)
       after latch, DONE and RG are all low.
     - function bench: count_errors and overlap_ns, every corner
     - Closed with the AQC extracted: no count error and no overlap at the
       five corners, power-up included (CI run at commit 3b17afd)
   * - R2
     - Blanking that ended on the anode level left the pixel blind after a
       photon in reset.
     - Serious
     - Blanking ends on time, and the sense level then sets the latch.
     - function bench: photons at four points of reset, every corner
     - Closed on the schematic
   * - R3
     - A ramp charged to a trip inverter on VDD with MIM units missed 25% at the
       allowed crossings.
     - Serious
     - Ramp precharged to VQ, discharged by an nMOS mirror gated in its drain,
       thick-oxide nMOS capacitors, trip inverter on VQ.
     - holdoff bench, every corner (worst 22.7% at ss_hot); crossings not yet
       run
     - Met at the five corners; open until the crossings are run
   * - R4
     - The switch's release kick was 70 to 97 mV, and a slow release edge broke
       the dead time.
     - Serious
     - The switch turns on before the reset nMOS, the reset releases first, the
       switch releases at least 0.2 ns later with a fast edge and a half-size
       dummy driven on the complementary edge.
     - pixel bench: cathode_error_mv, dead_time_ns, switch_lag_ns, every corner
     - Closed on the schematic; the edge sweep is not yet run
   * - R5
     - The level-shifter sink saw 9.4 V from gate to drain.
     - Serious
     - Sink cascoded by an nMOS with its gate at VKL; VKL ramps with VK.
     - stress bench: gate_v and body_v, every corner
     - Closed for the level shifter; see R11 for the logic
   * - R6
     - A photon during a long reset gave 2.1 to 2.6 pC.
     - Serious
     - The reset nMOS is on only until the anode is near 0 V; the switch stays on
       after it.
     - ``make photon-in-reset``, recorded in the datasheet
     - Reopened by R15
   * - R7
     - No mismatch run on the hold-off, whose small mirror had 8.6% sigma.
     - Serious
     - 20-sample mismatch row; 5/5 mirror units drawn as separate instances,
       gated in their drain.
     - holdoff bench, 20 samples at tt (worst 9.4%)
     - Closed on the schematic
   * - R8
     - A fold-over bias branch broke the quiescent row.
     - Serious
     - The ramp runs downward; every mirror and the keeper hang off the IBIAS
       diode.
     - quiescent bench, rail by rail
     - Closed on the schematic
   * - R9
     - Energy lines were missing (keeper, timer branch, trip crowbar).
     - Minor
     - 1 uA keeper, long trip inverter, energy printed rail by rail.
     - pixel bench: energy_pj and its rails
     - The row is met at tt; the 12 pJ stretch is missed
   * - R10
     - The charge ratio estimate was too hopeful.
     - Minor
     - Estimate corrected; no anode capacitance is added to improve it.
     - pixel bench: charge_ratio (stretch)
     - Stretch missed, as expected
   * - R11
     - Gate pairs reached 5.57 V after the reset release at ff.
     - Minor
     - Release order of R4, reset nMOS no larger than needed, weaker RG
       pull-down, stress bench.
     - stress bench: gate_v, every corner
     - Open: logic nodes overshoot their rails at ff (5.74 V at ff_hot with
       the AQC extracted, CI run at commit 3b17afd); see R18
   * - R12
     - The avalanche reaches Ith after the quench lift begins.
     - Minor
     - The model ends the avalanche on the I_TH event in either order, before
       or after the quench lift begins.
     - model_tb (a pixel whose avalanche quenches below the threshold, and one
       whose avalanche outlives the lift); planted fault
       ``model_ith_order.patch``, caught by model_tb
     - Closed (CI run at commit 3b17afd: model_tb failures 0)
   * - R13
     - ff_hot is not the fast corner.
     - Minor
     - ff_cold added as a fifth corner.
     - every bench
     - Closed
   * - R14
     - The energy row was met only by crediting what VKL absorbs: 31.7 pJ
       delivered at tt against 30 pJ.
     - Serious
     - Each rail counts only the energy it delivers, less its idle power (a
       pytest case has a sinking rail). The sequencer, monostable and level
       shifter were rebuilt for less charge, and the pixel bench prints energy
       by block.
     - pixel bench: energy_pj and its rails and blocks
     - Met with the AQC, level shifter and switch extracted: 29.76 pJ at tt
       (VDD 14.4, VQ 3.6, VK 11.7 pJ; the AQC alone draws 12.9 pJ from VDD),
       VKL sinking 504 fC (CI run at commit 3b17afd). The schematic gave
       20.3 pJ; the drawn AQC's wiring and its crowbar currents on the
       starved edges take most of the margin
   * - R15
     - The switch turned on 0.12 to 0.15 ns after RG reached 1 V, and the reset
       was stretched to 0.9 to 1.5 ns, so a photon in reset gave about 1 pC.
     - Serious
     - LSP one gate after DONE, a one-stage switch path in the monostable, and
       RG set by the blanking flag once the quench gate is back near VQ, so
       the switch conducts first at every corner and quench and reset never
       overlap; a gate capacitor on RG keeps it off while the supplies ramp.
       The reset lasts about 1 ns, because a shorter one leaves the
       anode 55 to 88 mV high as the cathode recovers.
     - pixel bench: switch_lead_ns (row switch_before_reset); reset_photon
       bench at 0.1, 0.3, 0.6 and 1.0 ns (row reset_photon_charge)
     - Switch order closed with the AQC extracted (the switch conducts 0.24 to
       0.32 ns before RG reaches 1 V and lets go 0.61 ns or more after it).
       Photon-in-reset charge open: 443 to 1033 fC, worst at ss_cold 0.1 ns
       into the reset (CI run at commit 3b17afd)
   * - R16
     - The hold-off missed 25% at ss_hot with mismatch (19.8 to 25.3%).
     - Serious
     - Split mirror whose turn-on charges cancel on NB (no tuned dummies),
       base capacitor C0, deselected units held at VQ, shorter trip chain. C0
       was recentred for the rebuilt sequencer's longer DONE to RG.
     - holdoff bench, every corner; 20 mismatch samples at tt (locked) and at
       ss_hot (row holdoff_mismatch_slow)
     - Met with the AQC extracted: 21.2% worst over the corners (ss_hot),
       7.4% over 20 samples at tt and 22.6% over 20 at ss_hot, no reversals
       (CI run at commit 3b17afd). The 12% aim
       is missed, because DONE to RG is still a chain of gate delays (the latch
       clear and the quench interlock) that slows by half from cold to hot
   * - R17
     - With VK up and VQ absent, one photon latched a 181 uA avalanche until VQ
       came.
     - Serious
     - The datasheet states the supply order and every ramping bench follows
       it. ``make supply-order`` records the wrong order.
     - ``make supply-order``, every corner
     - Closed: 163 to 205 uA held for 200 ns at the five corners, recorded in the datasheet
   * - R18
     - Gate pairs reached 5.88 V at ff_cold and 5.76 V at ff_hot.
     - Serious
     - Hold-off switches and holds break before make, sequencer stack nodes
       clamped, the level restore removed, START's gates reordered.
     - stress bench: gate_v, every corner
     - Open: 5.74 V at ff_hot and ff_cold with the AQC extracted (5.22 V at
       tt, CI run at commit 3b17afd), listed with its attempts and analysis
   * - R19
     - The dead time and anode residue were read before the blanking flag
       cleared.
     - Minor
     - Dead time ends at re-arm (both releases, the flag clear, the anode
       within 50 mV); the residue is the peak from the reset release to
       re-arm. pytest cases give each event the last place in turn.
     - pixel bench: dead_time_ns, anode_residue_mv
     - Closed: dead time 6.60 to 8.27 ns, anode residue 10.8 to 42.6 mV
   * - R20
     - The cathode row was read 50 ps after a 45 to 47 mV release kick.
     - Minor
     - The cathode figure is the worst distance from VK from the middle of the
       switch's release edge to re-arm. The dummy's edge was retimed to the
       switch's, and ``make switch-edge`` sweeps the release edge.
     - pixel bench: cathode_error_mv; kswitch bench (extracted);
       ``make switch-edge``
     - Closed: 7.7 mV at tt and 8.2 mV worst, 6.1 to 10.9 mV extracted; a 0.07 ns edge would give 64 mV
   * - R21
     - The function bench's reset photons used tt offsets, so at ss_hot three of
       them missed the reset.
     - Minor
     - The four photons are timed from RG's rise in their own cycle.
     - function bench, every corner
     - Closed: count_errors 0 at every corner
   * - R22
     - A code change during the hold-off ended it at once, and the stress bench
       skipped drain to source.
     - Minor
     - Deselected units held at VQ; a code-change bench; drain to source
       printed and held by a row at the 10.5 V drain rating.
     - code_change bench (row holdoff_code_change); stress bench (row
       drain_stress)
     - Closed: 8.02 to 8.53 ns, between codes 3 and 7 at every corner; drain to source 6.56 V at most, on the level shifter's cascode
   * - S1
     - The blanking flag could power up set with nothing to clear it, leaving
       the pixel blind.
     - Serious
     - The flag clears by level, once latch, DONE and RG have all been low for
       the blanking time, so a flag that powers up set clears by itself.
     - powerup bench: flag and blanking timer forced set with the rails up, a
       photon while the flag is set, every corner
     - Closed on the schematic
   * - S2
     - No figure checked that reset returns the anode to 0 V.
     - Serious
     - Project row on the anode's distance from 0 V when reset ends (the later
       release), at most 50 mV; the dead time counts only once the anode is
       within it.
     - pixel bench: anode_residue_mv, every corner
     - Closed on the schematic

   * - R23
     - The energy row held at code 3 only: the pixel read 30.63 pJ at code 7,
       tt, because the hold-off timer's trip inverter drew crowbar current
       through the slow middle of the ramp, under 12.9 pJ from the AQC's VDD.
     - Serious
     - A project row on the energy at code 7, tt. The trip inverter gets a
       foot that opens after the trip. The flag latch became two NOR gates and
       the timing stages pull down from FLAG_N with weak holds, so no edge is a
       ratioed fight or a starved crowbar. The AQC was redrawn compactly.
     - pixel bench at codes 3 and 7, tt, every block extracted (rows energy
       and energy_code7)
     - Closed: 27.56 pJ at code 3 and 28.83 pJ at code 7 (CI run at commit d37037e)
   * - R24
     - The timer and the monostable carried wire estimates of about 1 fF a
       net; with 5 fF a net the energy, the dead time at ss_hot and the
       hold-off at ss_hot missed.
     - Serious
     - Both blocks drawn and extracted. START drives the timer's mirror
       switches and precharge directly, with the idle holds on START_N, so
       the ramp carries more of code 0. The monostable's width comes from a
       gate capacitor on RAMP discharged by a long nMOS, with a trip stage
       that draws no crowbar.
     - holdoff and mono configurations; pixel rows with every block extracted
     - Closed: hold-off 17.8% worst over the corners, 8.3% and
       20.6% in the mismatch sets at tt and ss_hot, dead time
       9.56 ns at ss_hot (CI run at commit d37037e). Short of the aim: the
       monostable's width capacitor (2/0.8, about 5 fF) no longer dominates
       RAMP's 5.5 fF of wiring since the fix of its stuck state, and it draws
       4.9 pJ from VK, against 4.0 pJ as a schematic
   * - R25
     - The AQC was a one-row strip of 1970 um^2 laid out by a small router,
       with 175 fF of signal wiring and 16.4 fF on the anode.
     - Serious
     - Redrawn by hand as two mirrored rows of shared-diffusion strips around
       a short anode strap, straps on metal2 at chosen heights, no routing
       search.
     - aqc configuration: area_um2 and the anode net's extracted capacitance
     - Closed: 706 um^2, 100 fF of wiring, 4.4 fF on the anode (CI run at commit d37037e)
   * - R26
     - The AQC's substrate and well ties were single points at the ends of
       long tap strips.
     - Serious
     - Tap rows with a contact every 1.5 um or less, tied to their rails, and
       a VSS p+ ring around the anode devices; the timer and the monostable
       are drawn the same way.
     - DRC and LVS of each block's configuration. Latch-up is checked by no
       deck, so this is by construction only.
     - Closed by construction
   * - R27
     - The cathode domain is drawn in pieces and the spacings between domains
       are never checked.
     - Serious
     - The monostable now sits in its own deep n-well with a VKL p-well. One
       shared deep n-well and the checked spacings need the pixel cell.
     - pixel cell's DRC, not built yet
     - Open: the pixel cell is pending
   * - R28
     - The layout implied a pitch near 70 um and did not tile.
     - Serious
     - The timer came down from 3494 to 1368 um^2 and the AQC from 1970 to
       706 um^2. Pins on the edges, the supply grid and the footprint need the
       pixel cell.
     - pixel configuration, not built yet
     - Open: the five blocks take 3059 um^2 before spacing, against a
       3000 um^2 footprint
   * - R29
     - The two pending rows were not shown out of reach.
     - Serious
     - No new kinds of attempt yet. Their figures with every block extracted
       are in the pending list.
     - reset_photon and stress benches
     - Open: 1137 fC and 5.75 V (CI run at commit d37037e)
   * - R30
     - Bench slips: a fixed photon after re-arm, the hold-off start at VDD/2,
       ideal drivers in the block benches, flat probe names and no pixel run
       at the crossings.
     - Minor
     - The function bench's last photon is timed from the measured re-arm;
       the hold-off starts at half of QG's idle level (VQ); the lshift,
       kswitch and mono benches drive LSP from a copy of the sequencer's
       output stage, and the aqc bench drives DONE from an inverter and NB
       from a bias with finite output resistance; FLAG is a net of the AQC, so
       the pixel bench's probes exist in the schematic and the extraction;
       ``make crossings`` runs the pixel bench.
     - function, holdoff, lshift, kswitch, mono and aqc benches;
       ``make crossings``
     - Closed; ``make crossings`` met every pixel row at the three
       crossings (dead time 7.44 to 8.60 ns, anode residue up to 36.5 mV)
   * - R31
     - The layout pictures showed textures without pin names or scale, and
       the README placed the switch in a deep n-well.
     - Minor
     - Pictures with wells, implants and markers hidden and pin names drawn,
       with the size in each caption; the README wording mended.
     - ``make layout-png``
     - Closed for the blocks; the pixel cell's picture comes with it
   * - R32
     - Code 0, read once after idle, ran 0.27 ns shorter in back-to-back
       detections and reached 26.7% after long idle (ss_hot, mismatch).
     - Minor
     - A 0.45 uA cascode bleed; C0 recentred.
     - holdoff_burst bench
     - Closed: 19.7% worst (CI run at af21390)
   * - R33
     - Nine ideal 0 V supply probes sat in the pixel's top level.
     - Minor
     - Moved into a bench copy, held equal to the top level by a test; no cell
       may hold an ideal element.
     - pixel bench; pytest
     - Closed (CI run at f6eb826)
   * - R34
     - A photon just after re-arm read code 7 up to 32.3% short: the ramp
       was still refilling.
     - Minor
     - A wider precharge; C0 recentred.
     - holdoff_rearm bench, with mismatch; ``make rearm-sweep``
     - Closed: 16.2%, 18.6% with mismatch (CI run at 8450856)
