ricbo word-line core, one normal read and one test read

.csparam vddc={vdd}
.param rhold=1e12

* ARRAY WORD-LINE LOAD
* One word line of the array's own cells with their bitlines held at VDD, as the clamp holds
* them in a test read. Drawn cells carry their own word-line wiring, so wlwire is zero here.
* A run on schematic cells sets it to the array's wire estimate.
.param wlwire=0
.subckt ricbo_wlcore_wordline wl bl blb vdd vss
XC0 bl blb wl vdd vss ricbo_bitcell
XC1 bl blb wl vdd vss ricbo_bitcell
XC2 bl blb wl vdd vss ricbo_bitcell
XC3 bl blb wl vdd vss ricbo_bitcell
XC4 bl blb wl vdd vss ricbo_bitcell
XC5 bl blb wl vdd vss ricbo_bitcell
XC6 bl blb wl vdd vss ricbo_bitcell
XC7 bl blb wl vdd vss ricbo_bitcell
XC8 bl blb wl vdd vss ricbo_bitcell
XC9 bl blb wl vdd vss ricbo_bitcell
XC10 bl blb wl vdd vss ricbo_bitcell
XC11 bl blb wl vdd vss ricbo_bitcell
XC12 bl blb wl vdd vss ricbo_bitcell
XC13 bl blb wl vdd vss ricbo_bitcell
XC14 bl blb wl vdd vss ricbo_bitcell
XC15 bl blb wl vdd vss ricbo_bitcell
Cwire wl vss {wlwire}
.ends

* Unselected rows only leak, so they carry the array's wire estimate alone.
.subckt ricbo_wlcore_unselected wl vss
Cwire wl vss 27f
.ends

* ROW SELECT, AS THE DECODER'S NAND2 OUTPUT
.subckt ricbo_wlcore_rowsel in out vdd vss
XP out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XN out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
.ends

* SUPPLIES
VDD vdd 0 {vdd}
VSS vss 0 0
VBL bl 0 {vdd}
VBLB blb 0 {vdd}

* STIMULUS
* Normal read from 0 ns, with the turn-off at 3 ns, and test read from 20 ns; the falling
* clock edges are at 10 and 30 ns.
VSEL sel 0 PWL(0 0 1n 0 1.1n {vdd} 10n {vdd} 10.1n 0 21n 0 21.1n {vdd} 30n {vdd} 30.1n 0)
VTESTN test_n 0 PWL(0 {vdd} 20.2n {vdd} 20.3n 0)
VOFFN off_n 0 PWL(0 {vdd} 3n {vdd} 3.1n 0 8n 0 8.1n {vdd})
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

* TURN-OFF DRIVER, AS IN THE CONTROL BLOCK, WITH THE MACRO'S WIRE ESTIMATE
XOFFP wloff off_n vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XOFFN wloff off_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwloff wloff vss 11f

* DUMMY WORD LINE
* Driven on VDD like a word line, with the same load behind 200 ohm of wire.
XDSEL sel dwlb vdd vss ricbo_wlcore_rowsel
XDWLP dwl dwlb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDWLN dwl dwlb vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
RDWL dwl dwlf 200
XDLOAD dwlf bl blb vdd vss ricbo_wlcore_wordline

* CORE
XDUT vdd vss test dwlf wloff vddwl wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11
+ wlb12 wlb13 wlb14 wlb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ ricbo_wlcore
XL0 wl0 bl blb vdd vss ricbo_wlcore_wordline
XL1 wl1 vss ricbo_wlcore_unselected
XL2 wl2 vss ricbo_wlcore_unselected
XL3 wl3 vss ricbo_wlcore_unselected
XL4 wl4 vss ricbo_wlcore_unselected
XL5 wl5 vss ricbo_wlcore_unselected
XL6 wl6 vss ricbo_wlcore_unselected
XL7 wl7 vss ricbo_wlcore_unselected
XL8 wl8 vss ricbo_wlcore_unselected
XL9 wl9 vss ricbo_wlcore_unselected
XL10 wl10 vss ricbo_wlcore_unselected
XL11 wl11 vss ricbo_wlcore_unselected
XL12 wl12 vss ricbo_wlcore_unselected
XL13 wl13 vss ricbo_wlcore_unselected
XL14 wl14 vss ricbo_wlcore_unselected
XL15 wl15 vss ricbo_wlcore_unselected

* KICK HOLD
* The second run ties the kick node to VSS through 1 ohm, which the kick inverter cannot lift.
RHOLD xdut.kick vss {rhold}

.control
set num_threads=1
save v(wl0) v(vddwl) v(xdut.release) v(xdut.tap1) v(xdut.tap2) v(xdut.kick) v(wloff)
tran 10p 40n

* TEST READ
* The stress window opens 0.5 ns after VDDWL passes VDD + 0.1 V and closes 0.2 ns before the
* falling edge, as in the macro's boost bench.
let supply = vddc
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
let kicked = supply + 0.1
meas tran t_release when v(xdut.release)=$&half rise=1 from=21n
meas tran t_tap1 when v(xdut.tap1)=$&half rise=1 from=21n
meas tran t_tap2 when v(xdut.tap2)=$&half rise=1 from=21n
meas tran t_kick when v(vddwl)=$&kicked rise=1 from=21n
meas tran t_kick_rise trig v(xdut.kick) val=$&low rise=1 td=21n targ v(xdut.kick) val=$&high rise=1 td=21n
meas tran t_release_start when v(xdut.release)=$&low rise=1 from=21n
meas tran wl_release find v(wl0) at=$&t_release_start
meas tran vddwl_kick find v(vddwl) at=$&t_tap2
let t_open = t_kick + 0.5n
meas tran wl_open find v(wl0) at=$&t_open
meas tran wl_end find v(wl0) at=29.8n
meas tran wl_low min v(wl0) from=$&t_open to=29.8n
meas tran wl_high max v(wl0) from=$&t_open to=29.8n
meas tran wl_peak max v(wl0) from=20n to=40n
meas tran wl_rise trig v(wl0) val=$&low rise=2 targ v(wl0) val=$&high rise=2

* NORMAL READ
meas tran vddwl_min min v(vddwl) from=0.9n to=9.9n
meas tran wl_off trig v(wloff) val=$&half rise=1 targ v(wl0) val=$&low fall=1

let boost_low_mv = 1000*(wl_low - supply)
let boost_high_mv = 1000*(wl_high - supply)
let wl_peak_v = wl_peak
* MP_TEST's gate charge leaves VDDWL above VDD as it turns off, so sag is negative.
let sag_mv = 1000*(supply - vddwl_kick)
let droop_mv = 1000*(wl_open - wl_end)
let tap_gap_ps = 1e12*(t_tap2 - t_tap1)
let kick_rise_ps = 1e12*t_kick_rise
let wl_settled_pct = 100*wl_release/supply
let wl_rise_ps = 1e12*wl_rise
let wl_off_ps = 1e12*wl_off
let dip_mv = 1000*(supply - vddwl_min)
print boost_low_mv boost_high_mv wl_peak_v sag_mv droop_mv tap_gap_ps kick_rise_ps wl_settled_pct wl_rise_ps wl_off_ps dip_mv

* KICK HELD LOW
alterparam rhold=1
reset
save v(vddwl)
tran 10p 30n
meas tran vddwl_end find v(vddwl) at=29.8n
let sag_nokick_mv = 1000*(vddc - vddwl_end)
print sag_nokick_mv
.endc

.end
