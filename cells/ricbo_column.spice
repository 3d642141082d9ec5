.subckt ricbo_column VDD VSS CLK D PRE_N CLAMP_N WREN BL BLB

* DATA FLOP
* The flop of ricbo_dff, typed out here with the junctions of its drawn diffusion chains,
* where neighbouring devices share their source and drain regions.
* local clock
XD1N ckb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71    $ minimum, one clock pin load
XD1P ckb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13    $ 2x for equal edges
XD2N ck ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71     $ drives four gates
XD2P ck ckb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13

* master, transparent while CLK is low
XD3N D ckb m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71        $ input gate, minimum
XD3P D ck m VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XD4N mb m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.0693 pd=0.75 ps=0.75
XD4P mb m VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.17 ps=1.17
XD5N mf mb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.0609 as=0.0693 pd=0.71 ps=0.75       $ long keeper, loses to the input gate
XD5P mf mb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.0609 as=0.1218 pd=0.71 ps=1.17
XD6N mf ck m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XD6P mf ckb m VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71

* slave, transparent while CLK is high
XD7N mb ck s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.0609 pd=0.75 ps=0.71
XD7P mb ckb s VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.17 ps=0.71
XD8N dq s VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0693 pd=1.42 ps=0.75       $ minimum: a write-driver gate and dqb
XD8P dq s VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.17
XD9N sf dq VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.0609 as=0.0693 pd=0.71 ps=0.75       $ long keeper
XD9P sf dq VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.0609 as=0.1218 pd=0.71 ps=1.17
XD10N sf ckb s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XD10P sf ck s VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71

* complement output
XD11N dqb dq VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1418 pd=1.42 ps=1.33    $ one write-driver gate
XD11P dqb dq VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.17

* PRECHARGE
* No equaliser: the low half cycle restores both bitlines to VDD through their own devices.
XMP1 BL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.17   $ minimum, restores a written bitline well inside the low half cycle at ss
XMP2 BLB PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TEST CLAMP
* Static during a test read, so its width costs no charge in normal cycles. Eight 5 um
* fingers on one diffusion, four a bitline, drains and VDD sources alternating.
XMP4A BL CLAMP_N VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29   $ 20 um a bitline, 2.5x the old 8 um: 22.0 mV droop at fast_n_slow_p extracted, 30 allowed; 16 um gave 27.6 on the schematic
XMP4B BL CLAMP_N VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=0.725 as=1.45 pd=5.29 ps=10.58
XMP4C BL CLAMP_N VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
XMP4D BL CLAMP_N VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
XMP5A BLB CLAMP_N VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
XMP5B BLB CLAMP_N VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=0.725 as=1.45 pd=5.29 ps=10.58
XMP5C BLB CLAMP_N VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
XMP5D BLB CLAMP_N VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29

* WRITE DRIVER
XMN1 BL dqb nb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.165 pd=2.58 ps=1.33         $ still far stronger than a cell's pass gate at slow_n_fast_p
XMN2 nb WREN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.165 as=0.1418 pd=1.33 ps=1.33
XMN3 BLB dq nbb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.165 pd=2.58 ps=1.33
XMN4 nbb WREN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.165 as=0.29 pd=1.33 ps=2.58
.ends ricbo_column
