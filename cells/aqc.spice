* Balqua anode active quenching circuit
.subckt aqc A DONE START LSP OUT NB VQ VDD VSS
xsense A SN LATCH VDD VSS sense
xquench A QG VQ quench
xreset A RG NB VSS reset
xsequencer SN DONE START QG RG LSP OUT LATCH FLAG VQ VDD VSS sequencer

.ends aqc
