* Supply pushing of the oscillation frequency

.param code=16 cp=2p ibias=20n vref=80m pden=0 dvdd=0
.include bench/harness.spice

* Resonator terminals without the motional branch, a probe in its place
cf XG XD 200f
cpg XG 0 {cp}
cpd XD 0 {cp}
iprobe XD XG dc 0 ac 1

* Hold of the regulator's filter node, open for the start-up operating point
rhold xdut.vng vng_hold 1e15
vhold vng_hold 0 0

.option num_threads=1

.control
save v(xg) v(xd) v(xdut.vng)
let rm = 1.1e6
let lm = 52.2e3
let cm = 41.7e-18
let fs = 1 / (2 * pi * sqrt(lm * cm))
let fbal = vector(2)
let vng_bal = vector(2)

* Loop variables live in the first plot, so that every analysis sees them
let high = 0
let low = 0
let middle = 0
let rn = 0
let iteration = 0
let fzero = -1
let k = 0
let next = 0

foreach step 0 1
  if $step = 1
    alterparam dvdd=50m
    reset
  end

  * Start-up bias: the filter node with the regulator free and the gate quiet
  alter rhold 1e15
  op
  let high = v(xdut.vng)
  let low = 0
  alter rhold 1

  * Bisect the held filter node for -Re(Z) = Rm at fs, on the rising side of Rn(gm)
  alter vhold dc = high
  op
  ac lin 1 $&fs $&fs
  let rn = -real(v(xg) - v(xd))
  if rn < rm
    echo "push: -Re(Z) at start-up bias is below Rm, no regulated point"
    quit 1
  end
  let iteration = 0
  while iteration < 24
    let middle = (low + high) / 2
    alter vhold dc = middle
    op
    ac lin 1 $&fs $&fs
    let rn = -real(v(xg) - v(xd))
    if rn > rm
      let high = middle
    else
      let low = middle
    end
    let iteration = iteration + 1
  end
  let vng_bal[$step] = (low + high) / 2

  * Find where the circuit's reactance balances the resonator's at that bias
  * The crossing is interpolated here in double precision, because meas rounds its result to
  * seven digits, which is 1 ppm at fs.
  alter vhold dc = vng_bal[$step]
  op
  ac lin 31 107.870k 107.900k
  let freq = real(frequency)
  let xtotal = imag(v(xg) - v(xd)) + 2 * pi * freq * lm - 1 / (2 * pi * freq * cm)
  let fzero = -1
  let k = 0
  while k < 30
    let next = k + 1
    if xtotal[$&k] * xtotal[$&next] <= 0
      let fzero = freq[$&k] - xtotal[$&k] * (freq[$&next] - freq[$&k]) / (xtotal[$&next] - xtotal[$&k])
    end
    let k = k + 1
  end
  if fzero < 0
    echo "push: no reactance balance between 107.870 and 107.900 kHz"
    quit 1
  end
  let fbal[$step] = fzero
end

let vng_mv = vng_bal[0] * 1e3
let vng_shift_mv = (vng_bal[1] - vng_bal[0]) * 1e3
let pull_ppm = (fbal[0] / fs - 1) * 1e6
let ppm_per_v = abs(fbal[1] - fbal[0]) / fs / 50m * 1e6
print vng_mv
print vng_shift_mv
print pull_ppm
print ppm_per_v
.endc
.end
