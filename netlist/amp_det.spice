* amp_det amplitude detector

.subckt amp_det XG VREF PD_EN AMP_HI IDET VDD VSS

* enable inverter
* Every device that sits across the supply while disabled has L=1 or more, because at ff_hot
* a minimum-length device leaks nanoamperes.
xm_inv_p PDB PD_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_inv_n PDB PD_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias diode on IDET, switched by PD_EN
* Each 20 nA source is two long devices in series, so that it runs in moderate inversion and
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

* nMOS bias line, 20 nA into a 4/1 diode (5 nA per square)
xm_src_n_t NBS PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_src_n_b NB PB NBS VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_nb NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* level followers, 640 um2 each, wells on their sources
* VR - VM equals VREF because the two followers are matched and carry equal currents.
xm_fol_m VSS VSS VM VM sky130_fd_pr__pfet_01v8 w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
xc_vm VM VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xm_fol_r VSS VREF VR VR sky130_fd_pr__pfet_01v8 w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58

* coupling capacitor, about 8 pF against roughly 70 fF on N, bottom plate on XG
xc_couple N XG sky130_fd_pr__cap_mim_m3_1 w=63 l=63

* restore from VM to N, one pMOS with its well on MID and its gate coupled to MID
* A single device is odd-symmetric whatever its threshold, as long as its well and gate follow
* (VM + N)/2.
xm_pr VM G N MID sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58

* midpoint divider, top plates on MID
xc_mid_a MID VM sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc_mid_b MID N sky130_fd_pr__cap_mim_m3_1 w=7.92 l=7.92

* DC path for MID, off (gate on its drain) so that it leaks only pA and does not load the divider
xm_pm MID MID VM MID sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate coupling, about 0.5 pF against a few fF of stray on G
xc_gate G MID sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* G is leaked to VSS only through an off device; the one-shot sets it to VSS at enable
xm_gate_dc G VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* well of the restore device to substrate
c_well MID VSS 6f
* wire estimates
c_gate G VSS 2f
c_n N VSS 5f

* peak detector on IN, which is N in use and VR during the auto-zero
* VR is quiet, while VM carries some of the swing through the restore and the divider, and the
* peak detector runs near VR when the comparator decides.
* The N switch is a pMOS in a well on IN with an nMOS beside it. An nMOS alone passing the peak
* of N (near 0.97 V at ss_cold) was in weak inversion and left IN up to 12 mV under it. A pMOS
* alone is off at the low VM of the disabled state, so the gate load then lost IN and the
* difference between on and off grew to 20 fF.
xm_in_n IN FORCE N IN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_in_nn IN FORCEB N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_in_r IN FORCEB VR IN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpeak IN H H PB NB PD_EN VDD VSS amp_det_peak

* comparator, Y rises when H passes VR
xm_cmp_tail CMPT NB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm_cmp_h CMPD H CMPT VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_cmp_r Y VR CMPT VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_cmp_load CMPD CMPD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_cmp_out Y CMPD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* auxiliary pair, 60 nA against 100 nA in the main pair, carries the offset correction held on
* TRIM; its range of about 40 mV covers the offsets of the small pairs
xm_aux_tail AUXT NB VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm_aux_t Y TRIM AUXT VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_aux_d CMPD CMPD AUXT VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc_trim TRIM VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* auto-zero switch, Y onto TRIM while FORCE is high
* The switches are nMOS, because a pMOS barely conducts at these levels at ss_cold.
xm_az Y FORCE TRIM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* preset TRIM to the mirror's level during BOOST, because from VDD the auto-zero could not slew
* to balance in time at ss_cold
xm_trim_pre TRIM DA CMPD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* park Y high while disabled
xm_y_off Y PD_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_yb_off YB PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage
* A pMOS matched to the mirror load keeps the balance point of Y at the load's own VSG, so the
* second stage adds no systematic offset.
xm_gain YB Y VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_gain_load YB NB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* output NOR of YB and PDB
xm_nor_p1 NORM YB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_nor_p2 AMP_HI PDB NORM VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_nor_n1 AMP_HI YB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_nor_n2 AMP_HI PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimates
c_h H VSS 5f
c_y Y VSS 3f

* one-shot: two ramps start when PB comes up after PD_EN rises. BOOST lasts until DLYA passes
* about 0.5 V (some 35 us), FORCE until DLY passes the NOR's threshold (some 200 us).
xm_dlya_src DLYA PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_dlya DLYA VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xm_dlya_rst DLYA PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dly_src_1 DLYS1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dly_src_2 DLYS2 PB DLYS1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dly_src_3 DLYS3 PB DLYS2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dly_src_4 DLY PB DLYS3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_dly DLY VSS sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xm_dly_rst DLY PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* low-threshold inverter pair for BOOST, DAB low while DLYA is below about 0.5 V
xm_inva_p DA DLYA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_inva_n DA DLYA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_invb_p DAB DA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_invb_n DAB DA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* FORCE from a NOR of PDB and DLY with a high threshold
xm_fnor_p1 FNM DLY VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_fnor_p2 FNOR PDB FNM VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_fnor_n1 FNOR DLY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_fnor_n2 FNOR PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* two inverters square up FORCE
* The NOR follows the slow DLY ramp. With its edge alone both input switches sat half off for
* some 10 us, IN floated, and H was charged 40 mV above every peak.
xm_finv_p FORCEB FNOR VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_finv_n FORCEB FNOR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_fbuf_p FORCE FORCEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_fbuf_n FORCE FORCEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* low-threshold inverter pair on DLY, DDB high once DLY passes about 0.5 V
xm_inve_p DD DLY VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_inve_n DD DLY VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_invf_p DDB DD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_invf_n DDB DD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CLAMPNB, low while FORCE is high and DLY is below 0.5 V (BOOST and the settling after it)
xm_cl_p1 CLAMPNB FORCE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_cl_p2 CLAMPNB DD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_cl_n1 CLAMPNB FORCE CLN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_cl_n2 CLN DD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_cli_p CLAMPN CLAMPNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_cli_n CLAMPN CLAMPNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BOOST: about 200 nA more into VM, which carries Cc through the forced restore while it rises
* The switch is long because its leakage lands on VM for good.
xm_bst BST PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_bst_sw VM DAB BST VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* forced restore: N and MID to VM and G to VSS while CLAMPNB is low
* MID must be held too, because the gate coupling would otherwise drag it 0.24 V under VM and
* forward-bias the restore's junctions.
* The switch gates are pulled to VDD and afterwards discharged by diode-connected replicas of the
* switches, which a series switch keeps off meanwhile. The replica current falls as 1/t, so each
* node is let go over a few cycles instead of at one phase of XG. A sudden release left N, MID and
* G off by up to 15, 37 and 59 mV, because each clamp had held its node against part of the swing.
* The fading N clamp conducts more below VM than above it and holds N some 14 mV high at first,
* which fades over the next milliseconds.
xm_nsg_up NSG CLAMPNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_nsg_rep NSG NSG NSR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_nsg_sw NSR CLAMPNB VM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_nsg NSG VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xm_frc_n N NSG VM VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_frc_mid MID NSG VM VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_gsg_up GSG CLAMPNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_gsg_rep GSG GSG GSR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_gsg_sw GSR CLAMPNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_gsg GSG VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xm_frc_g G GSG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* H to VM while CLAMPN is high, so that afterwards the peak detector charges H up to its input
* and the auto-zero sees it as it works in use. A sink that let H follow the input in both
* directions took in an error that the peak detector does not have in use.
xm_frc_h H CLAMPN VM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimates
c_dly DLY VSS 3f
c_force FORCE VSS 3f
c_in IN VSS 5f
.ends amp_det
