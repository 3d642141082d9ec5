.subckt ricbo_senseamp VDD VSS FIRE GATE_B ISOLATE BL BLB Q

* ISOLATION
* PMOS devices pass the split while the lower bitline is high. In a read it is about 0.25 V
* below VDD when the feet turn on (a split of 229 to 299 mV at SAE over the corners) and
* falls to its lowest, 0.86 V at ss, only after ISOLATE is high.
XMPIL BL ISOLATE SBL VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; near minimum, small turn-off charge on the latch node
XMPIR BLB ISOLATE SBLB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; matched to XMPIL

* LATCH
* Each NMOS of the pair is two 1 um fingers in a cross-quad, each with a mismatch draw of
* its own. Every drain is an end diffusion beside a dummy whose gate is on VSS and whose
* both ends are on that drain; the drawn diffusions are split half and half where two gates
* share them.
XMNL1 SBL SBLB TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.145 as=0.145 pd=1.29 ps=1.29 ; sets the offset with the other three fingers: 15.3 mV sigma at the bitlines at tt, against 11.9 mV as one 2 um device
XMNL2 SBL SBLB TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.145 as=0.145 pd=1.29 ps=1.29 ; second finger of the left device, in the other row
XMNR1 SBLB SBL TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.145 as=0.145 pd=1.29 ps=1.29 ; matched to XMNL1
XMNR2 SBLB SBL TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.145 as=0.145 pd=1.29 ps=1.29 ; matched to XMNL2
XDUM1 SBL VSS SBL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.145 as=0.29 pd=1.29 ps=2.58 ; dummy beside a drain, same size as the fingers
XDUM2 SBL VSS SBL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.145 as=0.29 pd=1.29 ps=2.58 ; dummy
XDUM3 SBLB VSS SBLB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.145 as=0.29 pd=1.29 ps=2.58 ; dummy
XDUM4 SBLB VSS SBLB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.145 as=0.29 pd=1.29 ps=2.58 ; dummy
XMPL SBL SBLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; turns on after the NMOS pair has decided, speed only
XMPR SBLB SBL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to XMPL
XMNF1 TAIL FIRE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58 ; 2 um of foot in two fingers about the shared tail; at 1 um, resolved latches reached Q too late at ss
XMNF2 TAIL FIRE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58 ; mirror of XMNF1

* SR LATCH
* Inverters buffer the sense nodes so that their load does not depend on the stored bit.
XMNSET SET SBLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; small load on SBLB
XMPSET SET SBLB VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 ; trips early, stays below 0.2 V while both nodes dip
XMNRST RESET SBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; mirror of XMNSET
XMPRST RESET SBL VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 ; mirror of XMPSET
* FIRING WINDOW
* SET and RESET reach the SR latch only while GATE_B is low, one stage after FIRE, so that a
* sense node that follows its bitline outside the firing never moves Q. The gates sit behind
* the inverters, so the sense nodes keep their load. FIRE and GATE_B come from the control,
* one driver each for all 16 amplifiers.
XMNSB SET_B SET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMPSB SET_B SET VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; balanced edges
XMNSG1 SET_G SET_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; NOR of SET_B and GATE_B
XMNSG2 SET_G GATE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; mirror of XMNSG1
XMPSG1 NSG GATE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; on before SET_B falls, so narrow: GATE_B drives 64 of these gates
XMPSG2 SET_G SET_B NSG VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 ; the stack sets Q's rise, which has over 1 ns of slack at ss
XMNRB RESET_B RESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; mirror of XMNSB
XMPRB RESET_B RESET VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; mirror of XMPSB
XMNRG1 RESET_G RESET_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; mirror of XMNSG1
XMNRG2 RESET_G GATE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; mirror of XMNSG2
XMPRG1 NRG GATE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; mirror of XMPSG1
XMPRG2 RESET_G RESET_B NRG VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 ; mirror of XMPSG2

* HOLD LATCH
XMNA1 HOLD RESET_G VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice minimum for a fast reset
XMNA2 HOLD HOLD_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; mirror of XMNA1
XMPA1 NA RESET_G VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 ; series pair
XMPA2 HOLD HOLD_B NA VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 ; series pair
XMNB1 HOLD_B SET_G VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; mirror of XMNA1
XMNB2 HOLD_B HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; mirror of XMNA2
XMPB1 NB SET_G VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 ; mirror of XMPA1
XMPB2 HOLD_B HOLD NB VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 ; mirror of XMPA2

* Q BUFFER
* A NOR of HOLD_B and RESET_G, so that a read of 0 reaches Q one stage after RESET_G.
XMNQ1 Q HOLD_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 ; flop D plus wire, about 7 fF
XMNQ2 Q RESET_G VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 ; mirror of XMNQ1
XMPQ1 NQ RESET_G VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 ; series pair; at 2 um Q settled 1.6 ns inside the access limit at ss, and each read charged the wider gates
XMPQ2 Q HOLD_B NQ VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 ; series pair

.ends ricbo_senseamp
