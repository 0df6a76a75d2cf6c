* Gate amplitude by envelope balance

.param code=16 cp=2p ibias=20n vref=80m pden=0 dvdd=0
.include bench/harness.spice
.include bench/resonator.spice
.include bench/start.spice

* Motional current from the start law, about omega times C1 at the gate
.param astart={start_law}
.param ampere_per_volt={6.78e5*(cp+1.2p)}
xres XG XD resonator cp={cp} istart={ampere_per_volt*astart}

* The start and the point as node voltages, for the control section and the start law's fit
vlaw law 0 {astart}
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
* tolerance than the default: at reltol=1e-3 the growth rate changed by 12 /s between steps of
* 46 and 185 ns, at 1e-4 and 92.7 ns it lies within 0.2 /s of the 1e-5 result.
.option reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(xg) v(clk) v(xres.m1) v(xres.m2) v(law) v(cpinfo) v(codeinfo) v(vddinfo) v(tempinfo)

* One run, three windows of 65 cycles. The first follows 2 ms of settling from the start law.
* Between windows the motional resistance is stepped for 50 us to move the amplitude by a
* chosen ratio, and the circuit settles 0.8 ms before the next window. Every slow node
* (regulator filter, gate and drain DC, clock reference) then starts near its new state, which
* three separate runs from the operating point would not give.
let rm = 1.1e6
let lm = 52.2e3
let move = 50u
let window_start = vector(3) * 0
let window_start[0] = 2m
let window_start[1] = 3.45m
let window_start[2] = 4.9m
let window_length = 0.6m
let amps = vector(3) * 0
let rates = vector(3) * 0
let first = -1
let last = -1
let amp = 0
let rate = 0
let target = 0
let ratio = 1
let resistance = 0
let outer = 0
let index = 0

stop when time = 2.6m
stop when time = 2.65m
stop when time = 4.05m
stop when time = 4.1m
tran 92.7n 5.5m 0 92.7n

foreach window 0 1 2
  if $window > 0
    resume
  end

  * Growth of the motional current (the voltage across Lm) from the first and last 10 cycles
  * of the window, for the next move only. The gate amplitude follows the motional current
  * through a network that moves with the core's current, so the gate alone gives a growth
  * that is biased for as long as the regulator settles.
  let from = window_start[$window]
  let to = from + window_length
  let motional = v(xres.m1) - v(xres.m2)
  let first = -1
  let last = -1
  let edge = from + 92.7u
  meas tran first pp motional from=$&from to=$&edge
  let edge = to - 92.7u
  meas tran last pp motional from=$&edge to=$&to
  if first <= 0 or last <= 0
    echo "osc: no motional current in window $window"
    quit 1
  end
  let rate = ln(last / first) / (window_length - 92.7u)
  meas tran first pp motional from=$&from to=$&to
  let amp = first / 2
  echo "osc: window $window, motional amplitude $&amp V, growth $&rate /s"
  let amps[$window] = amp
  let rates[$window] = rate

  * Choose the next amplitude: 5 % towards the balance, then the zero of the line through both.
  * The moves are steered by the motional current, which the step of Rm moves exactly; the gate
  * amplitude at a given motional current follows the core's current through the load network:
  * at tt with Cp 1 pF a move of the gate aimed 5 % down left it 0.5 % up.
  if $window = 0
    let target = amp * 1.05
    if rate < 0
      let target = amp * 0.95
    end
  end
  if $window = 1
    let target = amps[0] - rates[0] * (amps[1] - amps[0]) / (rates[1] - rates[0])

    * No bracket yet: step on past the outer window, by 3 to 15 %
    if rates[0] > 0 and rates[1] > 0
      let outer = amps[0]
      if amps[1] > outer
        let outer = amps[1]
      end
      if target < outer * 1.03
        let target = outer * 1.03
      end
      if target > outer * 1.15
        let target = outer * 1.15
      end
    end
    if rates[0] < 0 and rates[1] < 0
      let outer = amps[0]
      if amps[1] < outer
        let outer = amps[1]
      end
      if target > outer * 0.97
        let target = outer * 0.97
      end
      if target < outer * 0.85
        let target = outer * 0.85
      end
    end
  end

  * Step Rm so that the envelope moves from the window's end to the target in 50 us
  if $window < 2
    let edge = to - 92.7u
    meas tran last pp motional from=$&edge to=$&to
    let ratio = target / (last / 2)
    let resistance = rm - 2 * lm * ln(ratio) / move
    echo "osc: move the motional amplitude to $&target V through Rm = $&resistance Ohm"
    alter r.xres.rm = $&resistance
    resume
    alter r.xres.rm = $&rm
  end
end

* Mark the windows for the post
let windowcolumn = 0 * time
let index = 0
while index < 3
  let from = window_start[$&index]
  let to = from + window_length
  let windowcolumn = windowcolumn + (index + 1) * (time ge from) * (time lt to)
  let index = index + 1
end
let startcolumn = v(law)
let motional = v(xres.m1) - v(xres.m2)
wrdata osc.txt v(xg) v(clk) motional windowcolumn startcolumn
let start_mv = v(law)[0] * 1e3
let cp_pf = v(cpinfo)[0]
let code = v(codeinfo)[0]
let vdd = v(vddinfo)[0]
let temp = v(tempinfo)[0]
print start_mv
print cp_pf
print code
print vdd
print temp
.endc
.end
