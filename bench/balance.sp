* Gate amplitude by envelope balance from a predicted start

.param code=16 cp=2p ibias=20n vref=80m pden=0 dvdd=0
.param slope=-40 sva=0.17
.include bench/harness.spice
.include bench/resonator.spice
.include bench/start.spice

* Predicted gate amplitude, from the start law unless the point sets it
* The law gives the osc deck's start through Cp + 1.2 pF, which reaches the same motional current.
.param astart={start_law*(cp+1.2p)/(cp+2.25p)}

* Motional current for a gate amplitude of astart. The gate sees the motional current through
* about Cp + 2.25 pF at the balance (tt, Cp 2 pF); the deck corrects the rest in its first move.
.param ampere_per_volt={6.78e5*(cp+2.25p)}
xres XG XD resonator cp={cp} istart={ampere_per_volt*astart}

* Filter bypass, 3 MOhm beside the filter's pseudo-resistor
* Ties VNG to VD2 with about 9 us in place of tau_f while the deck settles the macro, and is
* opened (1e15 Ohm) before every window. Both paths carry no current once VNG sits at VD2's
* mean, so the regulated level is the same with and without it.
rbypass xdut.vd2 xdut.vng 3meg

* Hold of VA, open (1e15 Ohm) but during each move
* VA settles slowly after a move, because the regulator's bias loop is a positive feedback loop
* whose gain approaches one near the set point, and its 6 pF are its dominant pole. The deck
* holds VA through 1 MOhm (6 us) at its level from before the move plus sva times the move in
* ln of the gate amplitude. 1 MOhm leaves VA's ripple at fs within 3 %.
vhold hold 0 dc 1
rhold hold xdut.va 1e15

* The start, the hint and the point as node voltages, for the control section
vlaw law 0 {astart}
vslope slopeinfo 0 {slope}
vsva svainfo 0 {sva}
vcp cpinfo 0 {cp*1e12}
vcode codeinfo 0 {code}
vvdd vddinfo 0 {vdd}
btemp tempinfo 0 v=temper

.option method=trap
.option num_threads=1
* KLU solves the extracted macro about a third faster than the default sparse solver, with the
* same figures to the tolerance
.option klu

* The envelope moves by 1e-5 of its amplitude in a cycle, so the growth needs a tighter
* tolerance than the default. reltol=1e-4 still reads the growth about 1 /s low near the balance,
* which puts the balance 2.5 to 5 % below the one at 1e-5, while 1e-5 costs 1.5 to 2 times as
* much CPU (doc/failures.md).
.option reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(xg) v(clk) v(xres.m1) v(xres.m2) v(xdut.va) v(xdut.vng) v(law) v(slopeinfo) v(svainfo) v(cpinfo) v(codeinfo) v(vddinfo) v(tempinfo)

* Timing, in seconds
let period = 1 / 107.874e3
let omega = 2 * pi * 107.874e3
let rm = 1.1e6
let lm = 52.2e3
let move = 50u
let first_hold = 0.35m
let va_hold = 60u
let later_hold = 0.2m
let hold_per_step = 1.5m
let gap = 2 * period
let window_length = 0.4m
let block_length = 4 * period
let blocks = 10
let block_levels = vector(blocks) * 0
let block_times = vector(blocks) * 0
let most_windows = 6

* Steering
* The gate's amplitude follows the motional current's to about the power 1.3, because the
* regulator lowers the core's current as the amplitude rises, and the gate amplitude at a given
* motional current rises as that current falls. Each move after a window aims 1.5 % past the
* zero that it predicts, so that the next window lies on the other side of the balance.
let exponent = 1.3
let margin = 0.015
let first_reach = 0.12
let reach = 0.06

let window_start = vector(most_windows) * 0
let gates = vector(most_windows) * 0
let rates = vector(most_windows) * 0
let levels = vector(most_windows) * 0
let windows = 0
let now = 0
let gate = 0
let level = 0
let rate = 0
let step = 0
let factor = 1
let resistance = 0
let bracketed = 0

* Settle with the filter bypassed, sampling the gate amplitude and VA three times
* The macro still creeps towards its balance state with about 150 us here, so the first move
* aims from the limits of the three samples (Aitken's extrapolation) rather than from the last.
let samples = vector(3)
let sample_gates = vector(3) * 0
let sample_levels = vector(3) * 0
let samples[0] = 0.13m
let samples[1] = 0.24m
let samples[2] = first_hold
let sample = 0
while sample < 3
  let now = samples[$&sample]
  stop when time = $&now
  if sample = 0
    tran 92.7n 6m 0 92.7n
  else
    resume
  end
  let from = now - 3 * period
  let sine = v(xg) * sin(omega * time)
  let cosine = v(xg) * cos(omega * time)
  let gate_sine = 0
  let gate_cosine = 0
  meas tran gate_sine integ sine from=$&from to=$&now
  meas tran gate_cosine integ cosine from=$&from to=$&now
  let sample_gates[$&sample] = 2 * sqrt(gate_sine^2 + gate_cosine^2) / (3 * period)
  let level = 0
  meas tran level avg v(xdut.va) from=$&from to=$&now
  let sample_levels[$&sample] = level
  let sample = sample + 1
end
let astart = v(law)[0]
let hint = v(slopeinfo)[0]
let sensitivity = v(svainfo)[0]
if hint >= 0
  echo "balance: the slope hint must be negative, not $&hint /s"
  quit 1
end
if sample_gates[0] <= 0 or sample_levels[0] <= 0
  echo "balance: no gate signal or VA level in the first settling"
  quit 1
end

* Limits of the samples, kept only for a steady approach
let first_gate = sample_gates[2]
let change = sample_gates[2] - sample_gates[1]
let earlier = sample_gates[1] - sample_gates[0]
if change * earlier > 0 and abs(change) < 0.9 * abs(earlier)
  let first_gate = sample_gates[2] + change * change / (earlier - change)
end
let first_level = sample_levels[2]
let change = sample_levels[2] - sample_levels[1]
let earlier = sample_levels[1] - sample_levels[0]
if change * earlier > 0 and abs(change) < 0.9 * abs(earlier)
  let first_level = sample_levels[2] + change * change / (earlier - change)
end
echo "balance: gate $&sample_gates V and VA $&sample_levels V in the first settling, limits $&first_gate V and $&first_level V"

let pass = 0
while pass <= most_windows
  if pass > 0
    * Window
    let index = pass - 1
    let window_start[$&index] = now + gap
    let now = window_start[$&index] + window_length
    stop when time = $&now
    resume

    * Growth of the motional current (the voltage across Lm), for the steering only: a line
    * fitted to the logarithm of its fundamental over blocks of four cycles, as the post fits it
    * cycle by cycle. A peak-to-peak reading at about 150 points a cycle errs by 2e-4, which is
    * 0.5 /s over a window.
    let motional = v(xres.m1) - v(xres.m2)
    let sine = motional * sin(omega * time)
    let cosine = motional * cos(omega * time)
    let block = 0
    while block < blocks
      let from = window_start[$&index] + block * block_length
      let to = from + block_length
      let motional_sine = 0
      let motional_cosine = 0
      meas tran motional_sine integ sine from=$&from to=$&to
      meas tran motional_cosine integ cosine from=$&from to=$&to
      let block_levels[$&block] = ln(sqrt(motional_sine^2 + motional_cosine^2) + 1e-30)
      let block_times[$&block] = from + block_length / 2
      let block = block + 1
    end
    if block_levels[0] < -60
      echo "balance: no motional current in window $&pass"
      quit 1
    end
    let centred = block_times - mean(block_times)
    let rate = mean(centred * (block_levels - mean(block_levels))) / mean(centred * centred)

    * Gate amplitude from the fundamental of the last three cycles, and VA's mean over them
    let from = now - 3 * period
    let sine = v(xg) * sin(omega * time)
    let cosine = v(xg) * cos(omega * time)
    let gate_sine = 0
    let gate_cosine = 0
    meas tran gate_sine integ sine from=$&from to=$&now
    meas tran gate_cosine integ cosine from=$&from to=$&now
    let gate = 2 * sqrt(gate_sine^2 + gate_cosine^2) / (3 * period)
    if gate <= 0
      echo "balance: no gate signal at $&now s"
      quit 1
    end
    let level = 0
    meas tran level avg v(xdut.va) from=$&from to=$&now
    if level <= 0
      echo "balance: no VA level at $&now s"
      quit 1
    end
  end

  if pass = 0
    * Aim the gate at astart
    let level = first_level
    let step = ln(astart / first_gate)
  else
    let gates[$&index] = gate
    let rates[$&index] = rate
    let levels[$&index] = level
    let windows = pass
    echo "balance: window $&pass, gate $&gate V, growth $&rate /s, VA $&level V"

    * Stop once this window and an earlier one bracket the balance in order, the growing one
    * below the decaying one. A pair in the wrong order means that a slow node still drifts, so
    * the deck takes another window.
    let bracketed = 0
    let other = 0
    while other < index
      if rates[$&other] * rate < 0 and (gates[$&other] - gate) * rate > 0
        let bracketed = 1
      end
      let other = other + 1
    end
    if bracketed = 1 or pass = most_windows
      break
    end

    * VA's move from the last two windows, where they lie at least 1 % apart
    if index > 0
      let previous = index - 1
      let span = ln(gates[$&index] / gates[$&previous])
      if abs(span) > 0.01
        let measured = (levels[$&index] - levels[$&previous]) / span
        if measured > 0.3 * sensitivity and measured < 3 * sensitivity
          let sensitivity = measured
        end
      end
    end

    * Predict the zero from the hint, or from the line through the last two windows where they
    * lie at least 3 % apart and the growth falls with the amplitude
    let slope = hint
    if index > 0
      if abs(span) > 0.03
        let measured = (rates[$&index] - rates[$&previous]) / span
        if measured < 0
          let slope = measured
        end
      end
    end
    let step = -rate / slope + margin
    if rate < 0
      let step = -rate / slope - margin
    end
  end
  let limit = reach
  if pass = 0
    let limit = first_reach
  end
  if step > limit
    let step = limit
  end
  if step < -limit
    let step = -limit
  end

  * Move: step Rm so that the motional current's envelope moves by the factor in 50 us, hold VA
  * at its predicted level meanwhile, and keep the filter bypassed until the macro has settled
  let factor = exp(step / exponent)
  let resistance = rm - 2 * lm * ln(factor) / move
  let level = level + sensitivity * step
  echo "balance: move the gate by $&step in ln, motional current by $&factor through Rm = $&resistance Ohm, VA held at $&level V"
  let start = now
  alter rbypass = 3meg
  alter vhold dc = $&level
  alter rhold = 1meg
  alter r.xres.rm = $&resistance
  let now = start + move
  stop when time = $&now
  resume
  alter r.xres.rm = $&rm
  let now = start + va_hold
  stop when time = $&now
  resume
  alter rhold = 1e15
  let now = start + later_hold + hold_per_step * abs(step)
  stop when time = $&now
  resume
  alter rbypass = 1e15
  let pass = pass + 1
end

* Mark the windows for the post
let windowcolumn = 0 * time
let index = 0
while index < windows
  let from = window_start[$&index]
  let to = from + window_length
  let windowcolumn = windowcolumn + (index + 1) * (time ge from) * (time lt to)
  let index = index + 1
end
let startcolumn = v(law)
let motional = v(xres.m1) - v(xres.m2)
wrdata balance.txt v(xg) v(clk) motional windowcolumn startcolumn
let start_mv = astart * 1e3
let slope_hint = hint
let cp_pf = v(cpinfo)[0]
let code = v(codeinfo)[0]
let vdd = v(vddinfo)[0]
let temp = v(tempinfo)[0]
let stop_ms = now * 1e3
print start_mv
print slope_hint
print windows
print stop_ms
print cp_pf
print code
print vdd
print temp
.endc
.end
