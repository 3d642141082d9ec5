.subckt ricbo_column VDD VSS CLK D PRE_N CLAMP_N WREN BL BLB

* DATA FLOP
XD D CLK dq dqb VDD VSS ricbo_dff

* PRECHARGE AND EQUALISER
XMP1 BL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ restores a written bitline within the low half cycle
XMP2 BLB PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMP3 BL PRE_N BLB VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ equaliser

* TEST CLAMP
* Static during a test read, so its width costs no charge in normal cycles.
XMP4 BL CLAMP_N VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ under 30 mV droop against a boosted cell
XMP5 BLB CLAMP_N VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* WRITE DRIVER
XMN1 BL dqb nb VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ overpowers the pull-up of a cell at slow_n_fast_p
XMN2 nb WREN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3 BLB dq nbb VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4 nbb WREN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ricbo_column
