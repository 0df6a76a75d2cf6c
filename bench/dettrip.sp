amp_det trip amplitude on a rising gate amplitude

.include netlist/amp_det_peak.spice
.include netlist/amp_det.spice
.option num_threads=1
.param start=0.072 slope=10 ten=20u tstart=1.2m tend=3.2m
.csparam tstart={tstart}

* supply and trim inputs
vdd vdd 0 {vdd}
vref vref_source 0 0.08
rref vref_source vref 10k

* enable from a CMOS driver with a 100 ns edge, so that the auto-zero runs
vpd pd_source 0 pwl(0 0 {ten} 0 {ten+100n} {vdd})
rpd pd_source pd_en 1k
* 20 nA sink of the bias block, a mirror fed from its own bench supply
vbench bench_supply 0 {vdd}
isink_ref bench_supply sink_gate 20n
xm_sink_ref sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_sink idet sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Pierce gate behind its 3.2 pF source capacitance, amplitude held, then rising by slope V/s
bsig sig 0 v = 0.5 + ({start} + {slope}*max(time - {tstart}, 0))*sin(2*pi*107.874k*time)
csource sig xg 3.2p
rgate_dc xg gate_dc 1g
vgate_dc gate_dc 0 0.5

xdet xg vref pd_en amp_hi idet vdd 0 amp_det

* trim engine input: one kit inverter and 5 fF
xload amp_hi 0 0 vdd vdd amp_hi_b sky130_fd_sc_hd__inv_1
cload amp_hi 0 5f

.options method=trap
.tran 92.7n {tend} 0 92.7n

.control
save v(xg) v(amp_hi) i(vdd)
echo "dettrip: ramping the gate amplitude"
run

* AMP_HI must be low from the end of the wake to the ramp, and rise on it
let before = -1
meas tran before max v(amp_hi) from=1m to=$&tstart
let rise = -1
meas tran rise when v(amp_hi)=0.9 rise=1 td=1m
if before < 0 or before > 0.9 or rise < 0
  echo "dettrip: AMP_HI did not rise from low on the ramp"
  quit 1
end

* gate amplitude over the cycle before the edge
let before_edge = rise - 1/107.874k
let top = -1
let bottom = -1
meas tran top max v(xg) from=$&before_edge to=$&rise
meas tran bottom min v(xg) from=$&before_edge to=$&rise
if top < 0 or bottom < 0
  echo "dettrip: gate amplitude not measured"
  quit 1
end
let trip_mv = (top - bottom)/2*1000
let trip_err_mv = trip_mv - 80
echo "dettrip: AMP_HI rose at $&rise s"
echo "trip_mv = $&trip_mv"
echo "trip_err_mv = $&trip_err_mv"

* supply current while tracking, before the ramp
let draw = 1
meas tran draw avg i(vdd) from=1m to=$&tstart
let idd_on_ua = -draw*1e6
echo "idd_on_ua = $&idd_on_ua"
.endc
.end
