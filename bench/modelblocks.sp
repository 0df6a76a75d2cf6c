* Model parameters from the blocks in place

.include bench/trim_circuit.spice

.option method=trap
.option num_threads=1
.option klu

.control
save v(xg) v(xd) v(vdd) v(detinfo) v(clk) v(amp_hi) i(vsup) i(vxdhold) v(xdut.vng) v(xdut.vd2)
let fs = 107.874k
let pi2 = 2 * pi

* Loop variables in the first plot, so that every analysis sees them
let xg0 = 0
let vng0 = 0
let detector_wanted = 1
let vd2_quiet = 0
let xd0 = 0
let idd0 = 0
let value = 0
let k = 0
let n = 0
let ioff = 0
let early = 0
let late = 0
let decay = 0
let from = 0
let to = 0
let xg_dc = 0
let vdd_value = 0
let vhalf = 0
let clk_high = 0
let gate_top = 0
let gate_bottom = 0
let duty = 0
let gate_amp = 0
let wrong = -1
let wake = 0
let rise = -1
let before_edge = 0
let trip = 0
let tau_f = 0
let amp_value = 0
let vd2 = 0
let ripple = 0
let vd2_max = 0
let vd2_min = 0
let vng = 0
let amp = 0
let iout = 0

* Start-up operating point with the gate quiet
op
let xg0 = v(xg)
let xd0 = v(xd)
let vng0 = v(xdut.vng)
let detector_wanted = v(detinfo)
let vdd_value = v(vdd)
let vd2_quiet = v(xdut.vd2)
echo "start_vd2_v = $&vd2_quiet"
let idd0 = -i(vsup)
echo "start_xg_v = $&xg0"
echo "start_xd_v = $&xd0"
echo "start_idd_a = $&idd0"

* Detector supply current at its operating point
alterparam pden=1
reset
op
let value = -i(vsup) - idd0
echo "det_supply_a = $&value"
alterparam pden=0
reset

* Core's current against its gate level: the output mirror held off, the motional branch open,
* a bench current into the drain
alter r.xres.rm = 1e15
alter rhold = 1
alter vhold dc = 0
let k = 0
while k < 10
  let value = 0.04u * 1.6 ^ k
  alter icore dc = $&value
  op
  let xg_dc = v(xg)
  echo "gate_$&k = $&value $&xg_dc"
  let k = k + 1
end
alter icore dc = 0

* Core's Rn and X at fs with the output mirror on, its filter node held at nine levels about
* its quiet one; the current follows from the gate level above
let k = 0
while k < 9
  let value = vng0 - 0.13 + k * 0.02
  alter vhold dc = $&value
  op
  let xg_dc = v(xg)
  ac lin 1 $&fs $&fs
  let zin = v(xg) - v(xd)
  let rn = -real(zin)
  let xc = imag(zin)
  echo "core_$&k = $&xg_dc $&rn $&xc"
  let k = k + 1
end
alter rhold = 1e15

* Detector and comparator, unless the bench asks for the envelope alone: the enable rises at 20 us on a gate at 72 mV, the drain held, and
* from 1.1 ms the amplitude rises by 20 V/s until AMP_HI trips
if detector_wanted = 0
  echo "modelblocks: the detector and the comparator are not simulated"
  quit 0
end
alterparam code = 16
alterparam xgdc = $&xg0
alterparam amp1 = 72m
alterparam stair = 10m
alterparam slope = 20
alterparam tramp = 1.1m
alterparam ten = 20u
reset
alter r.xres.rm = 1e15
alter rxdhold = 1
alter vxdhold dc = $&xd0
alter rdrive = 10k
alter rpden = 1e15
alter ren = 1k
tran 0.25u 2m 0 0.25u
let vhalf = vdd_value / 2
meas tran clk_high avg v(clk) from=0.7m to=1.1m
meas tran gate_top max v(xg) from=0.7m to=1.1m
meas tran gate_bottom min v(xg) from=0.7m to=1.1m
let duty = clk_high / vdd_value
let gate_amp = (gate_top - gate_bottom) / 2
echo "clk_duty = $&duty $&gate_amp"
let wrong = -1
meas tran wrong when v(amp_hi)=$&vhalf fall=last from=20u to=1.1m
let wake = 0
if wrong > 0
  let wake = wrong - 20u
end
echo "det_wake_s = $&wake"
if wrong > 1.05m
  echo "modelblocks: AMP_HI was still wrong at $&wrong s, too close to the ramp"
  quit 1
end
let rise = -1
meas tran rise when v(amp_hi)=$&vhalf rise=1 td=1.1m
if rise < 0
  echo "modelblocks: AMP_HI did not rise on the ramp"
  quit 1
end
let before_edge = rise - 1 / fs
meas tran gate_top max v(xg) from=$&before_edge to=$&rise
meas tran gate_bottom min v(xg) from=$&before_edge to=$&rise
let trip = (gate_top - gate_bottom) / 2
echo "det_trip_v = $&trip"
.endc
.end
