* amp_det peak detector

* FB is the OTA's feedback input. amp_det ties it to HOLD, and the loop bench breaks the loop there.
.subckt amp_det_peak IN FB HOLD PB NB EN VDD VSS

* input pair, small: the input loads N, and the offset is nulled at enable
* L is 1 so that the gate capacitance that comes and goes with PD_EN stays under 10 fF.
xm_in O IN TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_fb LOAD FB TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail, about 1.6 uA from NB, for a fast top-up near each peak
xm_tail TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58

* mirror load
xm_load LOAD LOAD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_load_out O LOAD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* charge device, limited to about 60 nA by a source from PB
xm_lim CL PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_charge HOLD O CL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold off the charge device while EN is low
xm_off O EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bleed of about 0.13 nA, a long narrow copy of the bias diode
* L is 16, not 20: at ss and 0 C the kit's nfet of W=0.42 and L=20 evaluates to NaN with zero
* drain-source voltage, which stops any operating point that starts with HOLD at VSS.
* A stack of two L=20 devices, for less current, also stopped the disabled operating point
* at ss_cold.
xm_bleed HOLD NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold capacitor, 2 pF
xc_hold HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* wire estimates
c_o O VSS 1f
c_load LOAD VSS 2f
c_cl CL VSS 2f
.ends amp_det_peak
