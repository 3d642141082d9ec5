ricbo word-line core, one normal read and one test read

.csparam vddc={vdd}
.param rhold=1e12

* ARRAY WORD-LINE LOAD
* Pass gates are taken at 0.5/0.18, between the sizes that the cell may use.
* One pass gate of each cell sees its low storage node and forms a channel, the other
* sits between two nodes at VDD and adds only overlap and fringe.
.subckt ricbo_wlcore_cellpair wl bl low
XA low wl low low sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB bl wl bl low sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends

.subckt ricbo_wlcore_wordline wl bl low
X0 wl bl low ricbo_wlcore_cellpair
X1 wl bl low ricbo_wlcore_cellpair
X2 wl bl low ricbo_wlcore_cellpair
X3 wl bl low ricbo_wlcore_cellpair
X4 wl bl low ricbo_wlcore_cellpair
X5 wl bl low ricbo_wlcore_cellpair
X6 wl bl low ricbo_wlcore_cellpair
X7 wl bl low ricbo_wlcore_cellpair
X8 wl bl low ricbo_wlcore_cellpair
X9 wl bl low ricbo_wlcore_cellpair
X10 wl bl low ricbo_wlcore_cellpair
X11 wl bl low ricbo_wlcore_cellpair
X12 wl bl low ricbo_wlcore_cellpair
X13 wl bl low ricbo_wlcore_cellpair
X14 wl bl low ricbo_wlcore_cellpair
X15 wl bl low ricbo_wlcore_cellpair
Cwire wl low 5f
.ends

* ROW SELECT, AS THE DECODER'S NAND2 OUTPUT
.subckt ricbo_wlcore_rowsel in out vdd vss
XP out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
.ends

* SUPPLIES
VDD vdd 0 {vdd}
VSS vss 0 0
VBL bl 0 {vdd}

* STIMULUS
* Normal read from 0 ns and test read from 20 ns, with the falling clock edges at 10 and 30 ns.
VSEL sel 0 PWL(0 0 1n 0 1.1n {vdd} 10n {vdd} 10.1n 0 21n 0 21.1n {vdd} 30n {vdd} 30.1n 0)
VTESTN test_n 0 PWL(0 {vdd} 20.2n {vdd} 20.3n 0)
XSEL0 sel wlb0 vdd vss ricbo_wlcore_rowsel
XSEL1 vss wlb1 vdd vss ricbo_wlcore_rowsel
XSEL2 vss wlb2 vdd vss ricbo_wlcore_rowsel
XSEL3 vss wlb3 vdd vss ricbo_wlcore_rowsel
XSEL4 vss wlb4 vdd vss ricbo_wlcore_rowsel
XSEL5 vss wlb5 vdd vss ricbo_wlcore_rowsel
XSEL6 vss wlb6 vdd vss ricbo_wlcore_rowsel
XSEL7 vss wlb7 vdd vss ricbo_wlcore_rowsel
XSEL8 vss wlb8 vdd vss ricbo_wlcore_rowsel
XSEL9 vss wlb9 vdd vss ricbo_wlcore_rowsel
XSEL10 vss wlb10 vdd vss ricbo_wlcore_rowsel
XSEL11 vss wlb11 vdd vss ricbo_wlcore_rowsel
XSEL12 vss wlb12 vdd vss ricbo_wlcore_rowsel
XSEL13 vss wlb13 vdd vss ricbo_wlcore_rowsel
XSEL14 vss wlb14 vdd vss ricbo_wlcore_rowsel
XSEL15 vss wlb15 vdd vss ricbo_wlcore_rowsel
XTEST test_n test vdd vss ricbo_wlcore_rowsel

* DUMMY WORD LINE
* Driven on VDD like a word line, with the same load behind 200 ohm of wire.
XDSEL sel dwlb vdd vss ricbo_wlcore_rowsel
XDWLP dwl dwlb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDWLN dwl dwlb vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
RDWL dwl dwlf 200
XDLOAD dwlf bl vss ricbo_wlcore_wordline

* CORE
XDUT vdd vss test dwlf vddwl wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11
+ wlb12 wlb13 wlb14 wlb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ ricbo_wlcore
XL0 wl0 bl vss ricbo_wlcore_wordline
XL1 wl1 bl vss ricbo_wlcore_wordline
XL2 wl2 bl vss ricbo_wlcore_wordline
XL3 wl3 bl vss ricbo_wlcore_wordline
XL4 wl4 bl vss ricbo_wlcore_wordline
XL5 wl5 bl vss ricbo_wlcore_wordline
XL6 wl6 bl vss ricbo_wlcore_wordline
XL7 wl7 bl vss ricbo_wlcore_wordline
XL8 wl8 bl vss ricbo_wlcore_wordline
XL9 wl9 bl vss ricbo_wlcore_wordline
XL10 wl10 bl vss ricbo_wlcore_wordline
XL11 wl11 bl vss ricbo_wlcore_wordline
XL12 wl12 bl vss ricbo_wlcore_wordline
XL13 wl13 bl vss ricbo_wlcore_wordline
XL14 wl14 bl vss ricbo_wlcore_wordline
XL15 wl15 bl vss ricbo_wlcore_wordline

* KICK HOLD
* The second run ties the kick node to VSS through 1 ohm, which the kick inverter cannot lift.
RHOLD xdut.kick vss {rhold}

.control
set num_threads=1
save v(wl0) v(vddwl) v(xdut.release) v(xdut.tap1) v(xdut.tap2) v(xdut.kick)
tran 10p 40n

* TEST READ
let supply = vddc
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
let top = 0.99*supply
meas tran t_release when v(xdut.release)=$&half rise=1 from=21n
meas tran t_tap1 when v(xdut.tap1)=$&half rise=1 from=21n
meas tran t_tap2 when v(xdut.tap2)=$&half rise=1 from=21n
meas tran t_kick when v(xdut.kick)=$&half rise=1 from=21n
meas tran t_kick_top when v(xdut.kick)=$&top rise=1 from=21n
meas tran t_release_start when v(xdut.release)=$&low rise=1 from=21n
meas tran wl_release find v(wl0) at=$&t_release_start
meas tran vddwl_kick find v(vddwl) at=$&t_tap2
let t_settled = t_kick_top + 0.2n
meas tran wl_settled find v(wl0) at=$&t_settled
meas tran wl_end find v(wl0) at=29.95n
meas tran wl_low min v(wl0) from=$&t_settled to=29.95n
meas tran wl_high max v(wl0) from=$&t_settled to=29.95n
meas tran wl_peak max v(wl0) from=20n to=40n
meas tran wl_rise trig v(wl0) val=$&low rise=2 targ v(wl0) val=$&high rise=2

* NORMAL READ
meas tran vddwl_min min v(vddwl) from=0.9n to=9.9n

let boost_low_mv = 1000*(wl_low - supply)
let boost_high_mv = 1000*(wl_high - supply)
let wl_peak_v = wl_peak
* MP_TEST's gate charge leaves VDDWL above VDD as it turns off, so sag is negative.
let sag_mv = 1000*(supply - vddwl_kick)
let droop_mv = 1000*(wl_settled - wl_end)
let tap_gap_ps = 1e12*(t_tap2 - t_tap1)
let wl_settled_pct = 100*wl_release/supply
let wl_rise_ps = 1e12*wl_rise
let dip_mv = 1000*(supply - vddwl_min)
print boost_low_mv boost_high_mv wl_peak_v sag_mv droop_mv tap_gap_ps wl_settled_pct wl_rise_ps dip_mv

* KICK HELD LOW
alterparam rhold=1
reset
save v(vddwl)
tran 10p 30n
meas tran vddwl_end find v(vddwl) at=29.95n
let sag_nokick_mv = 1000*(vddc - vddwl_end)
print sag_nokick_mv
.endc

.end
