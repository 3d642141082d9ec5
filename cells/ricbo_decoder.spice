.subckt ricbo_decoder VDD VSS WLEN RD A0 A1 A2 A3 DWL WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7
+ WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15 LOW0 LOW1 LOW2 LOW3 HIGH0 HIGH1 HIGH2 HIGH3

* ADDRESS COMPLEMENTS
XI0 A0 a0b VDD VSS ricbo_decoder_inv
XI1 A1 a1b VDD VSS ricbo_decoder_inv
XI2 A2 a2b VDD VSS ricbo_decoder_inv
XI3 A3 a3b VDD VSS ricbo_decoder_inv

* LOW PREDECODE, GATED BY WLEN
XP0 a1b a0b pre0 VDD VSS ricbo_decoder_and2
XP1 a1b A0 pre1 VDD VSS ricbo_decoder_and2
XP2 A1 a0b pre2 VDD VSS ricbo_decoder_and2
XP3 A1 A0 pre3 VDD VSS ricbo_decoder_and2
XL0 pre0 WLEN LOW0 VDD VSS ricbo_decoder_and2
XL1 pre1 WLEN LOW1 VDD VSS ricbo_decoder_and2
XL2 pre2 WLEN LOW2 VDD VSS ricbo_decoder_and2
XL3 pre3 WLEN LOW3 VDD VSS ricbo_decoder_and2

* HIGH PREDECODE
XH0 a3b a2b HIGH0 VDD VSS ricbo_decoder_and2
XH1 a3b A2 HIGH1 VDD VSS ricbo_decoder_and2
XH2 A3 a2b HIGH2 VDD VSS ricbo_decoder_and2
XH3 A3 A2 HIGH3 VDD VSS ricbo_decoder_and2

* ROW NAND2
XR0 LOW0 HIGH0 WLB0 VDD VSS ricbo_decoder_nand2
XR1 LOW1 HIGH0 WLB1 VDD VSS ricbo_decoder_nand2
XR2 LOW2 HIGH0 WLB2 VDD VSS ricbo_decoder_nand2
XR3 LOW3 HIGH0 WLB3 VDD VSS ricbo_decoder_nand2
XR4 LOW0 HIGH1 WLB4 VDD VSS ricbo_decoder_nand2
XR5 LOW1 HIGH1 WLB5 VDD VSS ricbo_decoder_nand2
XR6 LOW2 HIGH1 WLB6 VDD VSS ricbo_decoder_nand2
XR7 LOW3 HIGH1 WLB7 VDD VSS ricbo_decoder_nand2
XR8 LOW0 HIGH2 WLB8 VDD VSS ricbo_decoder_nand2
XR9 LOW1 HIGH2 WLB9 VDD VSS ricbo_decoder_nand2
XR10 LOW2 HIGH2 WLB10 VDD VSS ricbo_decoder_nand2
XR11 LOW3 HIGH2 WLB11 VDD VSS ricbo_decoder_nand2
XR12 LOW0 HIGH3 WLB12 VDD VSS ricbo_decoder_nand2
XR13 LOW1 HIGH3 WLB13 VDD VSS ricbo_decoder_nand2
XR14 LOW2 HIGH3 WLB14 VDD VSS ricbo_decoder_nand2
XR15 LOW3 HIGH3 WLB15 VDD VSS ricbo_decoder_nand2

* DUMMY READ WORD LINE
* Same stage count and gates as a row, and a copy of the core's split-gate word-line
* driver, so DWL rises with WL[A] at every corner; its pull-up sits on VDD.
XD0 WLEN RD dwlen VDD VSS ricbo_decoder_and2
XD1 dwlen VDD dwlb VDD VSS ricbo_decoder_nand2
XMP2 dsel dwlb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ as the core's driver
XMN2 dsel dwlb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP3 dpgate dsel VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN3 dpgate dsel VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 DWL dpgate VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.18 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMN1 DWL dwlb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ricbo_decoder

.subckt ricbo_decoder_inv A Y VDD VSS
XMN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42     $ two predecoder inputs
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends ricbo_decoder_inv

.subckt ricbo_decoder_and2 A B Y VDD VSS
XMN1 yb A n1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26     $ two in series
XMN2 n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP1 yb A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP2 yb B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN3 Y yb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26     $ four row NAND2 inputs and wire
XMP3 Y yb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends ricbo_decoder_and2

.subckt ricbo_decoder_nand2 A B Y VDD VSS
XMN1 Y A n1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1        $ drives a word-line driver input
XMN2 n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
.ends ricbo_decoder_nand2
