* Regulator alone: output current with the gate quiet and at 80 mV

.param code=16 amp=80m xgdc=0.5 iagc=5n
.include netlist/agc.spice
.include netlist/trim_dac.spice

* Regulator under test, with the trim DAC at the reset code
xagc XG XD VNG VA VD2 IAGC VDD 0 agc
xdac VA VD2 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD 0 trim_dac
vsup VDD 0 {vdd}

* IAGC sink with a 10 GOhm output resistance, IBIAS/4 as the bias block gives
iiagc IAGC 0 {iagc}
riagc IAGC 0 10G

* Trim bits from CMOS levels through 1 kOhm
vtrim4 trim4_src 0 {vdd*(floor(code/16)-2*floor(code/32))}
vtrim3 trim3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim2 trim2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0_src 0 {vdd*(code-2*floor(code/2))}
rtrim4 trim4_src TRIM4 1k
rtrim3 trim3_src TRIM3 1k
rtrim2 trim2_src TRIM2 1k
rtrim1 trim1_src TRIM1 1k
rtrim0 trim0_src TRIM0 1k

* Gate through the resonator's 10 kOhm, quiet at the operating point. The drain is held at its
* start-up level (0.46 to 0.56 V in core_rneg).
vxg xgs 0 dc {xgdc} sin({xgdc} {amp} 107.874k)
rxg xgs XG 10k
vxd XD 0 0.5

.option method=trap
.option num_threads=1

.control
save i(vxd)

* Start-up current with the gate quiet
op
let iout0_ua = i(vxd) * 1e6
print iout0_ua
set iout0 = "$&iout0_ua"

* Regulated current with 80 mV on the gate, after five filter time constants
tran 0.2u 2m 0 0.2u
meas tran iout avg i(vxd) from=1.5m to=2m
let iout80_ua = iout * 1e6
let ratio80 = iout80_ua / $iout0
print iout80_ua
print ratio80
.endc
.end
