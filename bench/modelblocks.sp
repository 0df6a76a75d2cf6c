* Model parameters from the blocks in place

.include bench/trim_circuit.spice

.option method=trap
.option num_threads=1
.option klu

.control
save v(xg) v(xd) v(vdd) v(clk) v(amp_hi) i(vsup) i(vxdhold) v(xdut.vng) v(xdut.vd2)
let fs = 107.874k
let pi2 = 2 * pi

* Loop variables in the first plot, so that every analysis sees them
let xg0 = 0
let vd2_quiet = 0
let xd0 = 0
let idd0 = 0
let value = 0
let k = 0
let n = 0
let ioff = 0
let core_ua = vector(8)
let core_ua[0] = 0.1
let core_ua[1] = 0.2
let core_ua[2] = 0.35
let core_ua[3] = 0.5
let core_ua[4] = 0.7
let core_ua[5] = 1.0
let core_ua[6] = 1.4
let core_ua[7] = 2.0
let codes = vector(5)
let codes[0] = 0
let codes[1] = 8
let codes[2] = 16
let codes[3] = 24
let codes[4] = 31
let stairs = vector(6)
let stairs[0] = 40m
let stairs[1] = 60m
let stairs[2] = 75m
let stairs[3] = 90m
let stairs[4] = 105m
let stairs[5] = 120m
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

* Core alone against its current: output mirror off, motional branch open, a bench current
* into the drain
alter r.xres.rm = 1e15
alter rhold = 1
alter vhold dc = 0
let k = 0
while k < 8
  let value = core_ua[$&k] * 1e-6
  alter icore dc = $&value
  op
  let xg_dc = v(xg)
  ac lin 1 $&fs $&fs
  let zin = v(xg) - v(xd)
  let rn = -real(zin)
  let xc = imag(zin)
  echo "core_$&k = $&value $&xg_dc $&rn $&xc"
  let k = k + 1
end

* Detector and comparator: the enable rises at 20 us on a gate at 72 mV, the drain held, and
* from 1.2 ms the amplitude rises by 15 V/s until AMP_HI trips
alterparam code = 16
alterparam xgdc = $&xg0
alterparam amp1 = 72m
alterparam stair = 10m
alterparam slope = 15
alterparam tramp = 1.2m
alterparam ten = 20u
reset
alter r.xres.rm = 1e15
alter rxdhold = 1
alter vxdhold dc = $&xd0
alter rdrive = 10k
alter rpden = 1e15
alter ren = 1k
tran 0.25u 2.4m 0 0.25u
let vhalf = vdd_value / 2
meas tran clk_high avg v(clk) from=0.7m to=1.2m
meas tran gate_top max v(xg) from=0.7m to=1.2m
meas tran gate_bottom min v(xg) from=0.7m to=1.2m
let duty = clk_high / vdd_value
let gate_amp = (gate_top - gate_bottom) / 2
echo "clk_duty = $&duty $&gate_amp"
let wrong = -1
meas tran wrong when v(amp_hi)=$&vhalf fall=last from=20u to=1.2m
let wake = 0
if wrong > 0
  let wake = wrong - 20u
end
echo "det_wake_s = $&wake"
let rise = -1
meas tran rise when v(amp_hi)=$&vhalf rise=1 td=1.2m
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
