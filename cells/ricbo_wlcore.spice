.subckt ricbo_wlcore VDD VSS TEST DWLF WLOFF VDDWL WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8
+ WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11
+ WL12 WL13 WL14 WL15

* HEADERS
* Every PMOS with a terminal on VDDWL has its n-well on VDDWL, so no junction is forward
* biased while the kick holds VDDWL above VDD. These PMOS use l=0.18 because at l=0.15 an
* unselected driver with 0.3 V of gate drive leaks 30 nA/um at tt and 290 nA/um at ff. That
* would droop the boost, and l=0.18 cuts it 20 to 45 times.
XMNORM VDD TEST VDDWL VDDWL sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ normal-read dip under 50 mV at ff, 1.98 V
XMTEST VDD release VDDWL VDDWL sky130_fd_pr__pfet_01v8 w=16 l=0.18 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ refills VDDWL after the WL rise well before tap 1 at ss

* DELAY LINE FROM THE DUMMY WORD LINE
* Each pair is a long-nfet inverter and a restoring inverter. The rising delay is set by the
* long nfet and moves only 1.5x between ss at -40 C and ff at 125 C. The input NAND2 holds the
* line still unless TEST is set, so it costs no charge in normal reads.
XD1P dwl_n DWLF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, light load on DWLF
XD0P dwl_n TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2
XD1N dwl_n DWLF dwl_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, twice minimum
XD0N dwl_x TEST VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked
XD2P early dwl_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XD2N early dwl_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XS1P s1 early VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=0.3 keeps the falling delay near 300 ps a pair at ss
XS1N s1 early VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 180 ps a pair at ss and -40 C, 120 ps at ff and 125 C
XF1P d1 s1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, restores the edge
XF1N d1 s1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XS2P s2 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as pair 1
XS2N s2 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as pair 1
XF2P d2 s2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XF2N d2 s2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
* Tap 1 after three pairs: at ss and -40 C, WL[A] is at 99% of VDD 400 ps before MP_TEST
* starts to turn off.
XS3P s3 d2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as pair 1
XS3N s3 d2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as pair 1
XF3P tap1 s3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XF3N tap1 s3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
* Tap 2 follows tap 1 by one slower pair, 180 ps at ff and 125 C.
XS4P s4 tap1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as pair 1
XS4N s4 tap1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ longer than pairs 1 to 3 for the tap gap
XF4P tap2 s4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XF4N tap2 s4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* MP_TEST RELEASE FROM TAP 1
XR1P release_n tap1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XR1N release_n tap1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XR2P release release_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns MP_TEST off in 150 ps
XR2N release release_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns MP_TEST on again after the cycle

* KICK FROM TAP 2 AND THE EARLY TAP
* The early tap drops the kick a few gates after DWLF falls, before tap 1 turns MP_TEST on
* again. VDDWL then falls back to within 45 mV of VDD at 1.62 V, and MP_TEST refills it.
XK1P kick_n tap2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2
XK2P kick_n early VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2
XK1N kick_n tap2 kick_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, twice minimum
XK2N kick_x early VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked
* Two tapered inverters buffer the NAND2, so the kick inverter can be wide enough to lift
* the bottom plates and their metal2 within 0.4 ns at ss.
XK3P kick_p kick_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ fanout 4
XK3N kick_p kick_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fanout 4
XK4P kick_b kick_p VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ fanout 3
XK4N kick_b kick_p VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ fanout 3
XK5P kick kick_b VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ kick 10-90% within 0.4 ns at ss with the drawn plate load
XK5N kick kick_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds the bottom plate low in normal reads

* COUPLING CAPACITOR CC, 5 UNITS
* Units are 3 um x 3 um (19.8 fF typical). The top plate (c0) is on VDDWL, the bottom plate
* and its substrate parasitic on the driven node.
XCC0 VDDWL kick sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCC1 VDDWL kick sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCC2 VDDWL kick sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCC3 VDDWL kick sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCC4 VDDWL kick sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* RESERVOIR CAPACITOR CB, 17 UNITS
* Cc/Ctot sets the kick, and MP_TEST adds about 28 mV of gate charge as it turns off. 17
* units rather than 19 make up for the drawn VDDWL wiring (about 90 fF with the plate
* fringe and the well) and the drawn cells' word-line wiring, which took 34 mV off the
* extracted boost at ff.
XCB0 VDDWL VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB1 VDDWL VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB2 VDDWL VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB3 VDDWL VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB4 VDDWL VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB5 VDDWL VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB6 VDDWL VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB7 VDDWL VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB8 VDDWL VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB9 VDDWL VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB10 VDDWL VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB11 VDDWL VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB12 VDDWL VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB13 VDDWL VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB14 VDDWL VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB15 VDDWL VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB16 VDDWL VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* WORD-LINE DRIVERS
* The output nfet takes WLB directly, and the output pfet takes WLB through a NOR2 and an
* inverter on VDD. At deselect the nfet is then on before the pfet gate moves. With one shared
* gate the pfet's gate-drain charge lifted a boosted word line by 45 mV. At select the nfet is
* off before the pfet turns on.
* WLOFF, raised from the replica trip in normal reads, lifts the pfet gate through the NOR2
* and pulls the word line low, so the cell stops discharging its bitline soon after SAE
* instead of one WLEN path later. It stays low in writes and test reads. The word line must
* be below 10 % of VDD within 150 ps of SAE at ss, 1.62 V and -40 C. WLOFF, sel, the pfet
* gate and the word line follow each other, so every stage of that chain is sized for speed
* and not for minimum load. WLOFF then carries about 200 fF of gates and strap, which sets
* its driver in the control block. Rows 1 to 15 repeat row 0.
XA0P nor0 WLB0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NOR2 series pair, twice a lone pfet
XO0P sel0 WLOFF nor0 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair
XA0N sel0 WLB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small load on the decoder
XO0N sel0 WLOFF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls sel down against the series pfets before WLOFF is high enough to turn them off
XB0P pgate0 sel0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ turns the output pfet off about 70 ps after sel at ss, -40 C; at 0.42 um it took 250 ps
XB0N pgate0 sel0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast select
XW0P WL0 pgate0 VDDWL VDDWL sky130_fd_pr__pfet_01v8 w=2.75 l=0.18 ad=0.7975 as=0.7975 pd=6.08 ps=6.08 $ at 2.5 um, with the wider sel and pgate loads, WL rose 40 ps later against the replica and the split at SAE fell by a quarter
XW0N WL0 WLB0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ WL fall 10-90% 140 ps, holds unselected rows
XT0N WL0 WLOFF VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ turn-off, pulls WL halfway down while the pfet gate rises
XA1P nor1 WLB1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XO1P sel1 WLOFF nor1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XA1N sel1 WLB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO1N sel1 WLOFF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB1P pgate1 sel1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XB1N pgate1 sel1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW1P WL1 pgate1 VDDWL VDDWL sky130_fd_pr__pfet_01v8 w=2.75 l=0.18 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
XW1N WL1 WLB1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1N WL1 WLOFF VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XA2P nor2 WLB2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XO2P sel2 WLOFF nor2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XA2N sel2 WLB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO2N sel2 WLOFF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2P pgate2 sel2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XB2N pgate2 sel2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW2P WL2 pgate2 VDDWL VDDWL sky130_fd_pr__pfet_01v8 w=2.75 l=0.18 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
XW2N WL2 WLB2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2N WL2 WLOFF VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XA3P nor3 WLB3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XO3P sel3 WLOFF nor3 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XA3N sel3 WLB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO3N sel3 WLOFF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB3P pgate3 sel3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XB3N pgate3 sel3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW3P WL3 pgate3 VDDWL VDDWL sky130_fd_pr__pfet_01v8 w=2.75 l=0.18 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
XW3N WL3 WLB3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3N WL3 WLOFF VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XA4P nor4 WLB4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XO4P sel4 WLOFF nor4 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XA4N sel4 WLB4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO4N sel4 WLOFF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB4P pgate4 sel4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XB4N pgate4 sel4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW4P WL4 pgate4 VDDWL VDDWL sky130_fd_pr__pfet_01v8 w=2.75 l=0.18 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
XW4N WL4 WLB4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT4N WL4 WLOFF VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XA5P nor5 WLB5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XO5P sel5 WLOFF nor5 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XA5N sel5 WLB5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO5N sel5 WLOFF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB5P pgate5 sel5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XB5N pgate5 sel5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW5P WL5 pgate5 VDDWL VDDWL sky130_fd_pr__pfet_01v8 w=2.75 l=0.18 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
XW5N WL5 WLB5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT5N WL5 WLOFF VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XA6P nor6 WLB6 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XO6P sel6 WLOFF nor6 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XA6N sel6 WLB6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO6N sel6 WLOFF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB6P pgate6 sel6 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XB6N pgate6 sel6 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW6P WL6 pgate6 VDDWL VDDWL sky130_fd_pr__pfet_01v8 w=2.75 l=0.18 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
XW6N WL6 WLB6 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT6N WL6 WLOFF VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XA7P nor7 WLB7 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XO7P sel7 WLOFF nor7 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XA7N sel7 WLB7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO7N sel7 WLOFF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB7P pgate7 sel7 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XB7N pgate7 sel7 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW7P WL7 pgate7 VDDWL VDDWL sky130_fd_pr__pfet_01v8 w=2.75 l=0.18 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
XW7N WL7 WLB7 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT7N WL7 WLOFF VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XA8P nor8 WLB8 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XO8P sel8 WLOFF nor8 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XA8N sel8 WLB8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO8N sel8 WLOFF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB8P pgate8 sel8 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XB8N pgate8 sel8 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW8P WL8 pgate8 VDDWL VDDWL sky130_fd_pr__pfet_01v8 w=2.75 l=0.18 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
XW8N WL8 WLB8 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT8N WL8 WLOFF VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XA9P nor9 WLB9 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XO9P sel9 WLOFF nor9 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XA9N sel9 WLB9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO9N sel9 WLOFF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB9P pgate9 sel9 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XB9N pgate9 sel9 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW9P WL9 pgate9 VDDWL VDDWL sky130_fd_pr__pfet_01v8 w=2.75 l=0.18 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
XW9N WL9 WLB9 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT9N WL9 WLOFF VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XA10P nor10 WLB10 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XO10P sel10 WLOFF nor10 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XA10N sel10 WLB10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO10N sel10 WLOFF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB10P pgate10 sel10 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XB10N pgate10 sel10 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW10P WL10 pgate10 VDDWL VDDWL sky130_fd_pr__pfet_01v8 w=2.75 l=0.18 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
XW10N WL10 WLB10 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT10N WL10 WLOFF VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XA11P nor11 WLB11 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XO11P sel11 WLOFF nor11 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XA11N sel11 WLB11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO11N sel11 WLOFF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB11P pgate11 sel11 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XB11N pgate11 sel11 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW11P WL11 pgate11 VDDWL VDDWL sky130_fd_pr__pfet_01v8 w=2.75 l=0.18 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
XW11N WL11 WLB11 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT11N WL11 WLOFF VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XA12P nor12 WLB12 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XO12P sel12 WLOFF nor12 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XA12N sel12 WLB12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO12N sel12 WLOFF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB12P pgate12 sel12 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XB12N pgate12 sel12 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW12P WL12 pgate12 VDDWL VDDWL sky130_fd_pr__pfet_01v8 w=2.75 l=0.18 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
XW12N WL12 WLB12 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT12N WL12 WLOFF VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XA13P nor13 WLB13 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XO13P sel13 WLOFF nor13 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XA13N sel13 WLB13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO13N sel13 WLOFF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB13P pgate13 sel13 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XB13N pgate13 sel13 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW13P WL13 pgate13 VDDWL VDDWL sky130_fd_pr__pfet_01v8 w=2.75 l=0.18 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
XW13N WL13 WLB13 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT13N WL13 WLOFF VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XA14P nor14 WLB14 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XO14P sel14 WLOFF nor14 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XA14N sel14 WLB14 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO14N sel14 WLOFF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB14P pgate14 sel14 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XB14N pgate14 sel14 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW14P WL14 pgate14 VDDWL VDDWL sky130_fd_pr__pfet_01v8 w=2.75 l=0.18 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
XW14N WL14 WLB14 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT14N WL14 WLOFF VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XA15P nor15 WLB15 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XO15P sel15 WLOFF nor15 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XA15N sel15 WLB15 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO15N sel15 WLOFF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB15P pgate15 sel15 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XB15N pgate15 sel15 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW15P WL15 pgate15 VDDWL VDDWL sky130_fd_pr__pfet_01v8 w=2.75 l=0.18 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
XW15N WL15 WLB15 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT15N WL15 WLOFF VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends
