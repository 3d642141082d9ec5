ricbo column, two writes and two test reads on a 16-cell bitline

.csparam vddc={vdd}
.param boost=0.35
.param vboost={vdd+boost}
.param comb=2p                ;# flip window step, halved in the rerun

* SUPPLIES
VDD vdd 0 {vdd}
VSS vss 0 0

* WORD-LINE DRIVER
* The core's output stage on its own VDDWL node, at VDD in writes and at VDD plus the
* boost in the test reads. The pfet gate swings between VDDWL and VSS.
VWL vddwl 0 PWL(0 {vdd} 8.6n {vdd} 8.8n {vboost} 17.5n {vboost} 17.7n {vdd}
+ 22.1n {vdd} 22.3n {vboost} 31n {vboost})
VPG pgate 0 PWL(0 {vdd} 1.8n {vdd} 1.85n 0 3.2n 0 3.25n {vdd}
+ 5.4n {vdd} 5.45n 0 6.6n 0 6.65n {vdd}
+ 8.6n {vdd} 8.8n {vboost} 9n {vboost} 9.05n 0 17n 0 17.05n {vboost} 17.5n {vboost} 17.7n {vdd}
+ 19.2n {vdd} 19.25n 0 20.4n 0 20.45n {vdd}
+ 22.1n {vdd} 22.3n {vboost} 22.5n {vboost} 22.55n 0 30.5n 0 30.55n {vboost})
XWP wl pgate vddwl vddwl sky130_fd_pr__pfet_01v8 w=2.5 l=0.18 ad=0.725 as=0.725 pd=5.58 ps=5.58
XWN wl pgate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BITLINE
* Sixteen of the array's cells, the far one (XC15) selected and the others off.
XC0 bl blb vss vdd vss ricbo_bitcell
XC1 bl blb vss vdd vss ricbo_bitcell
XC2 bl blb vss vdd vss ricbo_bitcell
XC3 bl blb vss vdd vss ricbo_bitcell
XC4 bl blb vss vdd vss ricbo_bitcell
XC5 bl blb vss vdd vss ricbo_bitcell
XC6 bl blb vss vdd vss ricbo_bitcell
XC7 bl blb vss vdd vss ricbo_bitcell
XC8 bl blb vss vdd vss ricbo_bitcell
XC9 bl blb vss vdd vss ricbo_bitcell
XC10 bl blb vss vdd vss ricbo_bitcell
XC11 bl blb vss vdd vss ricbo_bitcell
XC12 bl blb vss vdd vss ricbo_bitcell
XC13 bl blb vss vdd vss ricbo_bitcell
XC14 bl blb vss vdd vss ricbo_bitcell
XC15 bl blb wl vdd vss ricbo_bitcell

* STIMULUS
* A first write sets q = 1. The timed writes store q = 0 (5.4 ns) and q = 1 (19.2 ns),
* and each is followed by a test read of 8 ns, which pulls BL and then BLB.
VD d 0 PWL(0 {vdd} 3.5n {vdd} 3.55n 0 12n 0 12.05n {vdd})
VCLK clk 0 PWL(0 0 0.5n 0 0.55n {vdd} 3.5n {vdd} 3.55n 0 4.5n 0 4.55n {vdd}
+ 12n {vdd} 12.05n 0 18.5n 0 18.55n {vdd})
VPRE pre_n 0 PWL(0 0 1.5n 0 1.55n {vdd} 3.7n {vdd} 3.75n 0 5n 0 5.05n {vdd}
+ 7.3n {vdd} 7.35n 0 8.5n 0 8.55n {vdd} 17.6n {vdd} 17.65n 0 18.8n 0 18.85n {vdd}
+ 21n {vdd} 21.05n 0 22n 0 22.05n {vdd})
VWREN wren 0 PWL(0 0 1.6n 0 1.65n {vdd} 3.6n {vdd} 3.65n 0 5.2n 0 5.25n {vdd} 7.2n {vdd} 7.25n 0
+ 19n 0 19.05n {vdd} 21n {vdd} 21.05n 0)
VCLAMP clamp_n 0 PWL(0 {vdd} 8.7n {vdd} 8.75n 0 17.5n 0 17.55n {vdd}
+ 22.2n {vdd} 22.25n 0 31n 0)

* COLUMN
XDUT vdd vss clk d pre_n clamp_n wren bl blb ricbo_column

* FLIP COMB
* Breakpoints every comb step from the word-line driver's edge in each timed write, so the
* flip is stepped at most that. 800 steps hold the slowest flip (ss) at half the step too.
* The corners are typed out by benches/make_column_comb.py.
* COMB BEGIN
VCOMB comb 0 PWL(5.4n 0 {5.4n+1*comb} 1 {5.4n+2*comb} 0 {5.4n+3*comb} 1 {5.4n+4*comb} 0
+ {5.4n+5*comb} 1 {5.4n+6*comb} 0 {5.4n+7*comb} 1 {5.4n+8*comb} 0 {5.4n+9*comb} 1
+ {5.4n+10*comb} 0 {5.4n+11*comb} 1 {5.4n+12*comb} 0 {5.4n+13*comb} 1 {5.4n+14*comb} 0
+ {5.4n+15*comb} 1 {5.4n+16*comb} 0 {5.4n+17*comb} 1 {5.4n+18*comb} 0 {5.4n+19*comb} 1
+ {5.4n+20*comb} 0 {5.4n+21*comb} 1 {5.4n+22*comb} 0 {5.4n+23*comb} 1 {5.4n+24*comb} 0
+ {5.4n+25*comb} 1 {5.4n+26*comb} 0 {5.4n+27*comb} 1 {5.4n+28*comb} 0 {5.4n+29*comb} 1
+ {5.4n+30*comb} 0 {5.4n+31*comb} 1 {5.4n+32*comb} 0 {5.4n+33*comb} 1 {5.4n+34*comb} 0
+ {5.4n+35*comb} 1 {5.4n+36*comb} 0 {5.4n+37*comb} 1 {5.4n+38*comb} 0 {5.4n+39*comb} 1
+ {5.4n+40*comb} 0 {5.4n+41*comb} 1 {5.4n+42*comb} 0 {5.4n+43*comb} 1 {5.4n+44*comb} 0
+ {5.4n+45*comb} 1 {5.4n+46*comb} 0 {5.4n+47*comb} 1 {5.4n+48*comb} 0 {5.4n+49*comb} 1
+ {5.4n+50*comb} 0 {5.4n+51*comb} 1 {5.4n+52*comb} 0 {5.4n+53*comb} 1 {5.4n+54*comb} 0
+ {5.4n+55*comb} 1 {5.4n+56*comb} 0 {5.4n+57*comb} 1 {5.4n+58*comb} 0 {5.4n+59*comb} 1
+ {5.4n+60*comb} 0 {5.4n+61*comb} 1 {5.4n+62*comb} 0 {5.4n+63*comb} 1 {5.4n+64*comb} 0
+ {5.4n+65*comb} 1 {5.4n+66*comb} 0 {5.4n+67*comb} 1 {5.4n+68*comb} 0 {5.4n+69*comb} 1
+ {5.4n+70*comb} 0 {5.4n+71*comb} 1 {5.4n+72*comb} 0 {5.4n+73*comb} 1 {5.4n+74*comb} 0
+ {5.4n+75*comb} 1 {5.4n+76*comb} 0 {5.4n+77*comb} 1 {5.4n+78*comb} 0 {5.4n+79*comb} 1
+ {5.4n+80*comb} 0 {5.4n+81*comb} 1 {5.4n+82*comb} 0 {5.4n+83*comb} 1 {5.4n+84*comb} 0
+ {5.4n+85*comb} 1 {5.4n+86*comb} 0 {5.4n+87*comb} 1 {5.4n+88*comb} 0 {5.4n+89*comb} 1
+ {5.4n+90*comb} 0 {5.4n+91*comb} 1 {5.4n+92*comb} 0 {5.4n+93*comb} 1 {5.4n+94*comb} 0
+ {5.4n+95*comb} 1 {5.4n+96*comb} 0 {5.4n+97*comb} 1 {5.4n+98*comb} 0 {5.4n+99*comb} 1
+ {5.4n+100*comb} 0 {5.4n+101*comb} 1 {5.4n+102*comb} 0 {5.4n+103*comb} 1 {5.4n+104*comb} 0
+ {5.4n+105*comb} 1 {5.4n+106*comb} 0 {5.4n+107*comb} 1 {5.4n+108*comb} 0 {5.4n+109*comb} 1
+ {5.4n+110*comb} 0 {5.4n+111*comb} 1 {5.4n+112*comb} 0 {5.4n+113*comb} 1 {5.4n+114*comb} 0
+ {5.4n+115*comb} 1 {5.4n+116*comb} 0 {5.4n+117*comb} 1 {5.4n+118*comb} 0 {5.4n+119*comb} 1
+ {5.4n+120*comb} 0 {5.4n+121*comb} 1 {5.4n+122*comb} 0 {5.4n+123*comb} 1 {5.4n+124*comb} 0
+ {5.4n+125*comb} 1 {5.4n+126*comb} 0 {5.4n+127*comb} 1 {5.4n+128*comb} 0 {5.4n+129*comb} 1
+ {5.4n+130*comb} 0 {5.4n+131*comb} 1 {5.4n+132*comb} 0 {5.4n+133*comb} 1 {5.4n+134*comb} 0
+ {5.4n+135*comb} 1 {5.4n+136*comb} 0 {5.4n+137*comb} 1 {5.4n+138*comb} 0 {5.4n+139*comb} 1
+ {5.4n+140*comb} 0 {5.4n+141*comb} 1 {5.4n+142*comb} 0 {5.4n+143*comb} 1 {5.4n+144*comb} 0
+ {5.4n+145*comb} 1 {5.4n+146*comb} 0 {5.4n+147*comb} 1 {5.4n+148*comb} 0 {5.4n+149*comb} 1
+ {5.4n+150*comb} 0 {5.4n+151*comb} 1 {5.4n+152*comb} 0 {5.4n+153*comb} 1 {5.4n+154*comb} 0
+ {5.4n+155*comb} 1 {5.4n+156*comb} 0 {5.4n+157*comb} 1 {5.4n+158*comb} 0 {5.4n+159*comb} 1
+ {5.4n+160*comb} 0 {5.4n+161*comb} 1 {5.4n+162*comb} 0 {5.4n+163*comb} 1 {5.4n+164*comb} 0
+ {5.4n+165*comb} 1 {5.4n+166*comb} 0 {5.4n+167*comb} 1 {5.4n+168*comb} 0 {5.4n+169*comb} 1
+ {5.4n+170*comb} 0 {5.4n+171*comb} 1 {5.4n+172*comb} 0 {5.4n+173*comb} 1 {5.4n+174*comb} 0
+ {5.4n+175*comb} 1 {5.4n+176*comb} 0 {5.4n+177*comb} 1 {5.4n+178*comb} 0 {5.4n+179*comb} 1
+ {5.4n+180*comb} 0 {5.4n+181*comb} 1 {5.4n+182*comb} 0 {5.4n+183*comb} 1 {5.4n+184*comb} 0
+ {5.4n+185*comb} 1 {5.4n+186*comb} 0 {5.4n+187*comb} 1 {5.4n+188*comb} 0 {5.4n+189*comb} 1
+ {5.4n+190*comb} 0 {5.4n+191*comb} 1 {5.4n+192*comb} 0 {5.4n+193*comb} 1 {5.4n+194*comb} 0
+ {5.4n+195*comb} 1 {5.4n+196*comb} 0 {5.4n+197*comb} 1 {5.4n+198*comb} 0 {5.4n+199*comb} 1
+ {5.4n+200*comb} 0 {5.4n+201*comb} 1 {5.4n+202*comb} 0 {5.4n+203*comb} 1 {5.4n+204*comb} 0
+ {5.4n+205*comb} 1 {5.4n+206*comb} 0 {5.4n+207*comb} 1 {5.4n+208*comb} 0 {5.4n+209*comb} 1
+ {5.4n+210*comb} 0 {5.4n+211*comb} 1 {5.4n+212*comb} 0 {5.4n+213*comb} 1 {5.4n+214*comb} 0
+ {5.4n+215*comb} 1 {5.4n+216*comb} 0 {5.4n+217*comb} 1 {5.4n+218*comb} 0 {5.4n+219*comb} 1
+ {5.4n+220*comb} 0 {5.4n+221*comb} 1 {5.4n+222*comb} 0 {5.4n+223*comb} 1 {5.4n+224*comb} 0
+ {5.4n+225*comb} 1 {5.4n+226*comb} 0 {5.4n+227*comb} 1 {5.4n+228*comb} 0 {5.4n+229*comb} 1
+ {5.4n+230*comb} 0 {5.4n+231*comb} 1 {5.4n+232*comb} 0 {5.4n+233*comb} 1 {5.4n+234*comb} 0
+ {5.4n+235*comb} 1 {5.4n+236*comb} 0 {5.4n+237*comb} 1 {5.4n+238*comb} 0 {5.4n+239*comb} 1
+ {5.4n+240*comb} 0 {5.4n+241*comb} 1 {5.4n+242*comb} 0 {5.4n+243*comb} 1 {5.4n+244*comb} 0
+ {5.4n+245*comb} 1 {5.4n+246*comb} 0 {5.4n+247*comb} 1 {5.4n+248*comb} 0 {5.4n+249*comb} 1
+ {5.4n+250*comb} 0 {5.4n+251*comb} 1 {5.4n+252*comb} 0 {5.4n+253*comb} 1 {5.4n+254*comb} 0
+ {5.4n+255*comb} 1 {5.4n+256*comb} 0 {5.4n+257*comb} 1 {5.4n+258*comb} 0 {5.4n+259*comb} 1
+ {5.4n+260*comb} 0 {5.4n+261*comb} 1 {5.4n+262*comb} 0 {5.4n+263*comb} 1 {5.4n+264*comb} 0
+ {5.4n+265*comb} 1 {5.4n+266*comb} 0 {5.4n+267*comb} 1 {5.4n+268*comb} 0 {5.4n+269*comb} 1
+ {5.4n+270*comb} 0 {5.4n+271*comb} 1 {5.4n+272*comb} 0 {5.4n+273*comb} 1 {5.4n+274*comb} 0
+ {5.4n+275*comb} 1 {5.4n+276*comb} 0 {5.4n+277*comb} 1 {5.4n+278*comb} 0 {5.4n+279*comb} 1
+ {5.4n+280*comb} 0 {5.4n+281*comb} 1 {5.4n+282*comb} 0 {5.4n+283*comb} 1 {5.4n+284*comb} 0
+ {5.4n+285*comb} 1 {5.4n+286*comb} 0 {5.4n+287*comb} 1 {5.4n+288*comb} 0 {5.4n+289*comb} 1
+ {5.4n+290*comb} 0 {5.4n+291*comb} 1 {5.4n+292*comb} 0 {5.4n+293*comb} 1 {5.4n+294*comb} 0
+ {5.4n+295*comb} 1 {5.4n+296*comb} 0 {5.4n+297*comb} 1 {5.4n+298*comb} 0 {5.4n+299*comb} 1
+ {5.4n+300*comb} 0 {5.4n+301*comb} 1 {5.4n+302*comb} 0 {5.4n+303*comb} 1 {5.4n+304*comb} 0
+ {5.4n+305*comb} 1 {5.4n+306*comb} 0 {5.4n+307*comb} 1 {5.4n+308*comb} 0 {5.4n+309*comb} 1
+ {5.4n+310*comb} 0 {5.4n+311*comb} 1 {5.4n+312*comb} 0 {5.4n+313*comb} 1 {5.4n+314*comb} 0
+ {5.4n+315*comb} 1 {5.4n+316*comb} 0 {5.4n+317*comb} 1 {5.4n+318*comb} 0 {5.4n+319*comb} 1
+ {5.4n+320*comb} 0 {5.4n+321*comb} 1 {5.4n+322*comb} 0 {5.4n+323*comb} 1 {5.4n+324*comb} 0
+ {5.4n+325*comb} 1 {5.4n+326*comb} 0 {5.4n+327*comb} 1 {5.4n+328*comb} 0 {5.4n+329*comb} 1
+ {5.4n+330*comb} 0 {5.4n+331*comb} 1 {5.4n+332*comb} 0 {5.4n+333*comb} 1 {5.4n+334*comb} 0
+ {5.4n+335*comb} 1 {5.4n+336*comb} 0 {5.4n+337*comb} 1 {5.4n+338*comb} 0 {5.4n+339*comb} 1
+ {5.4n+340*comb} 0 {5.4n+341*comb} 1 {5.4n+342*comb} 0 {5.4n+343*comb} 1 {5.4n+344*comb} 0
+ {5.4n+345*comb} 1 {5.4n+346*comb} 0 {5.4n+347*comb} 1 {5.4n+348*comb} 0 {5.4n+349*comb} 1
+ {5.4n+350*comb} 0 {5.4n+351*comb} 1 {5.4n+352*comb} 0 {5.4n+353*comb} 1 {5.4n+354*comb} 0
+ {5.4n+355*comb} 1 {5.4n+356*comb} 0 {5.4n+357*comb} 1 {5.4n+358*comb} 0 {5.4n+359*comb} 1
+ {5.4n+360*comb} 0 {5.4n+361*comb} 1 {5.4n+362*comb} 0 {5.4n+363*comb} 1 {5.4n+364*comb} 0
+ {5.4n+365*comb} 1 {5.4n+366*comb} 0 {5.4n+367*comb} 1 {5.4n+368*comb} 0 {5.4n+369*comb} 1
+ {5.4n+370*comb} 0 {5.4n+371*comb} 1 {5.4n+372*comb} 0 {5.4n+373*comb} 1 {5.4n+374*comb} 0
+ {5.4n+375*comb} 1 {5.4n+376*comb} 0 {5.4n+377*comb} 1 {5.4n+378*comb} 0 {5.4n+379*comb} 1
+ {5.4n+380*comb} 0 {5.4n+381*comb} 1 {5.4n+382*comb} 0 {5.4n+383*comb} 1 {5.4n+384*comb} 0
+ {5.4n+385*comb} 1 {5.4n+386*comb} 0 {5.4n+387*comb} 1 {5.4n+388*comb} 0 {5.4n+389*comb} 1
+ {5.4n+390*comb} 0 {5.4n+391*comb} 1 {5.4n+392*comb} 0 {5.4n+393*comb} 1 {5.4n+394*comb} 0
+ {5.4n+395*comb} 1 {5.4n+396*comb} 0 {5.4n+397*comb} 1 {5.4n+398*comb} 0 {5.4n+399*comb} 1
+ {5.4n+400*comb} 0 {5.4n+401*comb} 1 {5.4n+402*comb} 0 {5.4n+403*comb} 1 {5.4n+404*comb} 0
+ {5.4n+405*comb} 1 {5.4n+406*comb} 0 {5.4n+407*comb} 1 {5.4n+408*comb} 0 {5.4n+409*comb} 1
+ {5.4n+410*comb} 0 {5.4n+411*comb} 1 {5.4n+412*comb} 0 {5.4n+413*comb} 1 {5.4n+414*comb} 0
+ {5.4n+415*comb} 1 {5.4n+416*comb} 0 {5.4n+417*comb} 1 {5.4n+418*comb} 0 {5.4n+419*comb} 1
+ {5.4n+420*comb} 0 {5.4n+421*comb} 1 {5.4n+422*comb} 0 {5.4n+423*comb} 1 {5.4n+424*comb} 0
+ {5.4n+425*comb} 1 {5.4n+426*comb} 0 {5.4n+427*comb} 1 {5.4n+428*comb} 0 {5.4n+429*comb} 1
+ {5.4n+430*comb} 0 {5.4n+431*comb} 1 {5.4n+432*comb} 0 {5.4n+433*comb} 1 {5.4n+434*comb} 0
+ {5.4n+435*comb} 1 {5.4n+436*comb} 0 {5.4n+437*comb} 1 {5.4n+438*comb} 0 {5.4n+439*comb} 1
+ {5.4n+440*comb} 0 {5.4n+441*comb} 1 {5.4n+442*comb} 0 {5.4n+443*comb} 1 {5.4n+444*comb} 0
+ {5.4n+445*comb} 1 {5.4n+446*comb} 0 {5.4n+447*comb} 1 {5.4n+448*comb} 0 {5.4n+449*comb} 1
+ {5.4n+450*comb} 0 {5.4n+451*comb} 1 {5.4n+452*comb} 0 {5.4n+453*comb} 1 {5.4n+454*comb} 0
+ {5.4n+455*comb} 1 {5.4n+456*comb} 0 {5.4n+457*comb} 1 {5.4n+458*comb} 0 {5.4n+459*comb} 1
+ {5.4n+460*comb} 0 {5.4n+461*comb} 1 {5.4n+462*comb} 0 {5.4n+463*comb} 1 {5.4n+464*comb} 0
+ {5.4n+465*comb} 1 {5.4n+466*comb} 0 {5.4n+467*comb} 1 {5.4n+468*comb} 0 {5.4n+469*comb} 1
+ {5.4n+470*comb} 0 {5.4n+471*comb} 1 {5.4n+472*comb} 0 {5.4n+473*comb} 1 {5.4n+474*comb} 0
+ {5.4n+475*comb} 1 {5.4n+476*comb} 0 {5.4n+477*comb} 1 {5.4n+478*comb} 0 {5.4n+479*comb} 1
+ {5.4n+480*comb} 0 {5.4n+481*comb} 1 {5.4n+482*comb} 0 {5.4n+483*comb} 1 {5.4n+484*comb} 0
+ {5.4n+485*comb} 1 {5.4n+486*comb} 0 {5.4n+487*comb} 1 {5.4n+488*comb} 0 {5.4n+489*comb} 1
+ {5.4n+490*comb} 0 {5.4n+491*comb} 1 {5.4n+492*comb} 0 {5.4n+493*comb} 1 {5.4n+494*comb} 0
+ {5.4n+495*comb} 1 {5.4n+496*comb} 0 {5.4n+497*comb} 1 {5.4n+498*comb} 0 {5.4n+499*comb} 1
+ {5.4n+500*comb} 0 {5.4n+501*comb} 1 {5.4n+502*comb} 0 {5.4n+503*comb} 1 {5.4n+504*comb} 0
+ {5.4n+505*comb} 1 {5.4n+506*comb} 0 {5.4n+507*comb} 1 {5.4n+508*comb} 0 {5.4n+509*comb} 1
+ {5.4n+510*comb} 0 {5.4n+511*comb} 1 {5.4n+512*comb} 0 {5.4n+513*comb} 1 {5.4n+514*comb} 0
+ {5.4n+515*comb} 1 {5.4n+516*comb} 0 {5.4n+517*comb} 1 {5.4n+518*comb} 0 {5.4n+519*comb} 1
+ {5.4n+520*comb} 0 {5.4n+521*comb} 1 {5.4n+522*comb} 0 {5.4n+523*comb} 1 {5.4n+524*comb} 0
+ {5.4n+525*comb} 1 {5.4n+526*comb} 0 {5.4n+527*comb} 1 {5.4n+528*comb} 0 {5.4n+529*comb} 1
+ {5.4n+530*comb} 0 {5.4n+531*comb} 1 {5.4n+532*comb} 0 {5.4n+533*comb} 1 {5.4n+534*comb} 0
+ {5.4n+535*comb} 1 {5.4n+536*comb} 0 {5.4n+537*comb} 1 {5.4n+538*comb} 0 {5.4n+539*comb} 1
+ {5.4n+540*comb} 0 {5.4n+541*comb} 1 {5.4n+542*comb} 0 {5.4n+543*comb} 1 {5.4n+544*comb} 0
+ {5.4n+545*comb} 1 {5.4n+546*comb} 0 {5.4n+547*comb} 1 {5.4n+548*comb} 0 {5.4n+549*comb} 1
+ {5.4n+550*comb} 0 {5.4n+551*comb} 1 {5.4n+552*comb} 0 {5.4n+553*comb} 1 {5.4n+554*comb} 0
+ {5.4n+555*comb} 1 {5.4n+556*comb} 0 {5.4n+557*comb} 1 {5.4n+558*comb} 0 {5.4n+559*comb} 1
+ {5.4n+560*comb} 0 {5.4n+561*comb} 1 {5.4n+562*comb} 0 {5.4n+563*comb} 1 {5.4n+564*comb} 0
+ {5.4n+565*comb} 1 {5.4n+566*comb} 0 {5.4n+567*comb} 1 {5.4n+568*comb} 0 {5.4n+569*comb} 1
+ {5.4n+570*comb} 0 {5.4n+571*comb} 1 {5.4n+572*comb} 0 {5.4n+573*comb} 1 {5.4n+574*comb} 0
+ {5.4n+575*comb} 1 {5.4n+576*comb} 0 {5.4n+577*comb} 1 {5.4n+578*comb} 0 {5.4n+579*comb} 1
+ {5.4n+580*comb} 0 {5.4n+581*comb} 1 {5.4n+582*comb} 0 {5.4n+583*comb} 1 {5.4n+584*comb} 0
+ {5.4n+585*comb} 1 {5.4n+586*comb} 0 {5.4n+587*comb} 1 {5.4n+588*comb} 0 {5.4n+589*comb} 1
+ {5.4n+590*comb} 0 {5.4n+591*comb} 1 {5.4n+592*comb} 0 {5.4n+593*comb} 1 {5.4n+594*comb} 0
+ {5.4n+595*comb} 1 {5.4n+596*comb} 0 {5.4n+597*comb} 1 {5.4n+598*comb} 0 {5.4n+599*comb} 1
+ {5.4n+600*comb} 0 {5.4n+601*comb} 1 {5.4n+602*comb} 0 {5.4n+603*comb} 1 {5.4n+604*comb} 0
+ {5.4n+605*comb} 1 {5.4n+606*comb} 0 {5.4n+607*comb} 1 {5.4n+608*comb} 0 {5.4n+609*comb} 1
+ {5.4n+610*comb} 0 {5.4n+611*comb} 1 {5.4n+612*comb} 0 {5.4n+613*comb} 1 {5.4n+614*comb} 0
+ {5.4n+615*comb} 1 {5.4n+616*comb} 0 {5.4n+617*comb} 1 {5.4n+618*comb} 0 {5.4n+619*comb} 1
+ {5.4n+620*comb} 0 {5.4n+621*comb} 1 {5.4n+622*comb} 0 {5.4n+623*comb} 1 {5.4n+624*comb} 0
+ {5.4n+625*comb} 1 {5.4n+626*comb} 0 {5.4n+627*comb} 1 {5.4n+628*comb} 0 {5.4n+629*comb} 1
+ {5.4n+630*comb} 0 {5.4n+631*comb} 1 {5.4n+632*comb} 0 {5.4n+633*comb} 1 {5.4n+634*comb} 0
+ {5.4n+635*comb} 1 {5.4n+636*comb} 0 {5.4n+637*comb} 1 {5.4n+638*comb} 0 {5.4n+639*comb} 1
+ {5.4n+640*comb} 0 {5.4n+641*comb} 1 {5.4n+642*comb} 0 {5.4n+643*comb} 1 {5.4n+644*comb} 0
+ {5.4n+645*comb} 1 {5.4n+646*comb} 0 {5.4n+647*comb} 1 {5.4n+648*comb} 0 {5.4n+649*comb} 1
+ {5.4n+650*comb} 0 {5.4n+651*comb} 1 {5.4n+652*comb} 0 {5.4n+653*comb} 1 {5.4n+654*comb} 0
+ {5.4n+655*comb} 1 {5.4n+656*comb} 0 {5.4n+657*comb} 1 {5.4n+658*comb} 0 {5.4n+659*comb} 1
+ {5.4n+660*comb} 0 {5.4n+661*comb} 1 {5.4n+662*comb} 0 {5.4n+663*comb} 1 {5.4n+664*comb} 0
+ {5.4n+665*comb} 1 {5.4n+666*comb} 0 {5.4n+667*comb} 1 {5.4n+668*comb} 0 {5.4n+669*comb} 1
+ {5.4n+670*comb} 0 {5.4n+671*comb} 1 {5.4n+672*comb} 0 {5.4n+673*comb} 1 {5.4n+674*comb} 0
+ {5.4n+675*comb} 1 {5.4n+676*comb} 0 {5.4n+677*comb} 1 {5.4n+678*comb} 0 {5.4n+679*comb} 1
+ {5.4n+680*comb} 0 {5.4n+681*comb} 1 {5.4n+682*comb} 0 {5.4n+683*comb} 1 {5.4n+684*comb} 0
+ {5.4n+685*comb} 1 {5.4n+686*comb} 0 {5.4n+687*comb} 1 {5.4n+688*comb} 0 {5.4n+689*comb} 1
+ {5.4n+690*comb} 0 {5.4n+691*comb} 1 {5.4n+692*comb} 0 {5.4n+693*comb} 1 {5.4n+694*comb} 0
+ {5.4n+695*comb} 1 {5.4n+696*comb} 0 {5.4n+697*comb} 1 {5.4n+698*comb} 0 {5.4n+699*comb} 1
+ {5.4n+700*comb} 0 {5.4n+701*comb} 1 {5.4n+702*comb} 0 {5.4n+703*comb} 1 {5.4n+704*comb} 0
+ {5.4n+705*comb} 1 {5.4n+706*comb} 0 {5.4n+707*comb} 1 {5.4n+708*comb} 0 {5.4n+709*comb} 1
+ {5.4n+710*comb} 0 {5.4n+711*comb} 1 {5.4n+712*comb} 0 {5.4n+713*comb} 1 {5.4n+714*comb} 0
+ {5.4n+715*comb} 1 {5.4n+716*comb} 0 {5.4n+717*comb} 1 {5.4n+718*comb} 0 {5.4n+719*comb} 1
+ {5.4n+720*comb} 0 {5.4n+721*comb} 1 {5.4n+722*comb} 0 {5.4n+723*comb} 1 {5.4n+724*comb} 0
+ {5.4n+725*comb} 1 {5.4n+726*comb} 0 {5.4n+727*comb} 1 {5.4n+728*comb} 0 {5.4n+729*comb} 1
+ {5.4n+730*comb} 0 {5.4n+731*comb} 1 {5.4n+732*comb} 0 {5.4n+733*comb} 1 {5.4n+734*comb} 0
+ {5.4n+735*comb} 1 {5.4n+736*comb} 0 {5.4n+737*comb} 1 {5.4n+738*comb} 0 {5.4n+739*comb} 1
+ {5.4n+740*comb} 0 {5.4n+741*comb} 1 {5.4n+742*comb} 0 {5.4n+743*comb} 1 {5.4n+744*comb} 0
+ {5.4n+745*comb} 1 {5.4n+746*comb} 0 {5.4n+747*comb} 1 {5.4n+748*comb} 0 {5.4n+749*comb} 1
+ {5.4n+750*comb} 0 {5.4n+751*comb} 1 {5.4n+752*comb} 0 {5.4n+753*comb} 1 {5.4n+754*comb} 0
+ {5.4n+755*comb} 1 {5.4n+756*comb} 0 {5.4n+757*comb} 1 {5.4n+758*comb} 0 {5.4n+759*comb} 1
+ {5.4n+760*comb} 0 {5.4n+761*comb} 1 {5.4n+762*comb} 0 {5.4n+763*comb} 1 {5.4n+764*comb} 0
+ {5.4n+765*comb} 1 {5.4n+766*comb} 0 {5.4n+767*comb} 1 {5.4n+768*comb} 0 {5.4n+769*comb} 1
+ {5.4n+770*comb} 0 {5.4n+771*comb} 1 {5.4n+772*comb} 0 {5.4n+773*comb} 1 {5.4n+774*comb} 0
+ {5.4n+775*comb} 1 {5.4n+776*comb} 0 {5.4n+777*comb} 1 {5.4n+778*comb} 0 {5.4n+779*comb} 1
+ {5.4n+780*comb} 0 {5.4n+781*comb} 1 {5.4n+782*comb} 0 {5.4n+783*comb} 1 {5.4n+784*comb} 0
+ {5.4n+785*comb} 1 {5.4n+786*comb} 0 {5.4n+787*comb} 1 {5.4n+788*comb} 0 {5.4n+789*comb} 1
+ {5.4n+790*comb} 0 {5.4n+791*comb} 1 {5.4n+792*comb} 0 {5.4n+793*comb} 1 {5.4n+794*comb} 0
+ {5.4n+795*comb} 1 {5.4n+796*comb} 0 {5.4n+797*comb} 1 {5.4n+798*comb} 0 {5.4n+799*comb} 1
+ {5.4n+800*comb} 0)
RCOMB comb 0 1k
VCOMB2 comb2 0 PWL(19.2n 0 {19.2n+1*comb} 1 {19.2n+2*comb} 0 {19.2n+3*comb} 1 {19.2n+4*comb} 0
+ {19.2n+5*comb} 1 {19.2n+6*comb} 0 {19.2n+7*comb} 1 {19.2n+8*comb} 0 {19.2n+9*comb} 1
+ {19.2n+10*comb} 0 {19.2n+11*comb} 1 {19.2n+12*comb} 0 {19.2n+13*comb} 1 {19.2n+14*comb} 0
+ {19.2n+15*comb} 1 {19.2n+16*comb} 0 {19.2n+17*comb} 1 {19.2n+18*comb} 0 {19.2n+19*comb} 1
+ {19.2n+20*comb} 0 {19.2n+21*comb} 1 {19.2n+22*comb} 0 {19.2n+23*comb} 1 {19.2n+24*comb} 0
+ {19.2n+25*comb} 1 {19.2n+26*comb} 0 {19.2n+27*comb} 1 {19.2n+28*comb} 0 {19.2n+29*comb} 1
+ {19.2n+30*comb} 0 {19.2n+31*comb} 1 {19.2n+32*comb} 0 {19.2n+33*comb} 1 {19.2n+34*comb} 0
+ {19.2n+35*comb} 1 {19.2n+36*comb} 0 {19.2n+37*comb} 1 {19.2n+38*comb} 0 {19.2n+39*comb} 1
+ {19.2n+40*comb} 0 {19.2n+41*comb} 1 {19.2n+42*comb} 0 {19.2n+43*comb} 1 {19.2n+44*comb} 0
+ {19.2n+45*comb} 1 {19.2n+46*comb} 0 {19.2n+47*comb} 1 {19.2n+48*comb} 0 {19.2n+49*comb} 1
+ {19.2n+50*comb} 0 {19.2n+51*comb} 1 {19.2n+52*comb} 0 {19.2n+53*comb} 1 {19.2n+54*comb} 0
+ {19.2n+55*comb} 1 {19.2n+56*comb} 0 {19.2n+57*comb} 1 {19.2n+58*comb} 0 {19.2n+59*comb} 1
+ {19.2n+60*comb} 0 {19.2n+61*comb} 1 {19.2n+62*comb} 0 {19.2n+63*comb} 1 {19.2n+64*comb} 0
+ {19.2n+65*comb} 1 {19.2n+66*comb} 0 {19.2n+67*comb} 1 {19.2n+68*comb} 0 {19.2n+69*comb} 1
+ {19.2n+70*comb} 0 {19.2n+71*comb} 1 {19.2n+72*comb} 0 {19.2n+73*comb} 1 {19.2n+74*comb} 0
+ {19.2n+75*comb} 1 {19.2n+76*comb} 0 {19.2n+77*comb} 1 {19.2n+78*comb} 0 {19.2n+79*comb} 1
+ {19.2n+80*comb} 0 {19.2n+81*comb} 1 {19.2n+82*comb} 0 {19.2n+83*comb} 1 {19.2n+84*comb} 0
+ {19.2n+85*comb} 1 {19.2n+86*comb} 0 {19.2n+87*comb} 1 {19.2n+88*comb} 0 {19.2n+89*comb} 1
+ {19.2n+90*comb} 0 {19.2n+91*comb} 1 {19.2n+92*comb} 0 {19.2n+93*comb} 1 {19.2n+94*comb} 0
+ {19.2n+95*comb} 1 {19.2n+96*comb} 0 {19.2n+97*comb} 1 {19.2n+98*comb} 0 {19.2n+99*comb} 1
+ {19.2n+100*comb} 0 {19.2n+101*comb} 1 {19.2n+102*comb} 0 {19.2n+103*comb} 1
+ {19.2n+104*comb} 0 {19.2n+105*comb} 1 {19.2n+106*comb} 0 {19.2n+107*comb} 1
+ {19.2n+108*comb} 0 {19.2n+109*comb} 1 {19.2n+110*comb} 0 {19.2n+111*comb} 1
+ {19.2n+112*comb} 0 {19.2n+113*comb} 1 {19.2n+114*comb} 0 {19.2n+115*comb} 1
+ {19.2n+116*comb} 0 {19.2n+117*comb} 1 {19.2n+118*comb} 0 {19.2n+119*comb} 1
+ {19.2n+120*comb} 0 {19.2n+121*comb} 1 {19.2n+122*comb} 0 {19.2n+123*comb} 1
+ {19.2n+124*comb} 0 {19.2n+125*comb} 1 {19.2n+126*comb} 0 {19.2n+127*comb} 1
+ {19.2n+128*comb} 0 {19.2n+129*comb} 1 {19.2n+130*comb} 0 {19.2n+131*comb} 1
+ {19.2n+132*comb} 0 {19.2n+133*comb} 1 {19.2n+134*comb} 0 {19.2n+135*comb} 1
+ {19.2n+136*comb} 0 {19.2n+137*comb} 1 {19.2n+138*comb} 0 {19.2n+139*comb} 1
+ {19.2n+140*comb} 0 {19.2n+141*comb} 1 {19.2n+142*comb} 0 {19.2n+143*comb} 1
+ {19.2n+144*comb} 0 {19.2n+145*comb} 1 {19.2n+146*comb} 0 {19.2n+147*comb} 1
+ {19.2n+148*comb} 0 {19.2n+149*comb} 1 {19.2n+150*comb} 0 {19.2n+151*comb} 1
+ {19.2n+152*comb} 0 {19.2n+153*comb} 1 {19.2n+154*comb} 0 {19.2n+155*comb} 1
+ {19.2n+156*comb} 0 {19.2n+157*comb} 1 {19.2n+158*comb} 0 {19.2n+159*comb} 1
+ {19.2n+160*comb} 0 {19.2n+161*comb} 1 {19.2n+162*comb} 0 {19.2n+163*comb} 1
+ {19.2n+164*comb} 0 {19.2n+165*comb} 1 {19.2n+166*comb} 0 {19.2n+167*comb} 1
+ {19.2n+168*comb} 0 {19.2n+169*comb} 1 {19.2n+170*comb} 0 {19.2n+171*comb} 1
+ {19.2n+172*comb} 0 {19.2n+173*comb} 1 {19.2n+174*comb} 0 {19.2n+175*comb} 1
+ {19.2n+176*comb} 0 {19.2n+177*comb} 1 {19.2n+178*comb} 0 {19.2n+179*comb} 1
+ {19.2n+180*comb} 0 {19.2n+181*comb} 1 {19.2n+182*comb} 0 {19.2n+183*comb} 1
+ {19.2n+184*comb} 0 {19.2n+185*comb} 1 {19.2n+186*comb} 0 {19.2n+187*comb} 1
+ {19.2n+188*comb} 0 {19.2n+189*comb} 1 {19.2n+190*comb} 0 {19.2n+191*comb} 1
+ {19.2n+192*comb} 0 {19.2n+193*comb} 1 {19.2n+194*comb} 0 {19.2n+195*comb} 1
+ {19.2n+196*comb} 0 {19.2n+197*comb} 1 {19.2n+198*comb} 0 {19.2n+199*comb} 1
+ {19.2n+200*comb} 0 {19.2n+201*comb} 1 {19.2n+202*comb} 0 {19.2n+203*comb} 1
+ {19.2n+204*comb} 0 {19.2n+205*comb} 1 {19.2n+206*comb} 0 {19.2n+207*comb} 1
+ {19.2n+208*comb} 0 {19.2n+209*comb} 1 {19.2n+210*comb} 0 {19.2n+211*comb} 1
+ {19.2n+212*comb} 0 {19.2n+213*comb} 1 {19.2n+214*comb} 0 {19.2n+215*comb} 1
+ {19.2n+216*comb} 0 {19.2n+217*comb} 1 {19.2n+218*comb} 0 {19.2n+219*comb} 1
+ {19.2n+220*comb} 0 {19.2n+221*comb} 1 {19.2n+222*comb} 0 {19.2n+223*comb} 1
+ {19.2n+224*comb} 0 {19.2n+225*comb} 1 {19.2n+226*comb} 0 {19.2n+227*comb} 1
+ {19.2n+228*comb} 0 {19.2n+229*comb} 1 {19.2n+230*comb} 0 {19.2n+231*comb} 1
+ {19.2n+232*comb} 0 {19.2n+233*comb} 1 {19.2n+234*comb} 0 {19.2n+235*comb} 1
+ {19.2n+236*comb} 0 {19.2n+237*comb} 1 {19.2n+238*comb} 0 {19.2n+239*comb} 1
+ {19.2n+240*comb} 0 {19.2n+241*comb} 1 {19.2n+242*comb} 0 {19.2n+243*comb} 1
+ {19.2n+244*comb} 0 {19.2n+245*comb} 1 {19.2n+246*comb} 0 {19.2n+247*comb} 1
+ {19.2n+248*comb} 0 {19.2n+249*comb} 1 {19.2n+250*comb} 0 {19.2n+251*comb} 1
+ {19.2n+252*comb} 0 {19.2n+253*comb} 1 {19.2n+254*comb} 0 {19.2n+255*comb} 1
+ {19.2n+256*comb} 0 {19.2n+257*comb} 1 {19.2n+258*comb} 0 {19.2n+259*comb} 1
+ {19.2n+260*comb} 0 {19.2n+261*comb} 1 {19.2n+262*comb} 0 {19.2n+263*comb} 1
+ {19.2n+264*comb} 0 {19.2n+265*comb} 1 {19.2n+266*comb} 0 {19.2n+267*comb} 1
+ {19.2n+268*comb} 0 {19.2n+269*comb} 1 {19.2n+270*comb} 0 {19.2n+271*comb} 1
+ {19.2n+272*comb} 0 {19.2n+273*comb} 1 {19.2n+274*comb} 0 {19.2n+275*comb} 1
+ {19.2n+276*comb} 0 {19.2n+277*comb} 1 {19.2n+278*comb} 0 {19.2n+279*comb} 1
+ {19.2n+280*comb} 0 {19.2n+281*comb} 1 {19.2n+282*comb} 0 {19.2n+283*comb} 1
+ {19.2n+284*comb} 0 {19.2n+285*comb} 1 {19.2n+286*comb} 0 {19.2n+287*comb} 1
+ {19.2n+288*comb} 0 {19.2n+289*comb} 1 {19.2n+290*comb} 0 {19.2n+291*comb} 1
+ {19.2n+292*comb} 0 {19.2n+293*comb} 1 {19.2n+294*comb} 0 {19.2n+295*comb} 1
+ {19.2n+296*comb} 0 {19.2n+297*comb} 1 {19.2n+298*comb} 0 {19.2n+299*comb} 1
+ {19.2n+300*comb} 0 {19.2n+301*comb} 1 {19.2n+302*comb} 0 {19.2n+303*comb} 1
+ {19.2n+304*comb} 0 {19.2n+305*comb} 1 {19.2n+306*comb} 0 {19.2n+307*comb} 1
+ {19.2n+308*comb} 0 {19.2n+309*comb} 1 {19.2n+310*comb} 0 {19.2n+311*comb} 1
+ {19.2n+312*comb} 0 {19.2n+313*comb} 1 {19.2n+314*comb} 0 {19.2n+315*comb} 1
+ {19.2n+316*comb} 0 {19.2n+317*comb} 1 {19.2n+318*comb} 0 {19.2n+319*comb} 1
+ {19.2n+320*comb} 0 {19.2n+321*comb} 1 {19.2n+322*comb} 0 {19.2n+323*comb} 1
+ {19.2n+324*comb} 0 {19.2n+325*comb} 1 {19.2n+326*comb} 0 {19.2n+327*comb} 1
+ {19.2n+328*comb} 0 {19.2n+329*comb} 1 {19.2n+330*comb} 0 {19.2n+331*comb} 1
+ {19.2n+332*comb} 0 {19.2n+333*comb} 1 {19.2n+334*comb} 0 {19.2n+335*comb} 1
+ {19.2n+336*comb} 0 {19.2n+337*comb} 1 {19.2n+338*comb} 0 {19.2n+339*comb} 1
+ {19.2n+340*comb} 0 {19.2n+341*comb} 1 {19.2n+342*comb} 0 {19.2n+343*comb} 1
+ {19.2n+344*comb} 0 {19.2n+345*comb} 1 {19.2n+346*comb} 0 {19.2n+347*comb} 1
+ {19.2n+348*comb} 0 {19.2n+349*comb} 1 {19.2n+350*comb} 0 {19.2n+351*comb} 1
+ {19.2n+352*comb} 0 {19.2n+353*comb} 1 {19.2n+354*comb} 0 {19.2n+355*comb} 1
+ {19.2n+356*comb} 0 {19.2n+357*comb} 1 {19.2n+358*comb} 0 {19.2n+359*comb} 1
+ {19.2n+360*comb} 0 {19.2n+361*comb} 1 {19.2n+362*comb} 0 {19.2n+363*comb} 1
+ {19.2n+364*comb} 0 {19.2n+365*comb} 1 {19.2n+366*comb} 0 {19.2n+367*comb} 1
+ {19.2n+368*comb} 0 {19.2n+369*comb} 1 {19.2n+370*comb} 0 {19.2n+371*comb} 1
+ {19.2n+372*comb} 0 {19.2n+373*comb} 1 {19.2n+374*comb} 0 {19.2n+375*comb} 1
+ {19.2n+376*comb} 0 {19.2n+377*comb} 1 {19.2n+378*comb} 0 {19.2n+379*comb} 1
+ {19.2n+380*comb} 0 {19.2n+381*comb} 1 {19.2n+382*comb} 0 {19.2n+383*comb} 1
+ {19.2n+384*comb} 0 {19.2n+385*comb} 1 {19.2n+386*comb} 0 {19.2n+387*comb} 1
+ {19.2n+388*comb} 0 {19.2n+389*comb} 1 {19.2n+390*comb} 0 {19.2n+391*comb} 1
+ {19.2n+392*comb} 0 {19.2n+393*comb} 1 {19.2n+394*comb} 0 {19.2n+395*comb} 1
+ {19.2n+396*comb} 0 {19.2n+397*comb} 1 {19.2n+398*comb} 0 {19.2n+399*comb} 1
+ {19.2n+400*comb} 0 {19.2n+401*comb} 1 {19.2n+402*comb} 0 {19.2n+403*comb} 1
+ {19.2n+404*comb} 0 {19.2n+405*comb} 1 {19.2n+406*comb} 0 {19.2n+407*comb} 1
+ {19.2n+408*comb} 0 {19.2n+409*comb} 1 {19.2n+410*comb} 0 {19.2n+411*comb} 1
+ {19.2n+412*comb} 0 {19.2n+413*comb} 1 {19.2n+414*comb} 0 {19.2n+415*comb} 1
+ {19.2n+416*comb} 0 {19.2n+417*comb} 1 {19.2n+418*comb} 0 {19.2n+419*comb} 1
+ {19.2n+420*comb} 0 {19.2n+421*comb} 1 {19.2n+422*comb} 0 {19.2n+423*comb} 1
+ {19.2n+424*comb} 0 {19.2n+425*comb} 1 {19.2n+426*comb} 0 {19.2n+427*comb} 1
+ {19.2n+428*comb} 0 {19.2n+429*comb} 1 {19.2n+430*comb} 0 {19.2n+431*comb} 1
+ {19.2n+432*comb} 0 {19.2n+433*comb} 1 {19.2n+434*comb} 0 {19.2n+435*comb} 1
+ {19.2n+436*comb} 0 {19.2n+437*comb} 1 {19.2n+438*comb} 0 {19.2n+439*comb} 1
+ {19.2n+440*comb} 0 {19.2n+441*comb} 1 {19.2n+442*comb} 0 {19.2n+443*comb} 1
+ {19.2n+444*comb} 0 {19.2n+445*comb} 1 {19.2n+446*comb} 0 {19.2n+447*comb} 1
+ {19.2n+448*comb} 0 {19.2n+449*comb} 1 {19.2n+450*comb} 0 {19.2n+451*comb} 1
+ {19.2n+452*comb} 0 {19.2n+453*comb} 1 {19.2n+454*comb} 0 {19.2n+455*comb} 1
+ {19.2n+456*comb} 0 {19.2n+457*comb} 1 {19.2n+458*comb} 0 {19.2n+459*comb} 1
+ {19.2n+460*comb} 0 {19.2n+461*comb} 1 {19.2n+462*comb} 0 {19.2n+463*comb} 1
+ {19.2n+464*comb} 0 {19.2n+465*comb} 1 {19.2n+466*comb} 0 {19.2n+467*comb} 1
+ {19.2n+468*comb} 0 {19.2n+469*comb} 1 {19.2n+470*comb} 0 {19.2n+471*comb} 1
+ {19.2n+472*comb} 0 {19.2n+473*comb} 1 {19.2n+474*comb} 0 {19.2n+475*comb} 1
+ {19.2n+476*comb} 0 {19.2n+477*comb} 1 {19.2n+478*comb} 0 {19.2n+479*comb} 1
+ {19.2n+480*comb} 0 {19.2n+481*comb} 1 {19.2n+482*comb} 0 {19.2n+483*comb} 1
+ {19.2n+484*comb} 0 {19.2n+485*comb} 1 {19.2n+486*comb} 0 {19.2n+487*comb} 1
+ {19.2n+488*comb} 0 {19.2n+489*comb} 1 {19.2n+490*comb} 0 {19.2n+491*comb} 1
+ {19.2n+492*comb} 0 {19.2n+493*comb} 1 {19.2n+494*comb} 0 {19.2n+495*comb} 1
+ {19.2n+496*comb} 0 {19.2n+497*comb} 1 {19.2n+498*comb} 0 {19.2n+499*comb} 1
+ {19.2n+500*comb} 0 {19.2n+501*comb} 1 {19.2n+502*comb} 0 {19.2n+503*comb} 1
+ {19.2n+504*comb} 0 {19.2n+505*comb} 1 {19.2n+506*comb} 0 {19.2n+507*comb} 1
+ {19.2n+508*comb} 0 {19.2n+509*comb} 1 {19.2n+510*comb} 0 {19.2n+511*comb} 1
+ {19.2n+512*comb} 0 {19.2n+513*comb} 1 {19.2n+514*comb} 0 {19.2n+515*comb} 1
+ {19.2n+516*comb} 0 {19.2n+517*comb} 1 {19.2n+518*comb} 0 {19.2n+519*comb} 1
+ {19.2n+520*comb} 0 {19.2n+521*comb} 1 {19.2n+522*comb} 0 {19.2n+523*comb} 1
+ {19.2n+524*comb} 0 {19.2n+525*comb} 1 {19.2n+526*comb} 0 {19.2n+527*comb} 1
+ {19.2n+528*comb} 0 {19.2n+529*comb} 1 {19.2n+530*comb} 0 {19.2n+531*comb} 1
+ {19.2n+532*comb} 0 {19.2n+533*comb} 1 {19.2n+534*comb} 0 {19.2n+535*comb} 1
+ {19.2n+536*comb} 0 {19.2n+537*comb} 1 {19.2n+538*comb} 0 {19.2n+539*comb} 1
+ {19.2n+540*comb} 0 {19.2n+541*comb} 1 {19.2n+542*comb} 0 {19.2n+543*comb} 1
+ {19.2n+544*comb} 0 {19.2n+545*comb} 1 {19.2n+546*comb} 0 {19.2n+547*comb} 1
+ {19.2n+548*comb} 0 {19.2n+549*comb} 1 {19.2n+550*comb} 0 {19.2n+551*comb} 1
+ {19.2n+552*comb} 0 {19.2n+553*comb} 1 {19.2n+554*comb} 0 {19.2n+555*comb} 1
+ {19.2n+556*comb} 0 {19.2n+557*comb} 1 {19.2n+558*comb} 0 {19.2n+559*comb} 1
+ {19.2n+560*comb} 0 {19.2n+561*comb} 1 {19.2n+562*comb} 0 {19.2n+563*comb} 1
+ {19.2n+564*comb} 0 {19.2n+565*comb} 1 {19.2n+566*comb} 0 {19.2n+567*comb} 1
+ {19.2n+568*comb} 0 {19.2n+569*comb} 1 {19.2n+570*comb} 0 {19.2n+571*comb} 1
+ {19.2n+572*comb} 0 {19.2n+573*comb} 1 {19.2n+574*comb} 0 {19.2n+575*comb} 1
+ {19.2n+576*comb} 0 {19.2n+577*comb} 1 {19.2n+578*comb} 0 {19.2n+579*comb} 1
+ {19.2n+580*comb} 0 {19.2n+581*comb} 1 {19.2n+582*comb} 0 {19.2n+583*comb} 1
+ {19.2n+584*comb} 0 {19.2n+585*comb} 1 {19.2n+586*comb} 0 {19.2n+587*comb} 1
+ {19.2n+588*comb} 0 {19.2n+589*comb} 1 {19.2n+590*comb} 0 {19.2n+591*comb} 1
+ {19.2n+592*comb} 0 {19.2n+593*comb} 1 {19.2n+594*comb} 0 {19.2n+595*comb} 1
+ {19.2n+596*comb} 0 {19.2n+597*comb} 1 {19.2n+598*comb} 0 {19.2n+599*comb} 1
+ {19.2n+600*comb} 0 {19.2n+601*comb} 1 {19.2n+602*comb} 0 {19.2n+603*comb} 1
+ {19.2n+604*comb} 0 {19.2n+605*comb} 1 {19.2n+606*comb} 0 {19.2n+607*comb} 1
+ {19.2n+608*comb} 0 {19.2n+609*comb} 1 {19.2n+610*comb} 0 {19.2n+611*comb} 1
+ {19.2n+612*comb} 0 {19.2n+613*comb} 1 {19.2n+614*comb} 0 {19.2n+615*comb} 1
+ {19.2n+616*comb} 0 {19.2n+617*comb} 1 {19.2n+618*comb} 0 {19.2n+619*comb} 1
+ {19.2n+620*comb} 0 {19.2n+621*comb} 1 {19.2n+622*comb} 0 {19.2n+623*comb} 1
+ {19.2n+624*comb} 0 {19.2n+625*comb} 1 {19.2n+626*comb} 0 {19.2n+627*comb} 1
+ {19.2n+628*comb} 0 {19.2n+629*comb} 1 {19.2n+630*comb} 0 {19.2n+631*comb} 1
+ {19.2n+632*comb} 0 {19.2n+633*comb} 1 {19.2n+634*comb} 0 {19.2n+635*comb} 1
+ {19.2n+636*comb} 0 {19.2n+637*comb} 1 {19.2n+638*comb} 0 {19.2n+639*comb} 1
+ {19.2n+640*comb} 0 {19.2n+641*comb} 1 {19.2n+642*comb} 0 {19.2n+643*comb} 1
+ {19.2n+644*comb} 0 {19.2n+645*comb} 1 {19.2n+646*comb} 0 {19.2n+647*comb} 1
+ {19.2n+648*comb} 0 {19.2n+649*comb} 1 {19.2n+650*comb} 0 {19.2n+651*comb} 1
+ {19.2n+652*comb} 0 {19.2n+653*comb} 1 {19.2n+654*comb} 0 {19.2n+655*comb} 1
+ {19.2n+656*comb} 0 {19.2n+657*comb} 1 {19.2n+658*comb} 0 {19.2n+659*comb} 1
+ {19.2n+660*comb} 0 {19.2n+661*comb} 1 {19.2n+662*comb} 0 {19.2n+663*comb} 1
+ {19.2n+664*comb} 0 {19.2n+665*comb} 1 {19.2n+666*comb} 0 {19.2n+667*comb} 1
+ {19.2n+668*comb} 0 {19.2n+669*comb} 1 {19.2n+670*comb} 0 {19.2n+671*comb} 1
+ {19.2n+672*comb} 0 {19.2n+673*comb} 1 {19.2n+674*comb} 0 {19.2n+675*comb} 1
+ {19.2n+676*comb} 0 {19.2n+677*comb} 1 {19.2n+678*comb} 0 {19.2n+679*comb} 1
+ {19.2n+680*comb} 0 {19.2n+681*comb} 1 {19.2n+682*comb} 0 {19.2n+683*comb} 1
+ {19.2n+684*comb} 0 {19.2n+685*comb} 1 {19.2n+686*comb} 0 {19.2n+687*comb} 1
+ {19.2n+688*comb} 0 {19.2n+689*comb} 1 {19.2n+690*comb} 0 {19.2n+691*comb} 1
+ {19.2n+692*comb} 0 {19.2n+693*comb} 1 {19.2n+694*comb} 0 {19.2n+695*comb} 1
+ {19.2n+696*comb} 0 {19.2n+697*comb} 1 {19.2n+698*comb} 0 {19.2n+699*comb} 1
+ {19.2n+700*comb} 0 {19.2n+701*comb} 1 {19.2n+702*comb} 0 {19.2n+703*comb} 1
+ {19.2n+704*comb} 0 {19.2n+705*comb} 1 {19.2n+706*comb} 0 {19.2n+707*comb} 1
+ {19.2n+708*comb} 0 {19.2n+709*comb} 1 {19.2n+710*comb} 0 {19.2n+711*comb} 1
+ {19.2n+712*comb} 0 {19.2n+713*comb} 1 {19.2n+714*comb} 0 {19.2n+715*comb} 1
+ {19.2n+716*comb} 0 {19.2n+717*comb} 1 {19.2n+718*comb} 0 {19.2n+719*comb} 1
+ {19.2n+720*comb} 0 {19.2n+721*comb} 1 {19.2n+722*comb} 0 {19.2n+723*comb} 1
+ {19.2n+724*comb} 0 {19.2n+725*comb} 1 {19.2n+726*comb} 0 {19.2n+727*comb} 1
+ {19.2n+728*comb} 0 {19.2n+729*comb} 1 {19.2n+730*comb} 0 {19.2n+731*comb} 1
+ {19.2n+732*comb} 0 {19.2n+733*comb} 1 {19.2n+734*comb} 0 {19.2n+735*comb} 1
+ {19.2n+736*comb} 0 {19.2n+737*comb} 1 {19.2n+738*comb} 0 {19.2n+739*comb} 1
+ {19.2n+740*comb} 0 {19.2n+741*comb} 1 {19.2n+742*comb} 0 {19.2n+743*comb} 1
+ {19.2n+744*comb} 0 {19.2n+745*comb} 1 {19.2n+746*comb} 0 {19.2n+747*comb} 1
+ {19.2n+748*comb} 0 {19.2n+749*comb} 1 {19.2n+750*comb} 0 {19.2n+751*comb} 1
+ {19.2n+752*comb} 0 {19.2n+753*comb} 1 {19.2n+754*comb} 0 {19.2n+755*comb} 1
+ {19.2n+756*comb} 0 {19.2n+757*comb} 1 {19.2n+758*comb} 0 {19.2n+759*comb} 1
+ {19.2n+760*comb} 0 {19.2n+761*comb} 1 {19.2n+762*comb} 0 {19.2n+763*comb} 1
+ {19.2n+764*comb} 0 {19.2n+765*comb} 1 {19.2n+766*comb} 0 {19.2n+767*comb} 1
+ {19.2n+768*comb} 0 {19.2n+769*comb} 1 {19.2n+770*comb} 0 {19.2n+771*comb} 1
+ {19.2n+772*comb} 0 {19.2n+773*comb} 1 {19.2n+774*comb} 0 {19.2n+775*comb} 1
+ {19.2n+776*comb} 0 {19.2n+777*comb} 1 {19.2n+778*comb} 0 {19.2n+779*comb} 1
+ {19.2n+780*comb} 0 {19.2n+781*comb} 1 {19.2n+782*comb} 0 {19.2n+783*comb} 1
+ {19.2n+784*comb} 0 {19.2n+785*comb} 1 {19.2n+786*comb} 0 {19.2n+787*comb} 1
+ {19.2n+788*comb} 0 {19.2n+789*comb} 1 {19.2n+790*comb} 0 {19.2n+791*comb} 1
+ {19.2n+792*comb} 0 {19.2n+793*comb} 1 {19.2n+794*comb} 0 {19.2n+795*comb} 1
+ {19.2n+796*comb} 0 {19.2n+797*comb} 1 {19.2n+798*comb} 0 {19.2n+799*comb} 1
+ {19.2n+800*comb} 0)
RCOMB2 comb2 0 1k
* COMB END

* COLUMN LOADS
* A second column, idle, with BL stepped by 50 mV from VDD and then CLAMP_N swung from VDD
* to VSS, to take the charge that each draws.
VSBL sbl 0 PWL(0 {vdd} 0.5n {vdd} 0.55n {vdd-0.05})
VSBLB sblb 0 {vdd}
VSCLAMP sclamp_n 0 PWL(0 {vdd} 2n {vdd} 2.05n 0)
XSPARE vdd vss vss vss vdd sclamp_n vss sbl sblb ricbo_column

.control
set num_threads=1
save v(bl) v(blb) v(wl) v(xc15.q) v(xc15.qb) i(VSBL) i(VSCLAMP)
tran 10p 31n

let supply = vddc
let half = supply/2

* LOADS
meas tran q_bl integ i(VSBL) from=0.4n to=1.9n
meas tran q_clamp integ i(VSCLAMP) from=1.9n to=3.4n
let column_bl_ff = 1e15*q_bl/0.05
let clamp_n_ff = 1e15*q_clamp/supply

* TEST READS
meas tran t_read0_on when v(wl)=$&half rise=1 from=8.8n
meas tran t_read0_off when v(wl)=$&half fall=1 from=16n
meas tran t_read1_on when v(wl)=$&half rise=1 from=22.3n
meas tran t_read1_off when v(wl)=$&half fall=1 from=30n
meas tran bl0_min min v(bl) from=$&t_read0_on to=$&t_read0_off
meas tran blb0_min min v(blb) from=$&t_read0_on to=$&t_read0_off
meas tran bl1_min min v(bl) from=$&t_read1_on to=$&t_read1_off
meas tran blb1_min min v(blb) from=$&t_read1_on to=$&t_read1_off
meas tran q_read0 find v(xc15.q) at=$&t_read0_off
meas tran q_read1 find v(xc15.q) at=$&t_read1_off
let droop_bl_mv = 1000*(supply - bl0_min)
let droop_blb_mv = 1000*(supply - blb1_min)
let droop_mv = max(droop_bl_mv, droop_blb_mv)
let droop_other_mv = 1000*(supply - min(blb0_min, bl1_min))

* WRITES
meas tran t_wl0 when v(wl)=$&half rise=1 from=5.3n
meas tran t_flip0 when v(xc15.q)=v(xc15.qb) cross=1 from=5.3n to=6.8n
meas tran t_wl1 when v(wl)=$&half rise=1 from=19.1n
meas tran t_flip1 when v(xc15.q)=v(xc15.qb) cross=1 from=19.1n to=20.6n
let write0_ps = 1e12*(t_flip0 - t_wl0)
let write1_ps = 1e12*(t_flip1 - t_wl1)
let write_ps = max(write0_ps, write1_ps)

* The cell must hold what was written through each test read.
let held = (q_read0 lt half) * (q_read1 gt half)
print column_bl_ff clamp_n_ff droop_bl_mv droop_blb_mv droop_other_mv droop_mv write0_ps write1_ps write_ps held

* HALF STEP
alterparam comb=1p
reset
save v(wl) v(xc15.q) v(xc15.qb)
tran 10p 21n
let half = vddc/2
meas tran t_wl0_half when v(wl)=$&half rise=1 from=5.3n
meas tran t_flip0_half when v(xc15.q)=v(xc15.qb) cross=1 from=5.3n to=6.8n
meas tran t_wl1_half when v(wl)=$&half rise=1 from=19.1n
meas tran t_flip1_half when v(xc15.q)=v(xc15.qb) cross=1 from=19.1n to=20.6n
let write_half_ps = 1e12*max(t_flip0_half - t_wl0_half, t_flip1_half - t_wl1_half)
let write_change_ps = write_half_ps - tran1.write_ps
print write_half_ps write_change_ps
.endc

.end
