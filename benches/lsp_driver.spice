* Balqua bench LSP driver, the sequencer's LSP output stage

* LSP = DONE and not LSP_END, as in the sequencer: a light DONE_N inverter,
* the two 2 um pMOS in series as the pull-up, and the DONE_N and LSP_END
* nMOS as the pull-down. DONE and LSP_END come from the bench through 1 kOhm.
.subckt lsp_driver DONE LSP_END LSP VDD VSS
XMN_DONE_N DONE_N DONE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_DONE_N DONE_N DONE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_LSP_DONE_N LSP DONE_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_LSP_STOP LSP LSP_END VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_LSP_END_STACK LSP_STACK LSP_END VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP_LSP_DONE_N LSP DONE_N LSP_STACK VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wiring as extracted from the drawn AQC
CW_DONE_N DONE_N VSS 7f
CW_LSP_STACK LSP_STACK VSS 1.7f
CW_LSP LSP VSS 5.3f
.ends lsp_driver
