* amp_det amplitude detector

.subckt amp_det XG VREF PD_EN AMP_HI IDET VDD VSS

* enable inverter
* Every device that sits across the supply while disabled has L=1 or more, because at ff_hot
* a minimum-length device leaks nanoamperes.
xm_inv_p PDB PD_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_inv_n PDB PD_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias diode on IDET, switched by PD_EN
* Each current source is two long devices in series, so that it runs in moderate inversion and
* its threshold error moves its current little.
xm_bias_t PBS PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_bias_b PB PB PBS VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_bias_sw PB PD_EN IDET VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_bias_off PB PD_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* follower currents, 20 nA each
xm_src_m_t VMS PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_src_m_b VM PB VMS VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_src_r_t VRS PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_src_r_b VR PB VRS VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nMOS bias line
xm_src_n_t NBS PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_src_n_b NB PB NBS VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_nb NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* level followers, 640 um2 each, wells on their sources
* VR - VM equals VREF because the two followers are matched and carry equal currents.
xm_fol_m VSS VSS VM VM sky130_fd_pr__pfet_01v8 w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
xc_vm VM VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xm_fol_r VSS VREF VR VR sky130_fd_pr__pfet_01v8 w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58

* coupling capacitor, about 8 pF against roughly 0.1 pF on N, bottom plate on XG
xc_couple N XG sky130_fd_pr__cap_mim_m3_1 w=63 l=63

* restore from VM to N, one pMOS with its well on MID and its gate coupled to MID
* A single device is odd-symmetric whatever its threshold, as long as its well and gate follow
* (VM + N)/2. A W/L of 1.5 at L=1 drew more than the follower's 20 nA and pulled VM down.
xm_pr VM G N MID sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58

* midpoint divider, top plates on MID
* The N side is larger to balance the stray on MID (well, gate coupling), sized so that the
* restore's DC error is centred over tt, ss_cold and ff_hot.
xc_mid_a MID VM sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc_mid_b MID N sky130_fd_pr__cap_mim_m3_1 w=7.35 l=7.35

* DC path for MID, off (gate on its drain) so that it leaks only pA and does not load the divider
xm_pm MID MID VM MID sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate coupling, about 0.5 pF against a few fF of stray on G
xc_gate G MID sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* G is leaked to VSS only through an off device. A sink biased from NB, tried for a faster
* return after enable, moved N by +2 mV at ss_cold and -2 mV at ff_hot.
xm_gate_dc G VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* well of the restore device to substrate
c_well MID VSS 6f
* wire estimates
c_gate G VSS 2f
c_n N VSS 5f

* peak detector on N
xpeak N H H NB PD_EN PDB VDD VSS amp_det_peak

* comparator, Y rises when H passes VR, pairs of 128 um2
xm_cmp_h CMPD H CMPT VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_cmp_r Y VR CMPT VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_cmp_tail CMPT NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_cmp_load CMPD CMPD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_cmp_out Y CMPD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Y is parked high while disabled, because a Y held low gives the mirror a path through both
* input devices into the pull-down even with the tail off.
xm_y_off Y PD_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_yb_off YB PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage
* A pMOS matched to the mirror load keeps the balance point of Y at the load's own VSG, so the
* second stage adds no systematic offset.
xm_gain YB Y VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_gain_load YB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output NOR of YB and PDB
xm_nor_p1 NORM YB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_nor_p2 AMP_HI PDB NORM VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_nor_n1 AMP_HI YB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_nor_n2 AMP_HI PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimates
c_h H VSS 5f
c_vr VR VSS 5f
.ends amp_det
