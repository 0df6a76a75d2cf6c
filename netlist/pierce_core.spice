* Pierce core

.subckt pierce_core XG XD IRB VDD VSS

* Gain device
* deep weak inversion at 1 uA start-up (IC about 0.1), Cgg 35 fF
xmn1 XD XG VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=12.6 ps=21.2

* Load capacitors
* 22.2 um square is 1.0 pF at 2 fF/um2 with the kit's edge growth
xc1 XG VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc2 XD VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* Feedback pseudo-resistor
* One-sided on purpose: an nMOS shifts the drain's mean up by about 0.2 V at a 0.3 V drain
* swing, which keeps MN1 saturated at the valley. A pMOS here would push the valley below VSS.
xrb XD vgrb XG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Rb gate bias
* IRB is pulled out of the diode; the mirror feeds a two-diode stack whose lower diode sits near
* MN1's VGS and whose upper one is Rb's replica at 95 times Rb's W/L, so Rb conducts ~26 pA (1 GOhm)
xpd IRB IRB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpm vgrb IRB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnt vgrb vgrb vmid VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MN1's current density at 0.38 uA, scaled to 2.5 nA
xnb vmid vmid VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.6 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Wire loads come from the extraction of layout/pierce_core.tcl, which the sign-off simulates
* in place of this schematic

.ends pierce_core
