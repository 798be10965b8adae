* Balqua pixel top level with a 0 V current probe in each block's supply, for
* the pixel bench's energy split by block and rail. Bench only: the product is
* cells/pixel.spice, and this copy keeps its instances and wire estimates line
* for line (tests/test_netlists.py compares the two).
.subckt pixel_probed ANODE CATHODE VDD VQ VSS VK VKL IBIAS HO2 HO1 HO0 OUT

* anode domain
xaqc ANODE DONE START LSP OUT NB AQC_VQ AQC_VDD VSS aqc
xholdoff START DONE HO2 HO1 HO0 IBIAS NB HOLDOFF_VQ HOLDOFF_VDD VSS holdoff

* crossing into the cathode domain
xlshift LSP LSK LSHIFT_VK LSHIFT_VKL VSS lshift

* cathode domain
xmono LSK SWG SWD MONO_VK MONO_VKL mono
xkswitch CATHODE SWG SWD KSWITCH_VK kswitch

* supply current probes, one per block and rail, at 0 V
VAQC_VDD VDD AQC_VDD 0
VAQC_VQ VQ AQC_VQ 0
VHOLDOFF_VDD VDD HOLDOFF_VDD 0
VHOLDOFF_VQ VQ HOLDOFF_VQ 0
VLSHIFT_VK VK LSHIFT_VK 0
VLSHIFT_VKL VKL LSHIFT_VKL 0
VMONO_VK VK MONO_VK 0
VMONO_VKL VKL MONO_VKL 0
VKSWITCH_VK VK KSWITCH_VK 0

* wire estimates, as in cells/pixel.spice
CW_ANODE ANODE VSS 2f
CW_CATHODE CATHODE VSS 2f
CW_START START VSS 3.5f
CW_DONE DONE VSS 5f
CW_NB NB VSS 4.5f
CW_LSP LSP VSS 1.5f
CW_LSK LSK VK 2.5f
CW_SWG SWG VK 2.5f
CW_SWD SWD VK 2.5f
.ends pixel_probed
