* clk_sq reference: DC error and settling

.include ../netlist/bias.spice
.include ../netlist/clk_sq.spice
.option num_threads=1 method=trap
.param ibias=20n
.param fosc=107.874k
.param amp=80m
* gate DC of MN1 at each corner, picked by the supply of the corner
.param xgdc={vdd > 1.9 ? 0.35 : (vdd < 1.7 ? 0.6 : 0.5)}
.param offset=50m
* powerup=1 ramps both supplies from 0 V in 10 us with every node discharged
.param powerup=0
.csparam fosc={fosc}
.csparam powerup={powerup}
.csparam xgdc={xgdc}

* supplies
vdut vddq 0 pwl(0 {powerup > 0 ? 0 : vdd} 10u {vdd})
vbias vddb 0 pwl(0 {powerup > 0 ? 0 : vdd} 10u {vdd})

* bias block, IBIAS sunk through 10 GOhm in parallel
xbias ibias irb iagc iclk idet vddb 0 bias
isink ibias 0 {ibias}
rleak ibias 0 10g
xlrb irb irb vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlagc iagc iagc vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldet idet idet vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate drive: sine behind 30 kOhm and the 3.2 pF of the Pierce gate
vxg src 0 dc {xgdc} sin({xgdc} {amp} {fosc})
rxg src xg 30k
cxg xg 0 3.2p

* the reference lives inside clk_sq, so the whole block is placed
xdut xg clk iclk vddq 0 clk_sq
cload clk 0 25f

* start the reference 50 mV high, or at 0 V for a power-up
.ic v(xdut.ref)={powerup > 0 ? 0 : xgdc+offset}

.control
set num_threads=1
save v(xg) v(xdut.ref)
if powerup > 0
  echo "clkref: transient, 1.2 ms from a supply ramp with every node at 0 V"
  tran 10n 1.2m 0 20n uic
else
  echo "clkref: transient, 1.2 ms from a 50 mV offset"
  tran 10n 1.2m 0 20n
end

let period = 1/fosc
let error = v(xdut.ref) - v(xg)
let cycles = floor(1.2m/period) - 1
let settle_us = -1

* DC error over the last ten cycles
let tstart = (cycles - 10)*period
let tstop = cycles*period
meas tran referr avg error from=$&tstart to=$&tstop
let signed_mv = 1e3*referr
echo "reference minus gate mean $&signed_mv mV"
let dcerr_mv = abs(signed_mv)
echo "dcerr_mv = $&dcerr_mv"

* time until the cycle average stays within 1 mV of its final value
let k = 0
while k < cycles
  let tstart = k*period
  let tstop = (k + 1)*period
  meas tran cycerr avg error from=$&tstart to=$&tstop
  if abs(cycerr - referr) < 1m
    if settle_us < 0
      let settle_us = 1e6*tstop
    end
  else
    let settle_us = -1
  end
  let k = k + 1
end
if settle_us < 0
  echo "clkref: the reference did not settle inside 1 mV"
end
echo "settle_us = $&settle_us"
.endc
.end
