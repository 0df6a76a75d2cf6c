# tine

tine is a hard macro in SKY130 that sustains a 107.87 kHz capacitive MEMS tuning fork. It is the
always-on wake-up timebase of a power-management chip. A single nMOS Pierce core runs in weak
inversion, and a Vittoz amplitude regulator sets its current: high at start-up, then just enough to
hold about 80 mV peak at the gate. A squaring comparator turns the gate signal into a full-swing
clock. A 5-bit trim DAC sets the regulator's set point, and a peak detector with a comparator,
switched on only during trim, tells the tester which side of the reference the amplitude lies.

The [datasheet](doc/datasheet.md) gives the pins, the electrical characteristics and the trim
sequence for the tester.

The circuits are hand-written SPICE on nfet_01v8, pfet_01v8 and cap_mim_m3_1 only, simulated with
ngspice 45. The Pierce core, the regulator and the trim DAC are drawn in Magic from the kit's
device generators, and every macro row runs on their extracted netlists. The bias block, the clock
comparator and the detector are schematics. A real-number SystemVerilog model of the macro
(model/tine_osc.sv, doc/model.md) takes its parameters from block simulations at the same corner
and sample, and the production trim engine (rtl/tine_trim.sv) searches the trim code on it. The
trim rows then take the amplitude at the code it picks on transistors.

## Block diagram

```
 IBIAS ──►[bias]──IRB──────────────►[pierce_core: MN1, C1, C2, Rb]
            │ IAGC      ICLK   IDET          │XG            │XD
            ▼            │      │            │              │
        [agc: Cin, T1, T2, R, filter, output mirror]◄──Cin──┤
            │ VA, VD2    │      │            │              │
            ▼            │      │            │   IOUT       │
 TRIM[4:0]►[trim_dac: one array of diode, base and leg units]│
                         │      │            └──────────────┘
                         └─►[clk_sq]◄────────┤──────────────────────► CLK
                                │            │
             VREF, PD_EN ──►[amp_det]◄───────┘──────────────────────► AMP_HI
```

The regulator senses the gate through Cin on T1, a pMOS diode whose average current rises by
I0(x) with the gate amplitude A, x = a·A/(n_p·UT). The trim DAC sinks K_eff times T2's current
from T1, and T2's source sits on R, 24 units of the IAGC diode in weak inversion whose forward
current is I_f = 6·IAGC at every corner. The loop settles where

    I_out = M·I_f·(1 − (I0(x)/K_eff)^(1/m)),    K_eff = (67 − code)/30

with M = 60 from the output mirror and m = 0.72 to 0.89, the ratio of the pMOS subthreshold
slope to its body factor. The start-up current I_out(0) follows IBIAS and a device ratio, not the
supply. K_eff is a count of units in one common-centroid array of the trim DAC: 30 diode units,
36 base units and binary legs of 1, 2, 4, 8 and 16 units; a leg is on while its bit is low.
doc/agc.md gives the law and the sizes, doc/trim_dac.md the array.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| XG, XD | analog | resonator terminals (gate, drain); Cp of 1 to 3 pF each off chip |
| IBIAS | in | bias current sunk by the bench, 20 nA nominal |
| VREF | in | trim reference, 80 mV above VSS |
| TRIM4 to TRIM0 | in | amplitude trim code, 1.8 V CMOS; a higher code gives a lower amplitude; 16 after reset |
| PD_EN | in | 1 turns the peak detector and comparator on (trim only) |
| AMP_HI | out | 1 while PD_EN = 1 and the gate amplitude exceeds VREF |
| CLK | out | clock, full swing, for one kit inverter and 20 fF |

## Results

Every figure below comes from one run of `bash .ci/run` on a clean clone of commit 81af704
(2026-12-24), which took 28.6 minutes on 8 cores and 184.7 CPU-minutes in all (182.4 user, 2.3
system, from `time`). It ended in SIGNOFF OPEN for the macro, whose two misses are listed in
`signoff/pending`, and in SIGNOFF PASS for agc, pierce_core and trim_dac. The run of commit
b649989, with the same benches but an extraction whose capacitors came out in another order,
took 33.5 minutes and 206 CPU-minutes; the cause of that difference was not traced. A run of
commit 325d52b, which changes only documents, gave the same figures in 29.4 minutes and 192.8
CPU-minutes, so the budget of 30 minutes and 200 CPU-minutes holds with little margin.

Each row is judged at tt, ss_cold and ff_hot unless it names its corners. "Macro" rows run the
whole macro with the Pierce core extracted by the sign-off and the regulator and the DAC
extracted with parallel devices merged (tools/extract.tcl); the bias block, the clock comparator
and the detector are schematics there. "Block" rows run one block, a schematic unless it says
"extracted". "Model" rows run model/tine_osc.sv in Icarus with parameters from the bench's own
block simulations of the same corner and sample (doc/model.md); "search" rows run the trim engine
on the model and take the amplitude at its code on the macro. The CPU column is the bench's time
in that run from the run folders' time stamps, with eight runs sharing the cores.

| Row | Bench | Netlist | Limit | Result (worst, where) | Status | Bench CPU |
|---|---|---|---|---|---|---|
| osc_tt | osc | macro | 55 to 110 mV | 77.95 mV (tt) | met | 1094 s for 11 points |
| osc_corners | osc | macro | 55 to 110 mV | 75.45 (ss_cold) to 87.15 mV (ff_hot) | met | (shared) |
| osc_cp (own) | osc | macro | 55 to 110 mV | 66.01 (Cp 3 pF) and 84.40 mV (Cp 1 pF), tt | met | (shared) |
| reach_low (own) | osc | macro | at least 84 mV, code 0, Cp 3 pF, 27 C | 85.33 (ss_cold) to 96.71 mV (ff_hot) | met | (shared) |
| reach_high (own) | osc | macro | at most 76 mV, code 31, Cp 1 pF, 27 C | 60.54 (ss_cold) to 71.37 mV (ff_hot) | met | (shared) |
| idd | idd | macro | at most 1.3 uA | 0.817 uA (tt, Cp 2 pF) | met | 34 s |
| rneg | rneg | macro | at least 1.65 MOhm | 1.786 MOhm (ff_hot, Cp 1 pF) | met | 34 s for 27 points |
| rneg_code31_cp1, rneg_code0_cp3 (own) | rneg | macro | at least 1.65 MOhm | 2.043 and 1.939 MOhm (ff_hot) | met | (shared) |
| rneg_codes (own) | rneg | macro | at least 1.3 MOhm | 1.365 MOhm (ss_cold, code 31, Cp 3 pF) | met | (shared) |
| amp_trim | trim | search, macro | 68 to 92 mV | 72.53 (ff_hot, Cp 2 pF) to 82.41 mV (ss_cold, Cp 1 pF) | met | 3280 s for 19 points |
| amp_trim_mc | trim | search, macro | 68 to 92 mV, 10 seeds | 71.40 to 82.06 mV | met | (shared) |
| amp_untrimmed, amp_untrimmed_mc (stretch) | trim | model | reported | 63.98 (ss_cold, Cp 3 pF) to 97.72 mV (ff_hot, Cp 1 pF); 74.87 to 92.12 mV over seeds | reported | (shared) |
| trim_duty_mc (own) | trim | macro | 40 to 60 % | 50.00 to 52.66 % | met | (shared) |
| amp_temp | ampt | search at 27 C, macro at 0 and 70 C | 55 to 110 mV | 71.78 (ff_hot, 0 C) to 78.05 mV (ss_cold, 70 C) | met | 1030 s for 6 points |
| model_match | modelcmp | model and macro | at most 10 % | 3.23 % (tt); 0.97 % at ss_cold | met | 308 s for 3 points |
| agc_loop | agcloop | model | at most 20 % | 0 % | met | 47 s |
| startup_model (stretch) | startup | model | at most 3 s | 1.294 s (ss_cold, 70 C) | met | 61 s |
| duty | duty | macro | 40 to 60 % | 49.95 (ss_cold) to 50.51 % (tt) | met | 1723 s for 42 runs |
| duty_mc | duty | macro | 40 to 60 %, 10 seeds a corner | 46.82 to 52.98 % | met | (shared) |
| duty_stretch, duty_stretch_mc | duty | macro | 45 to 55 % | 49.95 to 50.51 %; 46.82 to 52.98 % | met (stretch) | (shared) |
| duty_cp (own) | duty | macro | 40 to 60 % | 50.35 to 51.47 % (tt, Cp 3 and 1 pF) | met | (shared) |
| xd_valley (own) | duty | macro | at least 100 mV | 192.4 mV (ff_hot, Cp 1 pF) | met | (shared) |
| xd_headroom (own) | duty | macro | at least 120 mV | 114.6 mV (ss_cold, Cp 1 pF) | missed, pending | (shared) |
| pushing | push | macro | at most 10 ppm/V | 3.31 ppm/V (ff_hot) | met | 51 s |
| reg_startup | regstart | core, regulator, DAC, bias, comparator | 0.9 to 1.1 | 0.967 (ss_cold) | met | 124 s |
| r1_dc_error, r1_dc_error_mc (own) | agc | block, extracted | within 1 mV | 0.583 mV; 0.636 mV over seeds (ss_cold) | met | 186 s |
| tau_f (own) | agc | block, extracted | 0.2 to 2 ms | 0.283 (ff_hot) to 0.312 ms (ss_cold) | met | (shared) |
| clkref_dc_error (own) | clkref | block | within 1 mV | 0.404 mV (ff_hot) | met | 237 s |
| clkref_powerup (own) | clkref | block | at most 500 us | 407.9 us (ss_cold) | met | (shared) |
| clksq_duty_mc, its stretch row (own) | clksq | block | 40 to 60 %; 45 to 55 % at 55 mV | 47.89 to 50.88 % | met | 524 s |
| clksq_skew, clksq_kick, clksq_idd (own) | clksq | block | 150 ns; 0.5 mV; 0.1 uA | 43.4 ns; 0.457 mV; 0.084 uA | met | (shared) |
| detector_loop | detloop | block | at least 45 deg | 86.1 deg (ff_hot) | met | 1 s |
| det_trip_error_mc (own) | dettrip | block | within 4 mV, 10 seeds | -2.34 to 3.88 mV | met | 529 s |
| det_wake, det_off_current, det_xg_load (own) | detwake | block | 1 ms; 2 nA; 10 fF | 0.598 ms; 0.526 nA; 9.25 fF | met | 62 s |
| det_zero_start (own) | detstart | block | at least 0.9 | 1.0 | met | 23 s |
| restore_dc_error (own) | detrestore | block | within 1 mV | 0.746 mV (tt) | met | 560 s |
| restore_dc_error_mc (own) | detrestore | block | within 1 mV, 10 seeds | -1.67 to 1.70 mV | missed, pending | (shared) |
| resonator_decay (own) | resdecay | resonator | within 1 % of 2Lm/Rm | 0.098 % (tt) | met | 1 s |
| trim_bench | logic | engine and model, Icarus | 0 | 0 | met | 145 s |
| trim_reset | reset | engine, Icarus | 0 | 0 | met | 1 s |
| flow_violations, flow_slack_slow, flow_slack_fast | flow | engine, OpenROAD, sky130hd | 0; at least 0 ns | 0; 0.649 ns; 0.196 ns | met | 126 s |
| core_rneg | core_rneg | pierce_core alone, extracted | at least 2.4 MOhm | 2.556 MOhm (ff_hot), signoff/pierce_core.toml | met | 1 s |
| agc_start_current | agc_iout | agc alone, extracted | 0.96 to 1.44 uA | 1.166 (ss_cold) to 1.288 uA (ff_hot), signoff/agc.toml | met | 56 s |
| dac_keff | dac_keff | trim_dac alone, extracted | within 0.5 % | 0.170 % (ff_hot), signoff/trim_dac.toml | met | 7 s |

All four planted faults of the macro's configuration were caught in that run: the clock
reference's divider drawn equal (clkref_equal_divider, fails clkref_dc_error), the comparator
wired to the drain XD in place of the gate (clk_on_drain, fails model_match: 14.7 % at ff_hot,
where the model stays at 88.5 mV and the transistors fall to 77.2 mV; 6.6 % at tt and 8.6 % at
ss_cold),
and the trim search keeping its trial bit on the wrong level of AMP_HI (trim_keep_inverted, fails
trim_bench). Each cell's configuration catches its own layout fault.

At Cp 1 pF the balance deck's figure depends on its history by up to 7 % (79.30 against 73.89 mV
at tt, code 24), because the gate's DC level still drifts there; doc/failures.md and
`signoff/pending` (balance_accuracy, xd_dc_settling) give the cases. The amplitude rows also run
at reltol 1e-4, which reads them 2.5 to 5.4 % below 1e-5 at tt (osc_reltol_error).

The steady benches start at the start law of bench/start.spice. Against the long settle deck's
balance in the CI run of commit 0c06a77, the duty bench's amplitude was 1.8 % low at tt and 1.5 %
low at ss_cold (Cp 2 pF), 0.0 % at tt with Cp 3 pF, but 7.5 % high at ff_hot (Cp 2 pF: 93.48
against 86.95 mV). At Cp 1 pF it lies 8 % below the balances of the single runs in doc/agc.md
(85.1 against 92.5 mV at tt, 79.4 against 86.5 mV at ss_cold), so the 5 % of the plan is not met
there.

The osc bench finds the amplitude where the motional current's envelope neither grows nor
decays, in one transient from a predicted start (bench/balance.sp). It first settles the macro
for 0.35 ms with the regulator's filter bypassed, then moves the amplitude to the start by
stepping the motional resistance for 50 us while VA is held at its predicted level, and takes
windows of 0.4 ms. After each window it aims the next move past the zero growth that it
predicts, and it stops once the last window and an earlier one bracket the balance in order, or
after six windows. The post interpolates the balance between the latest such pair, or takes it
just past the windows (within 5 %) from a line fitted to them. The osc rows start at the start
law of bench/start.spice; the trim, ampt and modelcmp benches start at the model's amplitude
and steer by its slope. The earlier deck with 2 ms of settling and three fixed windows stays as
the settle bench, which `make start-law` fits the law to. tools/extract.tcl writes the extracted
capacitors in a fixed order, because their order alone moved a balance by up to 0.4 % between
builds, and by 7 % at one point with Cp 1 pF.

## Drawn cells

| Cell | Script | Signed off alone by | Own row there | Note |
|---|---|---|---|---|
| pierce_core | layout/pierce_core.tcl | signoff/pierce_core.toml | core_rneg | |
| agc | layout/agc.tcl | signoff/agc.toml | agc_start_current | doc/agc_layout.md |
| trim_dac | layout/trim_dac.tcl (unit counts from tools/gen_trim_dac.py) | signoff/trim_dac.toml | dac_keff | doc/trim_dac.md |

Each configuration runs the cell's own row at tt, ss_cold and ff_hot, Magic's and KLayout's
DRC, an LVS match and one planted layout fault (tests/faults/). The plots doc/pierce_core.png,
doc/agc.png and doc/trim_dac.png are written by `make plots`.

Note that Magic's extraction of the core (`signoff extract signoff/pierce_core.toml`, run on
2026-12-24) puts 49.3 fF from XG and 49.9 fF from XD to VSS beside the two 1 pF MIM devices. It
was not checked whether part of that repeats the MIM's own plate capacitance; the rows run with it.

## Sign-off and tests

The project needs the sign-off command `signoff`, which is installed on the design machine and in
CI. It runs every bench at the typical, slow-cold and fast-hot corners, with ten fixed mismatch
seeds where a row asks for them, and holds each figure to the locked limits of the specification
in `signoff/tine.limits.toml`. Only a last line of SIGNOFF PASS means that the macro is signed off;
SIGNOFF OPEN means that everything that failed is listed, with its reason, in `signoff/pending`.

| Command | What it does |
|---|---|
| `make test` | builds the layouts, runs the measurement tests (pytest), then `signoff run` on every configuration in signoff/ |
| `make osc` | the whole macro at tt: gate amplitude by envelope balance (osc), supply current (idd), duty cycle (duty), pulling and pushing (push) |
| `make blocks` | each block's own bench at tt |
| `make layout` | the GDS of each drawn cell from layout/*.tcl, in build/gds/ |
| `make plots` | a PNG of each drawn cell, and the datasheet's plots from the runs that RNEG_RUN, SIGNOFF_RUN and MODEL_RUN name |
| `make rneg-cp` | rneg against Cp from 1 to 3 pF at every corner, for the datasheet's plot |
| `make model-params` | the model's parameters at every corner and Cp into tests/cases/model (generated; the logic testbench reads them) |
| `make model-record` | the model's amplitude at every code and its start-up envelope, from those parameter sets, in build/model/ |
| `make logic` | the trim engine's testbench around the model and its reset test, in Icarus |
| `make flow` | the trim engine through the kit's OpenROAD flow on sky130hd, slow and fast corners |
| `make start-law` | the settle bench at every corner and Cp and at the end codes, fitted into bench/start.spice by tools/fit_start.py |
| `make trim-step` | the amplitude at two neighbouring codes near 80 mV (12 and 13 by default) at tt, Cp 2 pF |
| `make crossings` | each block's shortest bench once at the crossings of the specification's ranges (crossings/crossings.toml), outside CI |

The test command is `make test`. `bash .ci/run` installs what is missing (make, ngspice, Magic,
netgen, KLayout, Icarus Verilog and the Python packages of `requirements.txt`), checks Yosys,
OpenROAD, the flow under FLOW_HOME and the kit under PDK_ROOT, runs `make test` and prints
`signoff/pending`. `JOBS="-j 4"` passes a job count to the
simulation targets.

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | one leaf block a file, and the top netlist tine_osc.spice; trim_dac.spice is written by tools/gen_trim_dac.py |
| bench/ | ngspice testbenches; harness.spice feeds the macro through real source impedances; start.spice is the fitted start law |
| layout/ | one Magic script a drawn cell |
| crossings/ | the configuration of the crossing runs |
| model/ | the real-number model and its Icarus benches (balance, trim step, start-up, the search from power-up) |
| rtl/ | the trim engine |
| tb/ | the trim engine's testbench around the model and its reset test |
| flow/ | the trim engine's OpenROAD flow script, configuration, constraints and report reader |
| tools/ | waveform measurements, the start-law fit, the model's parameters and benches, the trim DAC generator and the plots |
| tests/ | pytest tests of the measurements; synthetic cases in tests/cases/; planted faults in tests/faults/ |
| signoff/ | the configurations, the copy of the locked limits and the open items |
| doc/ | the design review, the design failures, block notes and layout plots |
