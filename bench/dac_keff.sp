* Trim DAC alone: K_eff at three codes

.param code=0 id2=20n va_set={vdd-0.76}

* Unit counts of tools/gen_trim_dac.py, which the row holds the drawn cell to
.csparam diode_units=30 base_units=36

.include netlist/trim_dac.spice

* DAC under test
xdac VA VD2 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD 0 trim_dac
vsup VDD 0 {vdd}

* T2's current into the diode units, with a 10 GOhm output resistance
id2 VDD d2in {id2}
rd2 VDD d2in 10G
vmd2 d2in VD2 0

* VA through 100 kOhm, first at VDD - 0.76 V, near its start-up level in the regulator (1.04 V at
* tt, 0.79 V at ss_cold, 1.32 V at ff_hot), then at VD2's level
vva vas 0 {va_set}
rva vas VA 100k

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

.option num_threads=1

.control
save i(vva) i(vmd2) v(va) v(vd2) v(vdd)

* Find the operating levels
op
let va_op = v(vdd) - 0.76
set va_op = "$&va_op"
set vd2_level = "$&v(vd2)"

* Measure each code at both drain levels
foreach value 0 16 31
  alterparam code = $value

  * Ratio with VA at its operating level, for the record
  alterparam va_set = $va_op
  reset
  op
  let nominal = (base_units + 31 - $value) / diode_units
  let ratio_op = -i(vva) / i(vmd2)
  let gain = 100 * (ratio_op / nominal - 1)
  set gain$value = "$&gain"
  set ratio_op = "$&ratio_op"

  * Ratio with both drains at VD2's level, where the counts alone set it. The second run makes
  * up for the drop across rva.
  alterparam va_set = $vd2_level
  reset
  op
  let va_set = $vd2_level + v(vd2) - v(va)
  alterparam va_set = $&va_set
  reset
  op
  let nominal = (base_units + 31 - $value) / diode_units
  let ratio = -i(vva) / i(vmd2)
  let error = 100 * (ratio / nominal - 1)
  set error$value = "$&error"
  echo "code $value: nominal $&nominal, $&ratio with VA at VD2 ($&v(va) V), $ratio_op with VA at $va_op V"
end

* The row judges the largest count error; the drain-voltage gain shows the units' output conductance
let drain_gain_code0_pct = $gain0
let drain_gain_code16_pct = $gain16
let drain_gain_code31_pct = $gain31
let error_code0_pct = $error0
let error_code16_pct = $error16
let error_code31_pct = $error31
let keff_error_pct = max(abs(error_code0_pct), max(abs(error_code16_pct), abs(error_code31_pct)))
print drain_gain_code0_pct drain_gain_code16_pct drain_gain_code31_pct
print error_code0_pct error_code16_pct error_code31_pct
print keff_error_pct
.endc
.end
