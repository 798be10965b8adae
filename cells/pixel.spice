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

* wire estimates between blocks, from the drawn blocks' pin positions in a
* 60 um floorplan at 0.12 fF/um plus 0.5 fF of vias (design notes, whole pixel)
CW_ANODE ANODE VSS 2f
CW_CATHODE CATHODE VSS 2f
CW_START START VSS 3.5f
CW_DONE DONE VSS 5f
CW_NB NB VSS 4.5f
CW_LSP LSP VSS 1.5f
CW_LSK LSK VK 2.5f
CW_SWG SWG VK 2.5f
CW_SWD SWD VK 2.5f
.ends pixel
