* Regulator law in place for the model

.include bench/front_circuit.spice

.option method=trap
.option num_threads=1
.option klu

.control
save v(xdut.vd2) v(xdut.vng) i(vxdhold)
let pi2 = 2 * pi

* Loop variables in the first plot, so that every analysis sees them
let k = 0
let value = 0
let code_value = 0
let vng = 0
let vng_top = 0
let vd2 = 0
let level = 0
let f_filter = 0
let tau_f = 0
let ioff = 0
let iout = 0
let first = 0
let second = 0
let third = 0
let from = 0
let to = 0
let amp_value = 0
let codes = vector(5)
let codes[0] = 0
let codes[1] = 8
let codes[2] = 16
let codes[3] = 24
let codes[4] = 31
let stairs = vector(3)
let stairs[0] = 55m
let stairs[1] = 80m
let stairs[2] = 105m
let stair = 2.5m

* Quiet filter node at each code
let k = 0
while k < 5
  let code_value = codes[$&k]
  alterparam code = $&code_value
  reset
  op
  let vng = v(xdut.vng)
  let vd2 = v(xdut.vd2)
  if k = 0
    let vng_top = vng
  end
  echo "quiet_$&k = $&code_value $&vng $&vd2"
  let k = k + 1
end

* Filter pole between VD2 and VNG at the reset code
alterparam code = 16
reset
op
ac dec 40 10 100k
let filter_gain = mag(v(xdut.vng) / v(xdut.vd2))
meas ac f_filter when filter_gain=0.7071 fall=1
let tau_f = 1 / (pi2 * f_filter)
echo "tau_f_s = $&tau_f"

* Filter node against gate amplitude at the reset code, one stair an amplitude. Its slow
* settling is extrapolated from three windows at each stair's end.
let amp_value = stairs[0]
alterparam amp1 = $&amp_value
let amp_value = stairs[1]
alterparam amp2 = $&amp_value
let amp_value = stairs[2]
alterparam amp3 = $&amp_value
alterparam amp4 = $&amp_value
alterparam stair = $&stair
reset
tran 0.5u 7.5m 0 0.5u
let k = 0
while k < 3
  let to = (k + 1) * stair
  let from = to - 0.9m
  let to = from + 0.3m
  meas tran first avg v(xdut.vng) from=$&from to=$&to
  let from = to
  let to = from + 0.3m
  meas tran second avg v(xdut.vng) from=$&from to=$&to
  let from = to
  let to = from + 0.3m
  meas tran third avg v(xdut.vng) from=$&from to=$&to
  let amp_value = stairs[$&k]
  echo "stair_$&k = $&amp_value $&first $&second $&third"
  let k = k + 1
end

* Output mirror's current against the filter node, gate quiet, drain held, from the mirror off
* and then in 11 steps of 20 mV up to 20 mV above the quiet level of code 0
alterparam amp1 = 0
alterparam amp2 = 0
alterparam amp3 = 0
alterparam amp4 = 0
reset
alter rhold = 1
let k = 0
while k < 12
  let level = vng_top + 0.02 - (11 - k) * 0.02
  if k = 0
    let level = 0
  end
  alter vhold dc = $&level
  op
  let iout = i(vxdhold)
  echo "mirror_$&k = $&level $&iout"
  let k = k + 1
end
.endc
.end
