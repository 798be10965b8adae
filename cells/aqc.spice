* Balqua anode active quenching circuit
.subckt aqc A DONE START LSP OUT NB VQ VDD VSS
xsense A SN VDD VSS sense
xquench A QG VQ quench
xreset A RG NB VSS reset
xsequencer SN DONE START QG RG LSP OUT VDD VSS sequencer

* wire estimates
CW_SN SN VSS 2f
CW_QG QG VSS 3f
CW_RG RG VSS 3f
.ends aqc
