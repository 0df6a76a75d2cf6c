* Vittoz amplitude regulator
* Drawn in layout/agc.tcl: the wiring comes from the extraction, so this schematic holds no wire
* estimates.

.subckt agc XG XD VNG VA VD2 IAGC VDD VSS

* Gate coupling
* 1 pF against about 0.2 pF on T1's gate, so T1 sees about 85 % of XG
xcin t1g XG sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* Amplitude sensor T1, pMOS, drain on VA
* T1 is the loop's diode through R1. W/L = 32 keeps it below 1.5 nA a square at start-up, in weak
* inversion, where the pMOS slope factor stays near 1.6.
xt1a VA t1g VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt1b VA t1g VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt1c VA t1g VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt1d VA t1g VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Ripple capacitor on VA
* absorbs T1's current pulses, so T2's gate moves about 10 mV at fs. It is also the dominant pole
* of T1's diode loop through R1.
* Drawn 22.2 um tall like xcin, as are xcf and xcpo, with the area of a 54.8 um square
xc3 VA VDD sky130_fd_pr__cap_mim_m3_1 w=135.27 l=22.2

* Reference device T2, K = 1, bulk on VDD
* The trim DAC's mirror ratio sets K_eff alone. T2's source drop acts on its current as
* m*dV/UT with m near 0.79, since the subthreshold slope exceeds the body factor.
xt2a VD2 VA vs2 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt2b VD2 VA vs2 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt2c VD2 VA vs2 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt2d VD2 VA vs2 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* IAGC diode, four units
* IAGC sinks 5 nA, 1.25 nA a square. Every copy below mirrors this diode.
xtda IAGC IAGC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtdb IAGC IAGC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtdc IAGC IAGC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtdd IAGC IAGC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Degeneration R, 24 units of the IAGC diode in weak inversion
* Same gate and source as the diode, so their forward current I_f is six times IAGC at every
* supply and corner, and I2 = I_f*(1 - exp(-(VDD - vs2)/UT)). The start-up current is then
* M*I_f*(1 - K_eff^(-1/m)), about 1.2 uA at the reset code.
xrd0 vs2 IAGC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrd1 vs2 IAGC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrd2 vs2 IAGC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrd3 vs2 IAGC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrd4 vs2 IAGC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrd5 vs2 IAGC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrd6 vs2 IAGC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrd7 vs2 IAGC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrd8 vs2 IAGC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrd9 vs2 IAGC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrd10 vs2 IAGC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrd11 vs2 IAGC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrd12 vs2 IAGC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrd13 vs2 IAGC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrd14 vs2 IAGC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrd15 vs2 IAGC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrd16 vs2 IAGC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrd17 vs2 IAGC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrd18 vs2 IAGC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrd19 vs2 IAGC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrd20 vs2 IAGC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrd21 vs2 IAGC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrd22 vs2 IAGC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrd23 vs2 IAGC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* R1, one pMOS from VA to T1's gate
* Its well m1 and gate g1 follow half of T1's gate swing, so source and drain are exchangeable and
* R1 conducts 2*Is*sinh(V/2UT) whatever its threshold. About 0.2 uS puts the pole of T1's gate
* near 30 kHz, which T1's diode loop needs for its phase margin; XG loses about 0.15 uS to it.
* Drawn as eight fingers, with t1g on the four inner strips and VA on the five others.
xr1 t1g g1 VA m1 sky130_fd_pr__pfet_01v8 w=72 l=0.5 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9

* Well divider
* xca carries m1's extracted strays beside xcb (26 fF to VSS, 14 fF to VA and 17 fF to t1g), so
* m1 sits at half of T1's gate swing. Each fF that the layout adds to m1 moves R1's DC error by
* about 0.05 mV.
xca m1 t1g sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
xcb m1 VA sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Well DC path, well under 1 nS against 0.3 uS of the divider at fs
xpm m1 g1 VA m1 sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* R1 gate bias
* Replica diode from VA at 0.3 nA, an eighteenth of R1's width. At 0.07 nA a square its VSG
* leaves xrsk1 0.15 V at ss_cold, where VA is only 0.8 V. Its 8 nS to VA is small against the
* 0.68 uS of xcg at fs, which makes g1 follow the well.
xrep1 g1 g1 VA VA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsk1 g1 ngd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcg g1 m1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* Start-up pull on T1's gate
* A supply ramp can leave R1 off with T1's gate near VSS and VA at VDD. xsu then sees about
* 0.5 V and lifts T1's gate to VA; once the loop runs, po sits 0.1 V below VA and xsu is off.
xsu t1g po VA VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Filter pseudo-resistor, VD2 to VNG
* Its gate is a replica diode above VD2 at the trickle current, so R = UT/I tracks IBIAS. The
* filter feeds the output mirror only. The trim DAC mirrors VD2 directly, because a filter inside
* the bias loop is slowed by its positive feedback to about 1 ms near the set point. The pair is
* 4 um2 each, so that mismatch moves tau_f by about 10 %.
xrepf grf grf VD2 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpf1 VD2 grf VNG VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Filter capacitor
* 2.8 pF with the output units' gates gives tau_f of 0.26 ms at ff_hot
xcf VNG VSS sky130_fd_pr__cap_mim_m3_1 w=61.67 l=22.2

* Output mirror, M = 60
* 15 units against T2's 30 copy half of I2 into a one-unit pMOS diode, and 120 fingers of that
* unit feed XD
xon0 po VNG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon1 po VNG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon2 po VNG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon3 po VNG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon4 po VNG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon5 po VNG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon6 po VNG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon7 po VNG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon8 po VNG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon9 po VNG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon10 po VNG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon11 po VNG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon12 po VNG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon13 po VNG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon14 po VNG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo po po VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout XD po VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=4 nf=120 ad=17.4 as=17.4 pd=181 ps=181

* Output gate decoupling
* XD reaches po through xout's 40 fF of overlap, and po drives 27 uS of output, which loads XD with
* about 0.7 uS at fs; 5 pF on po cuts that to 0.15 uS
xcpo po VDD sky130_fd_pr__cap_mim_m3_1 w=112.61 l=22.2

* Trickle and replica currents
* One copy feeds about 0.3 nA through the filter's replica into VD2, which also starts the loop
* from zero current; another sets R1's replica sink through ngd. Both keep the diode's width,
* because a 0.42 um copy carries several times its W/L share.
xtrk grf IAGC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg ngd IAGC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xngd ngd ngd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends agc
