# Real-number model

`model/tine_osc.sv` is a real-number SystemVerilog model of the macro for chip simulation and for
the trim search. It runs in Icarus (`iverilog -g2012`). Its module has the macro's name, so that a
chip simulation can put it in the macro's place, and its ports to the trim engine are digital.

| Port | Direction | Type | Description |
|---|---|---|---|
| power_good | in | logic | 1 while the supply is up; its rising edge is the supply step |
| trim | in | logic [4:0] | TRIM[4:0], a higher code gives a lower amplitude |
| pd_en | in | logic | 1 turns the peak detector on |
| clk | out | logic | CLK at the pulled frequency with the comparator's duty |
| amp_hi | out | logic | AMP_HI |
| amplitude | out | real | gate amplitude (V, peak) |
| frequency | out | real | oscillation frequency (Hz) |
| supply_current | out | real | supply current (A) |

The model reads its parameters from the file named by the plusarg `+tine_params=FILE` and stops
when a name is unknown or missing. `+tine_start=V` starts the gate at V after the supply step in
place of the noise floor, and `+tine_settled` starts it at its balance.

## Equations

The gate amplitude A follows the envelope equation of the resonator,

    dA/dt = A/(2·Lm) · (Rn(Gm) − Rm)

where Rn is the Pierce network's negative resistance at the core's fundamental transconductance,

    Rn = Gm·C1·C2 / (ω²·S² + C3²·Gm²),    S = C1·C2 + C3·(C1 + C2)
    Gm = I/(n·UT) · 2·I1(x)/(x·I0(x)),     x = A/(n·UT)

The core's current I follows the regulator's law through one pole,

    I_reg = Imax · (1 − (I0(κ·A)/K_eff)^(1/m)),    K_eff = g·(67 − code)/30
    dI/dt = (I_reg − I)/τ_reg

The frequency is the series resonance pulled by the network's reactance X at Gm,
f = fs·(1 − X/(2·ωs·Lm)). CLK is high for a fraction 1/2 + asin(V_os/A)/π of each cycle, with
V_os the comparator's offset referred to the gate, and has no edges while A is below 2 mV. AMP_HI
is 0 while PD_EN is 0; for the detector's wake time after PD_EN rises it shows the wrong value,
and then it is 1 while A exceeds the trip amplitude, flickering within 0.2 mV of it. The supply
current is the static current of the bias, the regulator's branches and the comparator, plus I,
plus the detector's current while it is on, plus C·VDD²·f of the clock load.

The model steps the envelope and the pole once every 16 cycles of CLK, with the exact solution
of each over the step, and toggles CLK every cycle. The functions `balance_amplitude(code)` (the
first zero of the growth above the noise floor) and `envelope_tau(code)` (the slower root of the
linearised envelope and pole equations at that balance) can be called by hierarchical name.

## Parameters from the blocks in place

`tools/model_params.py` takes the parameters of one corner, Cp and mismatch sample from two decks,
in well under a minute of CPU:

| Deck | Circuit | Measures | Parameters |
|---|---|---|---|
| bench/modelblocks.sp | the whole macro (bench/trim_circuit.spice) | quiet operating point; Rn and X from .ac against a bench current into the drain at eight currents, the output mirror held off; supply current with PD_EN high; a gate sine at 72 mV through 10 kOhm with PD_EN rising, then from 1.1 ms a ramp of 20 V/s | C1, C2, C3 and n (Pierce fit), static and detector currents, the comparator's offset, the detector's wake time and trip amplitude |
| bench/modelreg.sp | bias, core, regulator and DAC in the macro's order (bench/front_circuit.spice) | the filter node at five codes with the gate quiet; the filter's pole; the filter node on stairs of 55, 80 and 105 mV at the reset code, extrapolated from three windows; the output mirror's current against the filter node | Imax, m and g (fit to the five start currents), κ at each stair, τ_reg |

The second deck instantiates the first four blocks of tine_osc in the same order, so a mismatch
sample draws the same devices there as in the whole macro. The script checks this on VD2 at the
quiet reset code, which must agree between the decks within 1e-4, and stops otherwise.

The fit of Rn and X to the Pierce form is printed as model_core_fit_pct (about 4 to 6 % at the
worst of the eight currents) and the fit of the law to the five start currents as
model_regulator_fit_pct (0.3 %). κ is interpolated between the stairs, since one κ leaves the law
up to 18 % off at one of them.

## Records

`make model-params` writes the parameter sets of tests/cases/model at every corner and Cp (the
logic testbench reads them), and `make model-record` writes build/model/codes.csv (the amplitude at
every code) and build/model/startup.csv (the start-up envelope at Cp 2 pF) from those sets;
`make plots` draws doc/amp_codes.png and doc/startup.png from them.
