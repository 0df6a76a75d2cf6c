* Regulator, trim DAC, core and bias in place, for the model's regulator law

* The four blocks come in the order of tine_osc, so that a mismatch sample draws the same
* devices as in the whole macro (bench/trim_circuit.spice); the model bench checks one DC level
* of both. The comparator and the detector, which follow them, are left out.
.param code=16 ibias=20n xgdc=0.5 xddc=0.5 stair=1m
.param amp1=0 amp2=0 amp3=0 amp4=0
.include netlist/bias.spice
.include netlist/pierce_core.spice
.include netlist/agc.spice
.include netlist/trim_dac.spice

.subckt tine_front XG XD IBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
xbias IBIAS IRB IAGC ICLK IDET VDD VSS bias
xcore XG XD IRB VDD VSS pierce_core
xagc XG XD VNG VA VD2 IAGC VDD VSS agc
xdac VA VD2 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS trim_dac
.ends tine_front

xdut XG XD IBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD 0 tine_front

* Supply, bias current and trim bits as in the macro's harness
vsup VDD 0 {vdd}
ibias IBIAS 0 {ibias}
ribias IBIAS 0 10G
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

* Gate at its quiet level through the resonator's 10 kOhm, with a sine at fs that steps
* through amp1 to amp4, one stair each
benv envelope 0 v = pwl(time, 0, {amp1}, {stair}, {amp1}, {stair+1u}, {amp2}, {2*stair}, {amp2},
+ {2*stair+1u}, {amp3}, {3*stair}, {amp3}, {3*stair+1u}, {amp4}, {4*stair}, {amp4})
bdrive xgs 0 v = {xgdc} + v(envelope) * sin(2 * pi * 107.874k * time)
rdrive xgs XG 10k

* Drain held at its quiet level, since the core sinks what the gate's DC sets
vxdhold XD 0 {xddc}

* Hold of the filter node, open unless altered
rhold xdut.vng vng_hold 1e15
vhold vng_hold 0 0

* Probe of the filter's pole, zero in a transient
iprobe 0 xdut.vd2 dc 0 ac 1n
