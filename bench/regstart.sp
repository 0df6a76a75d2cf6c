* Regulator start-up after a supply ramp

.param code=16 cp=2p ibias=20n tramp=50u
.include netlist/bias.spice
.include netlist/pierce_core.spice
.include netlist/agc.spice
.include netlist/trim_dac.spice
.include netlist/clk_sq.spice
.include bench/resonator.spice

* Macro blocks as in tine_osc, with an ammeter between the regulator and the core. The detector
* is left out: it is off during start-up, and its all-zero operating point does not converge at ss.
xbias IBIAS IRB IAGC ICLK IDET VDD 0 bias
xcore XG XD IRB VDD 0 pierce_core
xagc XG XDREG VNG VA VD2 IAGC VDD 0 agc
vmeas XDREG XD 0
xdac VA VD2 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD 0 trim_dac
xclk XG CLK ICLK VDD 0 clk_sq
xres XG XD resonator cp={cp} istart=0

* Supply and everything that it powers, ramped together from 0 V
vsup VDD 0 dc {vdd} pwl(0 0 {tramp} {vdd})
ibias IBIAS 0 dc {ibias} pwl(0 0 {tramp} {ibias})
ribias IBIAS 0 10G
vtrim4 trim4_src 0 dc {vdd*(floor(code/16)-2*floor(code/32))} pwl(0 0 {tramp} {vdd*(floor(code/16)-2*floor(code/32))})
vtrim3 trim3_src 0 dc {vdd*(floor(code/8)-2*floor(code/16))} pwl(0 0 {tramp} {vdd*(floor(code/8)-2*floor(code/16))})
vtrim2 trim2_src 0 dc {vdd*(floor(code/4)-2*floor(code/8))} pwl(0 0 {tramp} {vdd*(floor(code/4)-2*floor(code/8))})
vtrim1 trim1_src 0 dc {vdd*(floor(code/2)-2*floor(code/4))} pwl(0 0 {tramp} {vdd*(floor(code/2)-2*floor(code/4))})
vtrim0 trim0_src 0 dc {vdd*(code-2*floor(code/2))} pwl(0 0 {tramp} {vdd*(code-2*floor(code/2))})
rtrim4 trim4_src TRIM4 1k
rtrim3 trim3_src TRIM3 1k
rtrim2 trim2_src TRIM2 1k
rtrim1 trim1_src TRIM1 1k
rtrim0 trim0_src TRIM0 1k

* Clock load
xload CLK 0 0 VDD VDD CLKB sky130_fd_sc_hd__inv_1
cload CLK 0 20f

.option method=trap
.option num_threads=1
* KLU solves the extracted macro about a third faster than the default sparse solver, with the
* same figures to the tolerance
.option klu

.control
save i(vmeas) v(VDD)

* Operating-point current at the full supply
op
let iop = i(vmeas)
set iop_value = $&iop
echo "regstart: operating-point output $iop_value A"

* Every node discharged: the transient starts from the operating point with all sources at zero
tran 2u 60m 0 2u
foreach t 5e-3 10e-3 20e-3 30e-3 40e-3 50e-3
meas tran iat find i(vmeas) at=$t
echo "regstart: output $&iat A at $t s"
end
meas tran iend avg i(vmeas) from=58m to=60m
let ratio = iend / $iop_value
let iout_ua = iend * 1e6
print iout_ua
print ratio
.endc
.end
