.subckt ricbo_halfcell IN OUT BL WL VDD VSS
XPU OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrowest pfet so the pass gate wins a write, l=0.5 for 12.8 mV sigma Vt
XPD OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the pass gate for read SNM, 7.2 mV sigma Vt in the kit's expression
XPG BL WL OUT VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 13.4 mV sigma Vt, about 40 uA read current at ss and -40 C
.ends
