# Balqua

Balqua is a SPAD pixel front end for time-resolved image sensors, sold as analog IP on SKY130 (sky130A). It quenches the SPAD from both terminals. An active quenching circuit (AQC) drives the anode in a 5 V domain, and the cathode sits on a 10 kOhm res_high_po resistor to VK = 10 V, which a pMOS shorts during reset. During the avalanche both terminals move, so less charge flows per detection than with the cathode tied to VK. Avalanche charge per detection is the figure that matters, because it sets the after-pulsing.

```
                  VK (10 V)                         cathode domain, deep n-well, VK..VKL
                    |                               +---------------------------------+
           R_KQ 10k +---||--- shorting pMOS  <-SWG--|  mono  <-LSK-  lshift receiver  |
                    |         + half-size dummy     +---------------------------^-----+
 CATHODE o----------+                                                           | current pulse
         |                                                                      | cascoded sink
       [SPAD]                                                                   |
         |                                                                      |
 ANODE   o---+----------+-----------+------------------+                        |
             |          |           |                  |                        |
          quench     reset +     sense --SN--> sequencer --LSP------------------+
          pMOS to    1 uA keeper inverter        |  |  |---OUT
          VQ (4 V)                              QG RG START/DONE <-> holdoff <- HO[2:0], IBIAS
                                                               anode domain, VDD 4.5..5.5 V
```

Every block is hand-written SPICE in `cells/`, one block a file, with nfet_g5v0d10v5 and pfet_g5v0d10v5 only. `cells/pixel.spice` is the top level: the five blocks and the estimated wires between them, with no source in it. The pixel bench splits the energy by block through `benches/pixel_probed.spice`, a bench copy of the top level with a 0 V probe in each block's supply, which a test holds equal to it. The SPAD is a bench model (`benches/spad.spice`) of the traditional equivalent circuit. Every block (the AQC, the hold-off timer, the level shifter, the monostable and the cathode switch) is drawn by a Magic Tcl script in `layout/`, and the pixel benches simulate all five extracted. A real-number SystemVerilog model of the pixel (`model/balqua_pixel.sv`) runs in Icarus, with its parameters fitted at each corner from block runs (`balqua/modelbench.py`); it carries the logic's self-checking bench and the long records. The datasheet is `doc/datasheet.rst`.

## Results

The tables below are `spec/table.md` of the runs `signoff run signoff/NAME.toml` that `bash .ci/run` made on a clean clone of commit 8450856, with an empty HOME (25.9 min wall time on 8 cores, with nothing else running). The pixel figures are from `signoff/balqua.toml` at the five locked corners, with 30 mismatch samples of the sense threshold, 20 of the hold-off at tt and 20 at ss_hot, 25 of code 0 in a burst of detections at ff_cold and 25 at ss_hot, and 25 of each code 0 to 7 with a photon just after re-arm at ff_cold and 25 at ss_hot. All five blocks are drawn and every pixel bench simulates them extracted, so the rows read "met". Only the wires between the blocks are still estimates (`cells/pixel.spice`, from the drawn blocks' pin positions), until the pixel is drawn as one cell. The model rows come from the real-number model: its charge against the transistors' at each corner (model bench), its self-checking bench and its power-on test in Icarus.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Avalanche charge per detection, Vov 3 V, Vho 1 V (extracted) | at most 550 | 377.02 | fC | ff_hot | 374.78 | 377.02 | met |
| Photon to anode at 90% of Vov + Vho (extracted) | at most 2 | 1.1663 | ns | ss_hot | 0.81429 | 1.1663 | met |
| Dead time at the 5 ns hold-off setting, code 3 | at most 12 | 9.2985 | ns | ss_hot | 7.191 | 9.2985 | met |
| Cathode distance from VK when reset ends, code 3 | at most 50 | 28.57 | mV | ff_cold | 25.895 | 28.57 | met |
| Worst hold-off error against 2 ns + code x 8/7 ns over codes 0 to 7, untrimmed | at most 25 | 16.166 | % | ss_hot | 5.7876 | 16.166 | met |
| Adjacent codes whose hold-off does not increase | at most 0 | 0 |  | tt | 0 | 0 | met |
| Quiescent current, all rails and the bias, no photons | at most 4 | 2.4801 | uA | tt | 2.4801 | 2.4801 | met |
| Energy per detection, all rails, code 3 | at most 30 | 27.274 | pJ | tt | 27.274 | 27.274 | met |
| Model charge per detection against the transistors | at most 15 | 0.93029 | % | ss_hot | 0.1881 | 0.93029 | met |
| Detections missed or spurious over the photon sequence, typical | at most 0 | 0 |  | tt | 0 | 0 | met |
| Detections missed or spurious over the photon sequence | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sense inverter threshold, 30 mismatch samples | at least 0.5, at most 1.4 | 1.1596 | V | tt sample 14 | 1.1294 | 1.1596 | met |
| Worst hold-off error over codes 0 to 7, 20 mismatch samples, untrimmed | at most 25 | 8.6793 | % | tt sample 6 | 2.85 | 8.6793 | met |
| Self-checks failed by the model's bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown outputs after power-on | at most 0 | 0 |  | tt | 0 | 0 | met |
| 2T charge over the 1T reference's | at most 0.85 | 0.9081 |  | ff_cold | 0.90468 | 0.9081 | missed (stretch) |
| Energy per detection, stretch | at most 12 | 27.274 | pJ | tt | 27.274 | 27.274 | missed (stretch) |
| Time with quench and reset both conducting, over the photon sequence | at most 0 | 0 | ns | tt | 0 | 0 | met |
| Detections missed or spurious after a power-up with the blanking flag set | at most 0 | 0 |  | tt | 0 | 0 | met |
| Anode distance from 0 V, peak from the reset release to re-arm, code 3 | at most 50 | 29.69 | mV | ss_hot | 19.03 | 29.69 | met |
| Shorting switch release after the reset release, code 3 | at least 0.2 | 0.90247 | ns | ff_cold | 0.90247 | 1.4434 | met |
| Largest voltage between a gate and any other terminal, power-up and one detection | at most 5.5 | 5.7477 | V | ff_hot | 5.3906 | 5.7477 | missed |
| Largest drain to source voltage, power-up and one detection (the g5v0d10v5 drain rating) | at most 10.5 | 6.5968 | V | ff_cold | 6.5349 | 6.5968 | met |
| Largest drain or source to body voltage, power-up and one detection | at most 10.5 | 10.001 | V | ss_cold | 10 | 10.001 | met |
| Shorting switch conducting (gate past 90% of its swing) before the reset gate reaches 1 V, code 3 | at least 0 | 0.15234 | ns | ff_cold | 0.15234 | 0.22282 | met |
| Energy per detection, all rails, code 7 | at most 30 | 28.401 | pJ | tt holdoff_code=7 | 28.401 | 28.401 | met |
| Charge of a second photon 0.1, 0.3, 0.6 and 1.0 ns after the reset gate rises, code 3 | at most 550 | 1132.6 | fC | ss_hot reset_photon=0.1n | 392.87 | 1132.6 | missed |
| Detections missed or spurious with a second photon in reset, code 3 | at most 0 | 0 |  | tt reset_photon=0.1n | 0 | 0 | met |
| Worst hold-off error over codes 0 to 7, 20 mismatch samples at ss_hot, untrimmed | at most 25 | 18.114 | % | ss_hot sample 1 | 13.818 | 18.114 | met |
| Worst hold-off error at code 0 over a detection after idle and five back-to-back detections | at most 25 | 16.447 | % | ss_hot | 4.6825 | 16.447 | met |
| Worst hold-off error at code 0 over a detection after idle and five back-to-back detections, 25 mismatch samples, untrimmed | at most 25 | 18.639 | % | ss_hot sample 1 | 12.358 | 18.639 | met |
| Worst hold-off error over a detection after idle and a photon 0.1 ns after its re-arm, each code 0 to 7 | at most 25 | 16.166 | % | ss_hot code=0 | 2.0901 | 16.166 | met |
| Worst hold-off error over a detection after idle and a photon 0.1 ns after its re-arm, each code 0 to 7, 25 mismatch samples, untrimmed | at most 25 | 18.629 | % | ff_cold code=0 sample 6 | 1.4582 | 18.629 | met |
| Hold-off with the code changed from 3 to 7 halfway through it, distance outside the range from code 3 to code 7 | at most 0 | 0 | ns | tt | 0 | 0 | met |
| Model photon to anode at 90% of Vov + Vho, the specification's quench-delay limit applied to the model | at most 2 | 1.0811 | ns | ss_hot | 0.73374 | 1.0811 | met |

Each drawn block has its own configuration (kind analog), and each passes DRC, LVS and its one row on the extracted netlist at every corner (SIGNOFF PASS). The planted layout fault in `signoff/kswitch.toml` is caught by LVS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Photon to anode at 90% of Vov + Vho, the anode quenching circuit alone with the SPAD model, cathode at VK (extracted) | at most 2 | 1.0741 | ns | ss_hot | 0.74007 | 1.0741 | met |
| Worst hold-off error against 2 ns + code x 8/7 ns over codes 0 to 7, untrimmed, the drawn timer extracted in the pixel's hold-off bench (extracted) | at most 25 | 16.166 | % | ss_hot | 5.7876 | 16.166 | met |
| Level-shifter pulses missed or spurious over a pulse train, the level shifter alone between its driver and the monostable's input (extracted) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Switch-gate pulses missed or spurious over a pulse train on LSK, the monostable alone between the level shifter's receiver and the shorting switch (extracted) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Cathode distance from VK when the switch releases, the cathode resistor and switch alone after an avalanche dip (extracted) | at most 50 | 26.52 | mV | ff_cold | 23.067 | 26.52 | met |

| Block | Size | Area | Wiring |
|---|---|---|---|
| aqc | 42.4 x 16.6 um | 706 um2 | 101 fF, 4.4 fF on the anode |
| holdoff | 36.2 x 37.7 um | 1368 um2 | 165 fF |
| lshift | 24.6 x 8.7 um | 213 um2 | 31 fF |
| mono | 29.7 x 20.3 um | 604 um2 | 145 fF |
| kswitch | 10.3 x 16.4 um | 168 um2 | 26 fF |

The verdict of `signoff/balqua.toml` is SIGNOFF OPEN: every failing item is on the pending list, `signoff/pending`, which CI prints. It holds two rows of the project's own, each with its analysis and attempts, the gate-pair stress at ff (5.75 V against 5.5 V) and the charge of a photon early in the reset (up to 1133 fC against 550 fC), and the pixel cell, which is not drawn yet. Its three planted faults (a narrow reset nMOS, a narrow quench pMOS seen through the model's fit, and an event slip in the model) are each caught. The stretch rows (charge ratio 0.85, energy 12 pJ) are missed and gate nothing; the energy row itself is met at 27.27 pJ at code 3 and 28.40 pJ at code 7 against 30 pJ.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the build machines and is not part of this repository. It runs every bench of each configuration in `signoff/` at every corner, checks the drawn blocks' DRC and LVS, and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means every failing item is listed as pending.

## Commands

```
make sim          # the pixel bench at tt, printing its figures
make layout       # draws aqc, holdoff, lshift, mono and kswitch into build/layout/ with Magic
make test         # pytest on the measuring package, the layouts, then signoff run on each configuration in signoff/
make model-tb     # the model's self-checking bench and power-on test in Icarus
make model-fit    # the model bench at tt: block runs, the fit, and the model's charge against the transistors'
```

Runs outside CI, each recorded in the datasheet: `make photon-in-reset` (a second photon 0.1, 0.3, 0.6 and 1.0 ns after the reset gate rises, every corner), `make supply-order` (VK up while VQ is held at 0 V), `make switch-edge` (the switch's release edge slowed by extra load on SWG, 0 to 40 fF, in the switch's own bench), `make crossings` (each block's shortest bench, and the pixel bench, at the crossings outside the locked corners), `make rearm-sweep` (each code with a second photon 0.1 to 40 ns after re-arm, every corner, about 11 min), `make plots` (the pixel at tt and the hold-off against code at each corner, about 3 min in all), `make count-rate` (output count rate against photon rate from the pixel model in Icarus, codes 0, 3 and 7, `PARAMS=params.json` for fitted tt parameters, `RECORD_JOBS=2` for two runs at a time), `make reset-window` (detections from photons in reset, and their charge, at code 3) and `make layout-png` (the layout pictures, with the kit's Python, `$PYTHON_EXE`, which has the klayout module). The tools are ngspice 45, Magic, Netgen and KLayout with the sky130A kit under `$PDK_ROOT`, Icarus Verilog for the model (`.ci/run` installs it when it is missing), Python 3 with numpy and scipy (pytest for the tests, matplotlib for the plots only), and `signoff`.
