* Negative resistance against gate amplitude on a staircase of motional current

.param code=16 cp=2p ibias=20n vref=80m pden=0 dvdd=0
.param lo=60m step=10m
.include bench/harness.spice

* Resonator's static parts, with the motional branch replaced by a sine of current at fs whose
* amplitude steps every 1 ms after 2.5 ms of settling. The high-Q branch passes only its
* fundamental, so -Re(V/I) on each stair is the circuit's negative resistance at that amplitude.
.param apv={6.78e5*(cp+1.2p)}
.param l0={apv*lo} l1={apv*(lo+step)} l2={apv*(lo+2*step)} l3={apv*(lo+3*step)} l4={apv*(lo+4*step)} l5={apv*(lo+5*step)}
cf XG XD 200f
cpg XG 0 {cp}
cpd XD 0 {cp}
vlev lev 0 pwl(0 {l0} 2.5m {l0} 2.55m {l1} 3.5m {l1} 3.55m {l2} 4.5m {l2} 4.55m {l3} 5.5m {l3} 5.55m {l4} 6.5m {l4} 6.55m {l5})
rlev lev 0 1
bmot XD XG I = v(lev) * sin(2 * 3.14159265358979 * 107.874e3 * time)

* No high-Q element is left, so 25 points a cycle keep the phase error of -Re(Z) below 1 %
.option method=trap
.option num_threads=1
* KLU solves the extracted macro about a third faster than the default sparse solver, with the
* same figures to the tolerance
.option klu

.control
save v(xg) v(xd) v(lev)
tran 370.8n 7.5m 2.3m 370.8n
let fs = 107.874e3
let w = 2 * pi * fs
let span = 20 / fs
let vdiff = v(xg) - v(xd)
let ps = vdiff * sin(w * time)
let gs = v(xg) * sin(w * time)
let gc = v(xg) * cos(w * time)

* Measure the last 20 cycles of every stair
let amps = vector(6)
let rns = vector(6)
let k = 0
foreach tend 2.5e-3 3.5e-3 4.5e-3 5.5e-3 6.5e-3 7.5e-3
  let tfrom = $tend - span
  meas tran ips integ ps from=$&tfrom to=$tend
  meas tran igs integ gs from=$&tfrom to=$tend
  meas tran igc integ gc from=$&tfrom to=$tend
  meas tran ilev avg v(lev) from=$&tfrom to=$tend
  meas tran xdmax max v(xd) from=$&tfrom to=$tend
  let rn = -2 * ips / span / ilev
  let amp = 2 * sqrt(igs^2 + igc^2) / span
  let rns[k] = rn
  let amps[k] = amp
  echo "agcbal: stair $tend, amplitude $&amp V, rn $&rn Ohm, drain peak $&xdmax V"
  let k = k + 1
end

* Interpolate the first fall of -Re(Z) through Rm
let rm = 1.1e6
let found = 0
let k = 0
while k < 5
  let j = k + 1
  if found = 0 and rns[k] >= rm and rns[j] < rm
    let amp_mv = 1000 * (amps[k] + (rm - rns[k]) * (amps[j] - amps[k]) / (rns[j] - rns[k]))
    let found = 1
  end
  let k = k + 1
end
if found = 0
  echo "agcbal: -Re(Z) does not cross Rm on the staircase; move lo or step"
  quit 1
end
print amp_mv
.endc
.end
