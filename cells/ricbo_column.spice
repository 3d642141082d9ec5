.subckt ricbo_column VDD VSS CLK D PRE_N CLAMP_N WREN BL BLB

* DATA FLOP
XD D CLK dq dqb VDD VSS ricbo_dff

* PRECHARGE
* No equaliser: the low half cycle restores both bitlines to VDD through their own devices.
XMP1 BL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, restores a written bitline well inside the low half cycle at ss
XMP2 BLB PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* TEST CLAMP
* Static during a test read, so its width costs no charge in normal cycles. Both clamps share
* one diffusion of eight 5 um fingers, four a bitline, with two drains each on the bitline
* and the sources between them on VDD, so the drain junction grows only with the width.
XMP4 BL CLAMP_N VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=3.3 as=3.925 pd=1.32 ps=6.57  $ 2.5x the old 8 um: 21.9 mV droop at fast_n_slow_p extracted, 30 allowed; 16 um gave 27.6 on the schematic
XMP5 BLB CLAMP_N VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=3.3 as=3.925 pd=1.32 ps=6.57

* WRITE DRIVER
XMN1 BL dqb nb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ still far stronger than a cell's pass gate at slow_n_fast_p
XMN2 nb WREN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3 BLB dq nbb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN4 nbb WREN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ricbo_column
