* Regulator current after an 80 mV step on the gate

.param code=16 amp=80m xgdc=0.5
.include netlist/agc.spice
.include netlist/trim_dac.spice
.include netlist/bias.spice

* Regulator, trim DAC and bias, as in the law bench
xagc XG XD VNG VA VD2 IAGC VDD 0 agc
xdac VA VD2 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD 0 trim_dac
xbias IBIAS IRB IAGC ICLK IDET VDD 0 bias
vsup VDD 0 {vdd}
ibias IBIAS 0 20n
ribias IBIAS 0 10G
virb IRB 0 0.9
viclk ICLK 0 0.9
videt IDET 0 0.9
vtrim4 TRIM4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vtrim3 TRIM3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim2 TRIM2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 TRIM1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 TRIM0 0 {vdd*(code-2*floor(code/2))}

* The gate sine starts at t = 0 from the start-up operating point
vxg xgs 0 dc {xgdc} sin({xgdc} {amp} 107.874k)
rxg xgs XG 10k
vxd XD 0 0.75

.option method=trap
.option num_threads=1

.control
save i(vxd)
tran 0.2u 6m 0 0.2u

* Print the output current averaged over 50 us at each time, then the settling figures
foreach t 0.2 0.4 0.6 0.8 1.0 1.2 1.6 2.0 2.5 3.0 4.0 5.0 5.9
  let a = $t * 1e-3
  let b = a + 50u
  meas tran ia avg i(vxd) from=$&a to=$&b
  let ia_ua = ia * 1e6
  echo "agcstep: $t ms, output $&ia_ua uA"
end
meas tran i1 avg i(vxd) from=1.0m to=1.05m
meas tran i2 avg i(vxd) from=2.0m to=2.05m
meas tran iend avg i(vxd) from=5.9m to=5.95m
let settle1_pct = 100 * abs(i1 / iend - 1)
let settle2_pct = 100 * abs(i2 / iend - 1)
let iend_ua = iend * 1e6
print iend_ua settle1_pct settle2_pct
.endc
.end
