* Balqua pixel front end, top level
.subckt pixel ANODE CATHODE VDD VQ VSS VK VKL IBIAS HO2 HO1 HO0 OUT

* anode domain
xaqc ANODE DONE START LSP OUT NB VQ VDD VSS aqc
xholdoff START DONE HO2 HO1 HO0 IBIAS NB VQ VDD VSS holdoff

* crossing into the cathode domain
xlshift LSP LSK VK VKL VSS lshift

* cathode domain
xmono LSK SWG SWD VK VKL mono
xkswitch CATHODE SWG SWD VK kswitch

* wire estimates between blocks
CW_ANODE ANODE VSS 10f
CW_CATHODE CATHODE VSS 10f
CW_START START VSS 3f
CW_DONE DONE VSS 3f
CW_NB NB VSS 5f
CW_LSP LSP VSS 8f
CW_LSK LSK VK 2f
CW_SWG SWG VK 3f
CW_SWD SWD VK 3f
.ends pixel
