* Regulator current against gate amplitude

.param code=16 amp=0 xgdc=0.5
.include netlist/agc.spice
.include netlist/trim_dac.spice
.include netlist/bias.spice

* Regulator, trim DAC and bias
xagc XG XD VNG VA VD2 IAGC VDD 0 agc
xdac VA VD2 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD 0 trim_dac
xbias IBIAS IRB IAGC ICLK IDET VDD 0 bias
vsup VDD 0 {vdd}
ibias IBIAS 0 20n
ribias IBIAS 0 10G

* Idle bias outputs held at a mid level
virb IRB 0 0.9
viclk ICLK 0 0.9
videt IDET 0 0.9

* Trim bits
vtrim4 TRIM4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vtrim3 TRIM3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim2 TRIM2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 TRIM1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 TRIM0 0 {vdd*(code-2*floor(code/2))}

* Gate drive through the resonator's source impedance, drain held at its mean
vxg xgs 0 dc {xgdc} sin({xgdc} {amp} 107.874k)
rxg xgs XG 10k
vxd XD 0 0.75

* Probe current into the filter's input, zero at DC
iprobe 0 VD2 dc 0 ac 1n

* Thermal voltage as a bench node
but ut 0 v = 8.617e-5*(temper+273.15)


.option method=trap
.option num_threads=1

.control
save i(vxd) v(va) v(xagc.t1g) v(vng) v(vd2) v(xagc.vs2) v(vdd) v(ut)

* Start-up current with the gate quiet, and the drop across R in units of UT
op
let iout0_ua = i(vxd) * 1e6
let dv_over_ut = (v(vdd) - v(xagc.vs2)) / v(ut)
print iout0_ua
print dv_over_ut

* Filter time constant from the pole between VD2 and VNG
ac dec 50 10 100k
let filter_gain = mag(v(vng) / v(vd2))
meas ac f_filter when filter_gain=0.7071 fall=1
let tau_f_ms = 1000 / (2 * pi * f_filter)
print tau_f_ms

* Regulated current and R1's DC error with 80 mV on the gate
alterparam amp = 80m
reset
tran 0.2u 2m 0 0.2u
meas tran iout avg i(vxd) from=1.5m to=2m
meas tran vasum avg v(va) from=1.5m to=2m
meas tran t1gsum avg v(xagc.t1g) from=1.5m to=2m
let iout80_ua = iout * 1e6
let r1_dcerr_mv = (t1gsum - vasum) * 1000
print iout80_ua
print r1_dcerr_mv
.endc
.end
