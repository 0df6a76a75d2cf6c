* amp_det peak detector

* FB is the OTA's feedback input. amp_det ties it to HOLD, and the loop bench breaks the loop there.
.subckt amp_det_peak IN FB HOLD NB PD_EN PDB VDD VSS

* input pair, kept small: its gate loads N and its drain sets the OTA's speed near each peak
xm_in O IN TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_fb LOAD FB TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, ten times the bias diode (200 nA) for a fast top-up near the peak
xm_tail TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* mirror load, 16 um2 each for offset, L=4 so that O keeps a pole above the loop's crossover
xm_load LOAD LOAD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_load_out O LOAD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* charge device, small so that its gate keeps the OTA output pole high
xm_charge HOLD O VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold off the charge device while disabled
xm_off O PD_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bleed of about 0.1 nA, a long narrow copy of the bias diode
xm_bleed HOLD NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold capacitor, 2 pF
xc_hold HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* wire estimates
c_o O VSS 2f
c_load LOAD VSS 2f
.ends amp_det_peak
