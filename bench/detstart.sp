amp_det power-up from zero

.include netlist/amp_det_peak.spice
.include netlist/amp_det.spice
.option num_threads=1
.param amp=0.086 tramp=50u ten=0.3m tend=1.3m
.csparam ten={ten}
.csparam tend={tend}
.csparam supply={vdd}

* Every source starts at zero, so that the transient starts from the all-zero operating point.
* The DC values are zero too, because ngspice takes a source's DC value for the operating point.
vdd vdd 0 dc 0 pwl(0 0 {tramp} {vdd})
vref vref_source 0 dc 0 pwl(0 0 {tramp} 0.08)
rref vref_source vref 10k
vpd pd_source 0 dc 0 pwl(0 0 {ten} 0 {ten+100n} {vdd})
rpd pd_source pd_en 1k

* 20 nA sink of the bias block, ramped with its own bench supply
vbench bench_supply 0 dc 0 pwl(0 0 {tramp} {vdd})
isink_ref bench_supply sink_gate dc 0 pwl(0 0 {tramp} 20n)
xm_sink_ref sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_sink idet sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Pierce gate behind its 3.2 pF source capacitance, its DC level ramped with the supply
bsig sig 0 v = 0.5*min(time/{tramp}, 1) + {amp*1.035}*sin(2*pi*107.874k*time)
csource sig xg 3.2p
rgate_dc xg gate_dc 1g
vgate_dc gate_dc 0 dc 0 pwl(0 0 {tramp} 0.5)

xdet xg vref pd_en amp_hi idet vdd 0 amp_det

* trim engine input: one kit inverter and 5 fF
xload amp_hi 0 0 vdd vdd amp_hi_b sky130_fd_sc_hd__inv_1
cload amp_hi 0 5f

.options method=trap
.tran 92.7n {tend} 0 92.7n

.control
save v(amp_hi) v(xdet.vm) v(xdet.vr)
echo "detstart: ramping every source from zero"
run

* AMP_HI at the end, with 86 mV on the gate, as a fraction of the supply
let settled = tend - 50u
let flag = -1
meas tran flag avg v(amp_hi) from=$&settled to=$&tend
let low = 1
meas tran low max v(amp_hi) from=50u to=$&ten
if flag < 0 or low > 0.5*supply
  echo "detstart: AMP_HI not low while disabled, or not measured"
  quit 1
end
let amp_hi_ratio = flag/supply
echo "amp_hi_ratio = $&amp_hi_ratio"
.endc
.end
