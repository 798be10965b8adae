# Balqua

Balqua is a SPAD pixel front end for time-resolved image sensors, sold as analog IP on SKY130 (sky130A). It quenches the SPAD from both terminals. An active quenching circuit (AQC) drives the anode in a 5 V domain, and the cathode sits on a 10 kOhm res_high_po resistor to VK = 10 V, which a pMOS in a deep n-well shorts during reset. During the avalanche both terminals move, so less charge flows per detection than with the cathode tied to VK. Avalanche charge per detection is the figure that matters, because it sets the after-pulsing.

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

Every block is hand-written SPICE in `cells/`, one block a file, with nfet_g5v0d10v5 and pfet_g5v0d10v5 only. `cells/pixel.spice` is the top level. The SPAD is a bench model (`benches/spad.spice`) of the traditional equivalent circuit. The AQC, the level shifter and the cathode switch are drawn by Magic Tcl scripts in `layout/`. A real-number SystemVerilog model of the pixel (`model/balqua_pixel.sv`) runs in Icarus, with its parameters fitted at each corner from block runs (`balqua/modelbench.py`); it carries the logic's self-checking bench and the long records. The datasheet is `doc/datasheet.rst`.

## Results

The tables below are `spec/table.md` of the runs `signoff run signoff/NAME.toml` that `bash .ci/run` made on a clean clone of commit 3b17afd (23.5 min wall time on 8 cores, with nothing else running). The pixel figures are from `signoff/balqua.toml` at the five locked corners, with 30 mismatch samples of the sense threshold, 20 of the hold-off at tt and 20 at ss_hot. In them the AQC, the level shifter and the cathode switch are extracted and the hold-off timer and the monostable are schematics, so signoff calls every transistor row "met on the schematic". The model rows come from the real-number model: its charge against the transistors' at each corner (model bench), its self-checking bench and its power-on test in Icarus.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Avalanche charge per detection, Vov 3 V, Vho 1 V (extracted) | at most 550 | 412.33 | fC | tt | 408.4 | 412.33 | met on the schematic |
| Photon to anode at 90% of Vov + Vho (extracted) | at most 2 | 1.724 | ns | ss_hot | 1.1788 | 1.724 | met on the schematic |
| Dead time at the 5 ns hold-off setting, code 3 | at most 12 | 9.6559 | ns | ss_hot | 7.5316 | 9.6559 | met on the schematic |
| Cathode distance from VK when reset ends, code 3 | at most 50 | 10.652 | mV | ss_cold | 9.0792 | 10.652 | met on the schematic |
| Worst hold-off error against 2 ns + code x 8/7 ns over codes 0 to 7, untrimmed | at most 25 | 21.228 | % | ss_hot | 5.385 | 21.228 | met on the schematic |
| Adjacent codes whose hold-off does not increase | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Quiescent current, all rails and the bias, no photons | at most 4 | 2.0316 | uA | tt | 2.0316 | 2.0316 | met on the schematic |
| Energy per detection, all rails, code 3 | at most 30 | 29.764 | pJ | tt | 29.764 | 29.764 | met on the schematic |
| Model charge per detection against the transistors | at most 15 | 1.3897 | % | ss_cold | 0.31411 | 1.3897 | met on the schematic |
| Detections missed or spurious over the photon sequence, typical | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Detections missed or spurious over the photon sequence | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Sense inverter threshold, 30 mismatch samples | at least 0.5, at most 1.4 | 1.183 | V | tt sample 15 | 1.1556 | 1.183 | met |
| Worst hold-off error over codes 0 to 7, 20 mismatch samples, untrimmed | at most 25 | 7.3891 | % | tt sample 4 | 4.0152 | 7.3891 | met on the schematic |
| Self-checks failed by the model's bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown outputs after power-on | at most 0 | 0 |  | tt | 0 | 0 | met |
| 2T charge over the 1T reference's | at most 0.85 | 0.86792 |  | tt | 0.85364 | 0.86792 | missed on the schematic (stretch) |
| Energy per detection, stretch | at most 12 | 29.764 | pJ | tt | 29.764 | 29.764 | missed on the schematic (stretch) |
| Time with quench and reset both conducting, over the photon sequence | at most 0 | 0 | ns | tt | 0 | 0 | met on the schematic |
| Detections missed or spurious after a power-up with the blanking flag set | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Anode distance from 0 V, peak from the reset release to re-arm, code 3 | at most 50 | 29.193 | mV | ff_hot | 7.9028 | 29.193 | met on the schematic |
| Shorting switch release after the reset release, code 3 | at least 0.2 | 0.60784 | ns | ss_cold | 0.60784 | 1.1917 | met on the schematic |
| Largest voltage between a gate and any other terminal, power-up and one detection | at most 5.5 | 5.7415 | V | ff_hot | 5.0971 | 5.7415 | missed on the schematic |
| Largest drain to source voltage, power-up and one detection (the g5v0d10v5 drain rating) | at most 10.5 | 6.447 | V | ss_cold | 6.36 | 6.447 | met on the schematic |
| Largest drain or source to body voltage, power-up and one detection | at most 10.5 | 10.001 | V | tt | 10 | 10.001 | met on the schematic |
| Shorting switch conducting (gate past 90% of its swing) before the reset gate reaches 1 V, code 3 | at least 0 | 0.23726 | ns | ff_cold | 0.23726 | 0.31534 | met on the schematic |
| Charge of a second photon 0.1, 0.3, 0.6 and 1.0 ns after the reset gate rises, code 3 | at most 550 | 1032.6 | fC | ss_cold reset_photon=0.1n | 443.2 | 1032.6 | missed on the schematic |
| Detections missed or spurious with a second photon in reset, code 3 | at most 0 | 0 |  | tt reset_photon=0.1n | 0 | 0 | met on the schematic |
| Worst hold-off error over codes 0 to 7, 20 mismatch samples at ss_hot, untrimmed | at most 25 | 22.582 | % | ss_hot sample 2 | 19.997 | 22.582 | met on the schematic |
| Hold-off with the code changed from 3 to 7 halfway through it, distance outside the range from code 3 to code 7 | at most 0 | 0 | ns | tt | 0 | 0 | met on the schematic |
| Model photon to anode at 90% of Vov + Vho, the specification's quench-delay limit applied to the model | at most 2 | 1.5594 | ns | ss_hot | 1.0719 | 1.5594 | met on the schematic |

The three drawn blocks, each in its own configuration (kind analog), pass DRC, LVS and their one row on the extracted netlist at every corner (SIGNOFF PASS), and the planted layout fault in `signoff/kswitch.toml` is caught by LVS:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Photon to anode at 90% of Vov + Vho, the anode quenching circuit alone with the SPAD model, cathode at VK (extracted) | at most 2 | 1.5337 | ns | ss_hot | 1.035 | 1.5337 | met |
| Level-shifter pulses missed or spurious over a pulse train, the level shifter alone between its driver and the monostable's input (extracted) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Cathode distance from VK when the switch releases, the cathode resistor and switch alone after an avalanche dip (extracted) | at most 50 | 12.178 | mV | ss_cold | 8.7388 | 12.178 | met |

The verdict of `signoff/balqua.toml` is SIGNOFF OPEN: every failing item is on the pending list, `signoff/pending`, which CI prints. It holds two rows of the project's own, each with its analysis and attempts: the gate-pair stress at ff (5.74 V against 5.5 V) and the charge of a photon early in the reset (up to 1033 fC against 550 fC). Its three planted faults (a narrow reset nMOS, a narrow quench pMOS seen through the model's fit, and an event slip in the model) are each caught. The stretch rows (charge ratio 0.85, energy 12 pJ) are missed and gate nothing; the energy row itself is met at 29.76 pJ against 30 pJ.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the build machines and is not part of this repository. It runs every bench of each configuration in `signoff/` at every corner, checks the drawn blocks' DRC and LVS, and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means every failing item is listed as pending.

## Commands

```
make sim          # the pixel bench at tt, printing its figures
make layout       # draws aqc, lshift and kswitch into build/layout/ with Magic
make test         # pytest on the measuring package, the layouts, then signoff run on each configuration in signoff/
make model-tb     # the model's self-checking bench and power-on test in Icarus
make model-fit    # the model bench at tt: block runs, the fit, and the model's charge against the transistors'
```

Runs outside CI, each recorded in the datasheet: `make photon-in-reset` (a second photon 0.1, 0.3, 0.6 and 1.0 ns after the reset gate rises, every corner), `make supply-order` (VK up while VQ is held at 0 V), `make switch-edge` (the switch's release edge from about 0.05 to 0.3 ns), `make crossings` (each block's shortest bench at the crossings outside the locked corners), `make plots` (the pixel at tt and the hold-off against code at each corner, about 3 min a corner), `make count-rate` (output count rate against photon rate from the pixel model in Icarus, codes 0, 3 and 7, `PARAMS=params.json` for fitted tt parameters, `RECORD_JOBS=2` for two runs at a time), `make reset-window` (detections from photons in reset, and their charge, at code 3) and `make layout-png` (the layout pictures, with the kit's Python, `$PYTHON_EXE`, which has the klayout module). The tools are ngspice 45, Magic, Netgen and KLayout with the sky130A kit under `$PDK_ROOT`, Icarus Verilog for the model (`.ci/run` installs it when it is missing), Python 3 with numpy and scipy (pytest for the tests, matplotlib for the plots only), and `signoff`.
