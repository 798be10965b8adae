* Balqua anode active quenching circuit
.subckt aqc A DONE START LSP OUT NB VQ VDD VSS
xsense A SN LATCH VDD VSS sense
xquench A QG VQ quench
xreset A RG NB VSS reset
xsequencer SN DONE START QG RG LSP OUT LATCH VQ VDD VSS sequencer

* wire estimates
CW_SN SN VSS 2f
CW_QG QG VSS 3f
CW_RG RG VSS 3f
CW_LATCH LATCH VSS 2f
.ends aqc
