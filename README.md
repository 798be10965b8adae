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

Every block is hand-written SPICE in `cells/`, one block a file, with nfet_g5v0d10v5 and pfet_g5v0d10v5 only. `cells/pixel.spice` is the top level. The SPAD is a bench model (`benches/spad.spice`) of the traditional equivalent circuit. The datasheet is `doc/datasheet.rst`.

## Results

The table below is `spec/table.md` of the run `signoff run signoff/balqua.toml` made on this commit's sources. Every figure is from the schematic (transistors with junction areas and estimated wire loads), at the five locked corners, with 30 mismatch samples of the sense threshold and 20 of the hold-off at tt. Nothing is extracted yet, so the rows marked "(extracted)" in the specification are met on the schematic only.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Avalanche charge per detection, Vov 3 V, Vho 1 V (extracted) | at most 550 | 393.04 | fC | ff_cold | 385 | 393.04 | met on the schematic |
| Photon to anode at 90% of Vov + Vho (extracted) | at most 2 | 0.91429 | ns | ss_hot | 0.66673 | 0.91429 | met on the schematic |
| Dead time at the 5 ns hold-off setting, code 3 | at most 12 | 8.733 | ns | ss_hot | 7.1698 | 8.733 | met on the schematic |
| Cathode distance from VK when reset ends, code 3 | at most 50 | 7.1191 | mV | ff_hot | 4.2434 | 7.1191 | met on the schematic |
| Worst hold-off error against 2 ns + code x 8/7 ns over codes 0 to 7, untrimmed | at most 25 | 22.721 | % | ss_hot | 6.9993 | 22.721 | met on the schematic |
| Adjacent codes whose hold-off does not increase | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Quiescent current, all rails and the bias, no photons | at most 4 | 2.0314 | uA | tt | 2.0314 | 2.0314 | met on the schematic |
| Energy per detection, all rails, code 3 | at most 30 | 27.34 | pJ | tt | 27.34 | 27.34 | met on the schematic |
| Model charge per detection against the transistors | at most 15 |  | % |  |  |  | not measured |
| Detections missed or spurious over the photon sequence, typical | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Detections missed or spurious over the photon sequence | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Sense inverter threshold, 30 mismatch samples | at least 0.5, at most 1.4 | 0.92572 | V | tt sample 1 | 0.92572 | 0.95461 | met on the schematic |
| Worst hold-off error over codes 0 to 7, 20 mismatch samples, untrimmed | at most 25 | 9.3547 | % | tt sample 6 | 5.1814 | 9.3547 | met on the schematic |
| Self-checks failed by the model's bench | at most 0 |  |  |  |  |  | not measured |
| Unknown outputs after power-on | at most 0 |  |  |  |  |  | not measured |
| 2T charge over the 1T reference's | at most 0.85 | 0.90376 |  | ff_cold | 0.87299 | 0.90376 | missed on the schematic (stretch) |
| Energy per detection, stretch | at most 12 | 27.34 | pJ | tt | 27.34 | 27.34 | missed on the schematic (stretch) |
| Time with quench and reset both conducting, over the photon sequence | at most 0 | 0 | ns | tt | 0 | 0 | met on the schematic |
| Detections missed or spurious after a power-up with the blanking flag set | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Anode distance from 0 V when reset ends (the later release), code 3 | at most 50 | 27.994 | mV | ff_hot | 1.3085 | 27.994 | met on the schematic |
| Shorting switch release after the reset release, code 3 | at least 0.2 | 0.55521 | ns | ss_cold | 0.55521 | 1.1179 | met on the schematic |
| Largest voltage between a gate and any other terminal, power-up and one detection | at most 5.5 | 5.8849 | V | ff_cold | 5.142 | 5.8849 | missed on the schematic |
| Largest drain or source to body voltage, power-up and one detection | at most 10.5 | 10.004 | V | tt | 10 | 10.004 | met on the schematic |

The verdict of that run is SIGNOFF OPEN: every failing item is on the pending list, `signoff/pending`, which CI prints. It holds the model and its rows, the three layouts with their extracted rows, the gate-pair stress at ff, the crossings and the planted faults still to come. The model rows read "not measured" because the model is not built yet.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the build machines and is not part of this repository. It runs every bench of `signoff/balqua.toml` at every corner and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means every failing item is listed as pending.

## Commands

```
make sim     # the pixel bench at tt, printing its figures
make test    # pytest on the measuring package, then signoff run on each configuration in signoff/
```

`make photon-in-reset` runs the pixel with a second photon 0.1, 0.3, 0.6 and 1.0 ns after the reset gate rises, at every corner, and `make plots` redraws the datasheet curves. Both take several minutes and are not part of CI. The tools are ngspice 45, Python 3 with numpy and scipy (pytest for the tests, matplotlib for the plots only), and `signoff`.
