amp_det restore pseudo-resistor DC error

.include netlist/amp_det_peak.spice
.include netlist/amp_det.spice
.option num_threads=1

* supply and trim inputs, the detector enabled at 20 us as in use, so that the one-shot sets
* the restore up
vdd vdd 0 {vdd}
vpd pd_source 0 pwl(0 0 20u 0 20.1u {vdd})
rpd pd_source pd_en 1k
vref vref_source 0 0.08
rref vref_source vref 10k

* 20 nA sink of the bias block, a mirror fed from its own bench supply
vbench bench_supply 0 {vdd}
isink_ref bench_supply sink_gate 20n
xm_sink_ref sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_sink idet sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 80 mV sine behind the 3.2 pF source capacitance of the gate
vsig sig 0 dc 0.5 sin(0.5 0.08 107.874k)
csource sig xg 3.2p
rgate_dc xg gate_dc 1g
vgate_dc gate_dc 0 0.5

xdet xg vref pd_en amp_hi idet vdd 0 amp_det

.options method=trap
.tran 92.7n 3m 0 92.7n

.control
save v(xdet.n) v(xdet.vm)
echo "detrestore: running 3 ms"
run
let level_n = -10
let level_vm = -10
let early_n = -10
meas tran level_n avg v(xdet.n) from=2.5m to=3m
meas tran level_vm avg v(xdet.vm) from=2.5m to=3m
meas tran early_n avg v(xdet.n) from=2m to=2.5m
if level_n < -1 or level_vm < -1 or early_n < -1
  echo "detrestore: measurement failed"
  quit 1
end
let dcerr_mv = (level_n - level_vm)*1000
let drift_mv = (level_n - early_n)*1000
echo "dcerr_mv = $&dcerr_mv"
echo "drift_mv = $&drift_mv"
.endc
.end
