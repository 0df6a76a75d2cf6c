amp_det wake on a running gate, off current and gate load

.include netlist/amp_det_peak.spice
.include netlist/amp_det.spice
.option num_threads=1
.param amp=0.086 ten=0.2m tend=1.6m
.csparam amp={amp}
.csparam ten={ten}
.csparam tend={tend}
.csparam supply={vdd}

* supply and trim reference
vdd vdd 0 {vdd}
vref vref_source 0 0.08
rref vref_source vref 10k

* enable from a CMOS driver, rising at ten with a 100 ns edge
vpd pd_source 0 pwl(0 0 {ten} 0 {ten+100n} {vdd})
rpd pd_source pd_en 1k

* 20 nA sink of the bias block, a mirror fed from its own bench supply
vbench bench_supply 0 {vdd}
isink_ref bench_supply sink_gate 20n
xm_sink_ref sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_sink idet sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Pierce gate behind its 3.2 pF source capacitance
* The source is 3.5 % above amp, which the detector's load takes off at the gate.
vsig sig 0 dc 0.5 sin(0.5 {amp*1.035} 107.874k)
csource sig xg 3.2p
rgate_dc xg gate_dc 1g
vgate_dc gate_dc 0 0.5

* ammeter for the gate load
vxg xg xg_pin 0
xdet xg_pin vref pd_en amp_hi idet vdd 0 amp_det

* trim engine input: one kit inverter and 5 fF
xload amp_hi 0 0 vdd vdd amp_hi_b sky130_fd_sc_hd__inv_1
cload amp_hi 0 5f

.options method=trap
.tran 92.7n {tend} 0 92.7n

.control
save v(xg) v(amp_hi) i(vdd) i(vxg)
echo "detwake: enabling on a running gate"
run

* gate amplitude over the last ten cycles
let cycle = 1/107.874k
let window = tend - 10*cycle
let top = -1
let bottom = -1
meas tran top max v(xg) from=$&window to=$&tend
meas tran bottom min v(xg) from=$&window to=$&tend
if top < 0 or bottom < 0
  echo "detwake: gate amplitude not measured"
  quit 1
end
let xg_amp_mv = (top - bottom)/2*1000
echo "xg_amp_mv = $&xg_amp_mv"

* supply current while disabled, from the transient
let draw = 1
meas tran draw avg i(vdd) from=50u to=$&ten
if draw > 0
  echo "detwake: supply current not measured"
  quit 1
end
let off_na = -draw*1e9
echo "off_na = $&off_na"

* Take the last time AMP_HI was on the wrong side. It must then stay right for the last 0.4 ms.
let flag = v(amp_hi)
let times = time
let level = supply/2
let wanted = 0
if amp > 0.08
  let wanted = 1
end
let last_wrong = ten
let k = 0
let count = length(times)
while k < count
  if times[k] > ten
    if (flag[k] > level and wanted < 0.5) or (flag[k] < level and wanted > 0.5)
      let last_wrong = times[k]
    end
  end
  let k = k + 1
end
if last_wrong > tend - 0.4m
  echo "detwake: AMP_HI still wrong 0.4 ms before the end"
end
let wake_ms = (last_wrong - ten)*1000
echo "wake_ms = $&wake_ms"

* load capacitance on the gate, off and on, from the charge taken over ten whole cycles
let slope = deriv(v(xg))
let product = i(vxg)*slope
let square = slope*slope
let off_start = ten - 10*cycle
let charge_off = 0
let norm_off = 0
let charge_on = 0
let norm_on = 0
meas tran charge_off integ product from=$&off_start to=$&ten
meas tran norm_off integ square from=$&off_start to=$&ten
meas tran charge_on integ product from=$&window to=$&tend
meas tran norm_on integ square from=$&window to=$&tend
if norm_off <= 0 or norm_on <= 0
  echo "detwake: gate load not measured"
  quit 1
end
let xg_load_off_ff = charge_off/norm_off*1e15
let xg_load_on_ff = charge_on/norm_on*1e15
let xg_load_diff_ff = abs(xg_load_on_ff - xg_load_off_ff)
echo "xg_load_off_ff = $&xg_load_off_ff"
echo "xg_load_on_ff = $&xg_load_on_ff"
echo "xg_load_diff_ff = $&xg_load_diff_ff"
.endc
.end
