* squaring comparator

.subckt clk_sq XG CLK ICLK VDD VSS

* bias: ICLK diode (one unit of 20 nA) and a 5 nA nMOS reference for the starves
xpdiode ICLK ICLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpnb VNB ICLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnnb VNB VNB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference pseudo-resistor, one pMOS with its well and gate on the midpoint M
* A single device is odd-symmetric whatever its threshold, as long as bulk and gate follow
* (XG + REF)/2. A matched pair in series is not: saturated by the 80 mV swing, a few per cent
* of mismatch moves REF by several mV. L=0.25 gives Is of 1.3 to 2.7 nA over the corners.
xpr XG VG REF M sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* midpoint divider, top plates on M
* M carries about 21 fF to ground besides the divider (the estimates below), so the XG side is
* larger by that much: 7.9 um square is 123 fF against 98 fF. Each fF left over on M moves REF
* by about 0.14 mV at 80 mV.
xca M XG sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xcb M REF sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* DC path for M, some GOhm so that the divider still sets M at fs
xpm M VG REF M sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate return, a small diode so that VG settles near VSS
xngate VG VG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate coupling, about 0.5 pF against a few fF of stray on VG; bottom plate on M
xcgate VG M sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* reference capacitor, about 2 pF for a few mV of ripple
xcref REF VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* M estimates: n-well of xpr and xpm with its tap (15 um2, 19 um of edge at the kit's 0.09 fF/um2
* and 0.58 fF/um), bottom plate of xcgate (met3, 256 um2 and 64 um of edge), wire to the tap,
* xpm, xnsm and the three plates
cwell_m M VSS 11f
cplate_m M VSS 6f
cwire_m M VSS 4f

* power-on start of the reference
* The bootstrap holds VG - M and M - REF through GOhm paths, so from a cold start it takes
* milliseconds to find its bias. For the first 55 to 70 us after power-up PORB is high and
* ties VG to VSS and M and REF to XG. PORB then falls over 60 to 120 us (about 3 nA into
* 0.2 pF), slowly enough that the REF switch averages many cycles of XG before it opens.
xppor POR ICLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcpor POR VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xpporb PORB POR VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnporb PORB POR SPOR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnspor SPOR VNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcporb PORB VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xnsvg VG PORB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnsm M PORB XG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnsr REF PORB XG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Two half comparators
* Half A has XG on its mirror diode and rises on OUTA when XG goes above REF; half B swaps the
* gates and rises on OUTB when XG goes below REF. Each edge of CLK comes from the same rising
* transition of one half, so the slow and lopsided dynamics of a single 5-transistor stage (the
* mirror lag, the two rails of its output) cancel in the duty cycle. Only the input pair and
* the mirror of a half set its offset, and the offsets of the halves average. No stage follows
* the mirror because at these slope factors each mirror refers to the input 1.36 times its VT
* error, and the pMOS pair alone needs 32 um2 a device.

* half A tail, 3 x 3 units for about 24 nA with 36 um2 of matching area
* A tail that runs faster than the other half moves only one edge of CLK.
xpta00 TA01 ICLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpta01 TA02 ICLK TA01 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpta02 TAILA ICLK TA02 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpta10 TA11 ICLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpta11 TA12 ICLK TA11 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpta12 TAILA ICLK TA12 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpta20 TA21 ICLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpta21 TA22 ICLK TA21 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpta22 TAILA ICLK TA22 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* half A input pair, 32 um2 each, W/L=8 to keep 0.1 V across the tail at ss_cold
xpda DA XG TAILA TAILA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpoa OUTA REF TAILA TAILA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* half A mirror, 18 um2 each (its VT error refers to the input 1.36 times)
xnda DA DA VSS VSS sky130_fd_pr__nfet_01v8 w=4.25 l=4.25 ad=1.2325 as=1.2325 pd=9.08 ps=9.08
xnoa OUTA DA VSS VSS sky130_fd_pr__nfet_01v8 w=4.25 l=4.25 ad=1.2325 as=1.2325 pd=9.08 ps=9.08

* half A clamp, two diodes near 2 VGS, keeps the input pair saturated when OUTA is high
xnka1 OUTA OUTA KA VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnka2 KA KA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* half A tail balance
* TAILA follows the lower gate, so it moves only while XG is below REF. Its charge to VSS
* then comes out of the XG side before the rising edge, and its charge to XG out of the REF
* side before the falling edge. The 32 fF cap to XG matches the estimated well and wire.
xcta TAILA XG sky130_fd_pr__cap_mim_m3_1 w=4 l=4
cwell_taila TAILA VSS 30f

* half B tail, 3 x 3 units for about 24 nA with 36 um2 of matching area
* A tail that runs faster than the other half moves only one edge of CLK.
xptb00 TB01 ICLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptb01 TB02 ICLK TB01 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptb02 TAILB ICLK TB02 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptb10 TB11 ICLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptb11 TB12 ICLK TB11 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptb12 TAILB ICLK TB12 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptb20 TB21 ICLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptb21 TB22 ICLK TB21 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptb22 TAILB ICLK TB22 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* half B input pair, 32 um2 each, W/L=8 to keep 0.1 V across the tail at ss_cold
xpdb DB REF TAILB TAILB sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpob OUTB XG TAILB TAILB sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* half B mirror, 18 um2 each (its VT error refers to the input 1.36 times)
xndb DB DB VSS VSS sky130_fd_pr__nfet_01v8 w=4.25 l=4.25 ad=1.2325 as=1.2325 pd=9.08 ps=9.08
xnob OUTB DB VSS VSS sky130_fd_pr__nfet_01v8 w=4.25 l=4.25 ad=1.2325 as=1.2325 pd=9.08 ps=9.08

* half B clamp, two diodes near 2 VGS, keeps the input pair saturated when OUTB is high
xnkb1 OUTB OUTB KB VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnkb2 KB KB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* half B tail balance
* TAILB follows the lower gate, so it moves only while XG is below REF. Its charge to VSS
* then comes out of the XG side before the rising edge, and its charge to XG out of the REF
* side before the falling edge. The 32 fF cap to XG matches the estimated well and wire.
xctb TAILB XG sky130_fd_pr__cap_mim_m3_1 w=4 l=4
cwell_tailb TAILB VSS 30f

* latch: nMOS inputs on OUTA and OUTB, cross-coupled pMOS loads starved to 100 nA each
* PA falls when OUTA rises past about VGS and PB falls when OUTB does; neither state draws current.
xpsa SA ICLK VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpla PA PB SA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnia PA OUTA VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.6 ad=0.174 as=0.174 pd=1.78 ps=1.78
xpsb SB ICLK VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xplb PB PA SB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnib PB OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.6 ad=0.174 as=0.174 pd=1.78 ps=1.78

* output inverter on PA, starved to cap its crowbar current
* The two starves were sized together for equal rise and fall delays over the corners.
xpsc SC ICLK VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc CLK PA SC VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnc CLK PA SN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnsc SN VNB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* the same gate load on PB as on PA
xpdum VDD PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xndum VSS PB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimates
cwire_outa OUTA VSS 2f
cwire_outb OUTB VSS 2f
cwire_da DA VSS 2f
cwire_db DB VSS 2f
cwire_pa PA VSS 2f
cwire_pb PB VSS 2f
cwire_clk CLK VSS 3f
cwire_ref REF VSS 2f

.ends clk_sq
