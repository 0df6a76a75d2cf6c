# tine_osc datasheet

tine_osc is a hard macro in SKY130 that sustains a 107.87 kHz capacitive MEMS tuning fork. It is
meant as the always-on wake-up timebase of a power-management chip. It runs from a 1.62 to 1.98 V
supply over 0 to 70 °C. Oscillating at its set amplitude at 1.8 V and 27 °C, it draws less than
0.82 uA (idd). You connect the resonator between XG and XD, sink a bias current from IBIAS and
apply the trim reference VREF. The macro then returns a full-swing clock on CLK.

A single nMOS transistor in weak inversion forms a Pierce oscillator with the resonator and two
on-chip 1 pF MIM load capacitors. A Vittoz amplitude regulator senses the gate swing through a
coupling capacitor and sets the core's current. At start-up the core gets about 1.2 uA, and as
the swing grows the regulator cuts the current back until it just holds the set point, near
80 mV peak at the gate. A squaring comparator, referenced to the gate's own DC level, turns the
gate signal into CLK.

The set point is trimmed once at test. A 5-bit trim DAC changes the regulator's device ratio
K_eff = (67 − code)/30, so a higher code gives a lower amplitude, and the code is 16 after
reset. A peak detector and comparator, switched on by PD_EN only during trim, raise AMP_HI while
the gate amplitude exceeds VREF. A trim engine clocked by CLK runs a binary search on AMP_HI and
leaves the code on TRIM.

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

The Pierce core, the regulator and the trim DAC are drawn in Magic from the kit's device
generators. The bias network, the clock comparator and the detector are schematics.

| Cell | Layout |
|---|---|
| pierce_core | ![pierce_core layout](pierce_core.png) |
| agc | ![agc layout](agc.png) |
| trim_dac | ![trim_dac layout](trim_dac.png) |

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| XG, XD | analog | resonator terminals (gate, drain), with Cp of 1 to 3 pF on each off chip |
| IBIAS | in | bias current sunk from the pin, 20 nA nominal |
| VREF | in | trim reference, 80 mV above VSS (the wanted peak amplitude) |
| TRIM4 to TRIM0 | in | amplitude trim code, 1.8 V CMOS; a higher code gives a lower amplitude |
| PD_EN | in | 1 turns the peak detector and comparator on, for trim only |
| AMP_HI | out | 1 while PD_EN = 1 and the gate amplitude exceeds VREF, 0 while PD_EN = 0 |
| CLK | out | clock, full swing, for one sky130_fd_sc_hd__inv_1 and 20 fF |

## Operating conditions

Every figure below was taken with these conditions. The resonator is the bench model of the
specification, and Cp is swept on both terminals together.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.80 | 1.98 | V |
| Temperature | 0 | 27 | 70 | °C |
| Cp on XG and on XD | 1 | 2 | 3 | pF |
| IBIAS | | 20 | | nA |
| VREF | | 80 | | mV |
| Resonator Rm, Lm, Cm, Cf | | 1.1 MOhm, 52,200 H, 41.7 aF, 200 fF | | |

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 °C | typical |
| ss_cold | ss | 1.62 V | 0 °C | high |
| ff_hot | ff | 1.98 V | 70 °C | low |

Mismatch rows run ten fixed seeds at each corner. In the tables, Min and Max are the extremes
over the corners, Cp, amplitudes and seeds of the row, with where each was found. Typ is the tt
figure, taken at Cp 2 pF where the row sweeps Cp and at the worse of the two amplitudes where it
runs at two. It is left blank for rows over seeds or codes.

## Electrical characteristics

Every figure comes from a transistor simulation in ngspice. The source column says which
netlist it ran on.

| Source | Netlist |
|---|---|
| macro | the whole macro, with the Pierce core, the regulator and the DAC extracted from their layouts and the bias, comparator and detector as schematics (the sign-off labels these rows "schematic", because part of the macro is one) |
| block | the one block that the row names, as a schematic |
| block, extracted | the one drawn block alone, extracted from its layout |
| model | the real-number model model/tine_osc.sv in Icarus, with parameters from the bench's own block simulations of the same corner and sample |

The run column names the run that made the figure.

| Run | Command | Commit | Date of the commit |
|---|---|---|---|
| CI | `bash .ci/run` on a clean clone, which runs `signoff run` on every configuration in signoff/ at tt, ss_cold and ff_hot | 81af704 | 2026-12-24 |
| sweep | `make rneg-cp` (rneg at tt, ss_cold and ff_hot, Cp 1 to 3 pF in steps of 0.5 pF) | 5194009 | 2026-12-24 |

The circuits of commits 5194009 and 81af704 are the same.

### Supply and start-up

| Parameter | Row | Conditions | Min | Typ | Max | Limit | Unit | Source | Run |
|---|---|---|---|---|---|---|---|---|---|
| Supply current | idd | read 1 to 1.5 ms after the start at the balance amplitude, before the regulator has settled, with the CLK load inverter's current; the steady current is lower; detector off, IBIAS included, Cp 2 pF | | 0.817 | | at most 1.3 | uA | macro | CI |
| Negative resistance at fs | rneg | start-up bias, code 16, Cp 1 to 3 pF | 1.786 (ff_hot, 1 pF) | 2.344 (2 pF) | 2.474 (ss_cold, 1.5 pF) | at least 1.65 | MOhm | macro | sweep |
| Negative resistance at code 31 | rneg_code31_cp1 | Cp 1 pF | 2.043 (ff_hot) | 2.350 | 2.426 (ss_cold) | at least 1.65 | MOhm | macro | CI |
| Negative resistance at code 0 | rneg_code0_cp3 | Cp 3 pF | 1.939 (ff_hot) | 2.167 | 2.208 (ss_cold) | at least 1.65 | MOhm | macro | CI |
| Negative resistance at the end codes | rneg_codes | codes 0 and 31, Cp 1 to 3 pF | 1.365 (ss_cold, code 31, 3 pF) | | 2.470 (ss_cold, code 0, 2 pF) | at least 1.3 | MOhm | macro | CI |
| Regulator start from a supply ramp | reg_startup | output current over its operating-point value | 0.967 (ss_cold) | 0.979 | 0.979 (tt) | 0.9 to 1.1 | | macro without the detector | CI |
| Core negative resistance alone | core_rneg | pierce_core alone at 1 uA, Cp 2 pF | 2.556 (ff_hot) | 2.638 | 2.673 (ss_cold) | at least 2.4 | MOhm | block, extracted | CI |
| Regulator start-up current alone | agc_start_current | agc alone, quiet gate, code 16, IAGC 5 nA | 1.166 (ss_cold) | 1.230 | 1.288 (ff_hot) | 0.96 to 1.44 | uA | block, extracted | CI |
| Start-up to 90 % of amplitude | startup_model | 70 °C, code 16, Cp 2 pF, from the noise floor after the supply step; the gate's bias settling after the ramp is left out | 1.240 (tt) | 1.240 | 1.294 (ss_cold) | at most 3 (stretch) | s | model | CI |

### Amplitude

| Parameter | Row | Conditions | Min | Typ | Max | Limit | Unit | Source | Run |
|---|---|---|---|---|---|---|---|---|---|
| Gate amplitude, untrimmed | osc_tt, osc_corners | code 16, Cp 2 pF | 75.45 (ss_cold) | 77.95 | 87.15 (ff_hot) | 55 to 110 | mV | macro | CI |
| Gate amplitude at the ends of Cp | osc_cp | code 16, tt | 66.01 (3 pF) | | 84.40 (1 pF) | 55 to 110 | mV | macro | CI |
| Gate amplitude at code 0 | reach_low | Cp 3 pF, 27 °C at every process and supply corner | 85.33 (ss) | 88.03 | 96.71 (ff) | at least 84 | mV | macro | CI |
| Gate amplitude at code 31 | reach_high | Cp 1 pF, 27 °C at every process and supply corner | 60.54 (ss) | 63.56 | 71.37 (ff) | at most 76 | mV | macro | CI |
| Trim DAC ratio error | dac_keff | K_eff against the unit count, codes 0, 16 and 31 | 0.085 (tt) | 0.085 | 0.170 (ff_hot) | at most 0.5 | % | block, extracted | CI |
| Gate amplitude after trim | amp_trim | 27 °C, Cp 1 to 3 pF | 72.53 (ff_hot, 2 pF) | 72.88 | 82.41 (ss_cold, 1 pF) | 68 to 92 | mV | model search, macro amplitude | CI |
| Gate amplitude after trim, mismatch | amp_trim_mc | 27 °C, Cp 2 pF, ten seeds | 71.40 (seed 2) | | 82.06 (seed 3) | 68 to 92 | mV | model search, macro amplitude | CI |
| Untrimmed spread | amp_untrimmed | 27 °C, code 16, Cp 1 to 3 pF | 63.98 (ss_cold, 3 pF) | 80.74 (2 pF) | 97.72 (ff_hot, 1 pF) | reported | mV | model | CI |
| Untrimmed spread, mismatch | amp_untrimmed_mc | 27 °C, code 16, Cp 2 pF, ten seeds | 74.87 (seed 10) | | 92.12 (seed 2) | reported | mV | model | CI |
| Gate amplitude over temperature | amp_temp | 0 and 70 °C at the code trimmed at 27 °C, Cp 2 pF | 71.78 (ff_hot, 0 °C) | 72.52 (0 °C), 74.65 (70 °C) | 78.05 (ss_cold, 70 °C) | 55 to 110 | mV | model search, macro amplitude | CI |
| Model against transistors | model_match | code 16, Cp 2 pF | 0.97 (ss_cold) | 3.23 | 3.23 (tt) | at most 10 | % | model and macro | CI |
| AGC loop overshoot | agc_loop | 4-LSB trim step at the regulated point, code 16 to 20 | 0 | 0 | 0 | at most 20 | % | model | CI |
| Lowest drain voltage | xd_valley | Cp 1 to 3 pF | 192.4 (ff_hot, 1 pF) | 318.1 (2 pF) | 403.7 (ss_cold, 3 pF) | at least 100 | mV | macro | CI |
| Supply minus the drain's peak | xd_headroom | Cp 1 to 3 pF | 114.6 (ss_cold, 1 pF) | 608.8 (2 pF) | 952.1 (ff_hot, 3 pF) | at least 120 | mV | macro | CI |

xd_headroom misses its limit at ss_cold with Cp 1 pF, where the drain peaks at 1.51 V. The
drain's DC level still moves when the duty bench records, so the drain figures may change with a
longer settling. At Cp 1 pF the amplitude found by envelope balance depends on the run's history
by up to 7 % (79.30 against 73.89 mV at tt and code 24), because the gate's DC level still drifts
there. Every amplitude is taken at ngspice's reltol of 1e-4, which reads 2.5 to 5.4 % below 1e-5
at tt.

### Clock output

| Parameter | Row | Conditions | Min | Typ | Max | Limit | Unit | Source | Run |
|---|---|---|---|---|---|---|---|---|---|
| Duty cycle | duty | steady oscillation, Cp 2 pF | 49.95 (ss_cold) | 50.51 | 50.51 (tt) | 40 to 60, stretch 45 to 55 | % | macro | CI |
| Duty cycle, mismatch | duty_mc | ten seeds at each corner | 46.82 (ss_cold, seed 3) | | 52.98 (tt, seed 1) | 40 to 60, stretch 45 to 55 | % | macro | CI |
| Duty cycle at the ends of Cp | duty_cp | tt, Cp 1 and 3 pF | 50.35 (3 pF) | | 51.47 (1 pF) | 40 to 60 | % | macro | CI |
| Supply pushing | pushing | from .ac at the regulated operating point, VDD to VDD + 50 mV | 0.036 (tt) | 0.036 | 3.31 (ff_hot) | at most 10 | ppm/V | macro | CI |
| Comparator duty at 55 mV, mismatch | clksq_duty_mc | comparator alone, ten seeds at each corner | 47.89 (ss_cold, seed 2) | | 50.88 (ff_hot, seed 9) | 40 to 60, stretch 45 to 55 | % | block | CI |
| Rise and fall delay difference | clksq_skew | 55 and 110 mV on the gate | 13.4 (tt, 55 mV) | 29.9 | 43.4 (ss_cold, 110 mV) | at most 150 | ns | block | CI |
| Kick-back on XG | clksq_kick | 55 and 110 mV on the gate | 0.226 (tt, 55 mV) | 0.446 | 0.457 (ff_hot, 110 mV) | at most 0.5 | mV | block | CI |
| Comparator supply current | clksq_idd | 80 mV on the gate, CV²f of CLK included | | 0.084 | | at most 0.1 | uA | block | CI |
| Duty cycle at the trimmed code, mismatch | trim_duty_mc | 27 °C, Cp 2 pF, the seeds of amp_trim_mc | 50.00 (seed 2) | | 52.66 (seed 1) | 40 to 60 | % | macro | CI |
| Clock reference settling after power-up | clkref_powerup | within 1 mV of its final value | 176 (ff_hot) | 287 | 408 (ss_cold) | at most 500 | us | block | CI |

Pushing is taken from .ac, because a transient's trapezoidal steps lower the frequency by more
than the figure. ngspice's devices are silent in transient, so no jitter is given.

### Peak detector

| Parameter | Row | Conditions | Min | Typ | Max | Limit | Unit | Source | Run |
|---|---|---|---|---|---|---|---|---|---|
| Trip amplitude minus VREF | det_trip_error_mc | rising amplitude, ten seeds at each corner | −2.34 (ff_hot, seed 7) | | 3.88 (ss_cold, seed 8) | −4 to 4 | mV | block | CI |
| AMP_HI valid after PD_EN rises | det_wake | running gate at 86 and 74 mV | | 0.598 | 0.598 (tt, 74 mV) | at most 1 | ms | block | CI |
| Detector current with PD_EN low | det_off_current | running gate | 0.140 (ss_cold) | 0.189 | 0.526 (ff_hot) | at most 2 | nA | block | CI |
| XG load change between PD_EN high and low | det_xg_load | charge over ten cycles | 5.68 (ss_cold) | 7.98 | 9.25 (ff_hot) | at most 10 | fF | block | CI |
| Peak follower phase margin | detector_loop | tracking operating point | 86.1 (ff_hot) | 87.1 | 88.0 (ss_cold) | at least 45 | deg | block | CI |
| Restore DC error, mismatch | restore_dc_error_mc | 80 mV at fs, ten seeds at each corner | −1.67 (ss_cold, seed 3) | | 1.70 (tt, seed 4) | −1 to 1 | mV | block | CI |

restore_dc_error_mc misses its limit. The fading clamp of the detector's enable one-shot still
pushes its input node when the error is read, and its strength follows the mismatch between the
clamp and its replica.

### Trim engine

| Parameter | Row | Conditions | Limit | Run |
|---|---|---|---|---|
| Failed checks of the self-checking testbench | trim_bench | around the model, Icarus, nine parameter sets and flag sources | at most 0 | 0, CI |
| Unknown outputs after reset | trim_reset | Icarus, CLK stopped | at most 0 | 0, CI |
| Routing DRC and antenna violations | flow_violations | kit's OpenROAD flow, sky130hd | at most 0 | 0, CI |
| Worst setup or hold slack, slow corner | flow_slack_slow | 5 % derate | at least 0 ns | 0.649 ns, CI |
| Worst setup or hold slack, fast corner | flow_slack_fast | 5 % derate | at least 0 ns | 0.196 ns, CI |

The routed engine holds 39 flip-flops in 2143 um² of cells.

## Trim sequence

The trim engine has these ports. It is clocked by the macro's own CLK.

| Port | Direction | Description |
|---|---|---|
| clk | in | the macro's CLK |
| rst_n | in | asynchronous reset, active low; sets PD_EN to 0 and the code to 16 without a clock |
| start | in | its rising edge, through two flops, begins a search; tie it high at power-up or pulse it for at least two CLK periods; a start during a search is ignored |
| amp_hi | in | the macro's AMP_HI |
| pd_en | out | drives PD_EN |
| trim[4:0] | out | drives TRIM4 to TRIM0 |
| done | out | 1 when the search has ended and the code is held |

### Power-up

Hold rst_n low while VDD, IBIAS and VREF come up. The engine then drives code 16 and PD_EN = 0
with no clock. Release rst_n once the supply is stable.

The oscillator starts by itself at code 16, and its envelope grows with a time constant of the
order of 100 ms. Wait until CLK runs at 107.87 kHz before you raise start, because the engine
runs on CLK. The time from the supply step to 90 % of the steady amplitude is 1.24 to 1.29 s at
70 °C on the model (startup_model). The model starts the envelope at the supply step. On
transistors the gate's DC level first settles through Rb, and the envelope can't grow until it
has, so a part starts later than this. You can also tie start high at power-up: the engine counts
its first wait in CLK cycles, which begin once the gate reaches about 2 mV, and the wait covers
the rest of the start-up.

### Search

When start is taken, the engine sets PD_EN and TRIM4 and waits START_CYCLES cycles of CLK before
its first decision, so that AMP_HI becomes valid (within 1 ms, det_wake) on a settled amplitude.
It then decides TRIM4 to TRIM0 in turn, from the MSB. For each later bit it sets the bit, waits STEP_CYCLES
cycles of CLK for the regulator to settle at the new code, and decides on the majority of three
samples of AMP_HI taken through a two-flop synchroniser. The bit is kept while AMP_HI is 1 (the
amplitude still exceeds VREF at the higher code) and cleared while AMP_HI is 0.

| Phase | CLK cycles | Time at 9.27 us a cycle | PD_EN |
|---|---|---|---|
| wait after start, with TRIM4 set (START_CYCLES) | 131 072 | 1.215 s | 1 |
| each of the next four bits (STEP_CYCLES) | 131 072 | 1.215 s | 1 |
| whole search, start to done | 655 360 | 6.075 s | 1, then 0 |

The three samples of each decision lie 64 cycles apart at the end of its wait. The waits come
from the model's parameter sets at every corner and Cp (tests/cases/model): the slowest start-up
from 3 mV to within 1 % of the balance is 0.60 s (ff_hot, Cp 3 pF), and five of the slowest
closed-loop envelope time constants plus the detector's wake time make 0.76 s (code 31, ss_cold,
Cp 3 pF), so the waits hold margins of about 2 and 1.6.

The search ends on the largest code at which the amplitude exceeds VREF, so the trimmed
amplitude lies at most one code step above 80 mV plus the detector's trip error. The engine
then clears PD_EN, which turns the detector off, and raises done. TRIM keeps the code until the
next reset.

### Outcomes

| Outcome | What it means |
|---|---|
| done = 1, code 1 to 30 | normal trim; AMP_HI was 1 at the code and 0 at the next one up |
| done = 1, code 31 | AMP_HI was 1 at every code tried, up to code 31, or AMP_HI is stuck high |
| done = 1, code 0 | AMP_HI was 0 at every code tried, down to code 1, or AMP_HI is stuck low |

At 27 °C code 31 gives at most 71.37 mV with Cp 1 pF and code 0 at least 85.33 mV with Cp 3 pF
at every process and supply corner (reach_high, reach_low). A part within Cp 1 to 3 pF should
therefore end at neither code. When one does, check the part and the tester's VREF, IBIAS and
PD_EN before you accept the code.

Read trim[4:0] after done and store it where your chip keeps its trim values, because the reset
returns the code to 16.

### When done does not rise

If done has not risen well after the search time above, the clock has stopped. The engine is
clocked by the macro's own CLK, so a stopped oscillator also stops the search. Check that XG
swings and that CLK runs at 107.87 kHz. Pull rst_n low to recover. The asynchronous reset
returns PD_EN to 0 and the code to 16 without a clock, and the oscillator can then start again
at the reset code.

Note that a code alone should not stop the oscillator. At the three corners the negative
resistance stays at or above 1.365 MOhm at codes 0 and 31 with Cp 1 to 3 pF (rneg_codes). It is
unimodal in the core's gm, so no code between the two ends reads less than both. The crossing runs outside CI (`make crossings` on commit
54482c2, 2026-12-24) read down to 1.15 MOhm at code 31 with Cp 3 pF at ss_hot (ss, 1.62 V,
70 °C). That is still above the resonator's 1.1 MOhm, but the envelope there grows slowly.

## Plots

Each plot is written by `make plots` from the run folder that its make variable names.

| Plot | Data | Command | Run |
|---|---|---|---|
| doc/rneg_cp.png | build/rneg-cp/spec/values.csv | `make rneg-cp`, then `make doc/rneg_cp.png` | sweep (commit 5194009, 2026-12-24) |
| doc/duty.png | build/signoff/tine/spec/values.csv of the CI clone | `make doc/duty.png SIGNOFF_RUN=CLONE/build/signoff/tine` | CI (commit 81af704, 2026-12-24) |
| doc/amp_codes.png | build/model/codes.csv (MODEL_RUN) | `make model-params`, `make model-record`, then `make doc/amp_codes.png` | model, parameter sets of commit 3b5c027 |
| doc/startup.png | build/model/startup.csv (MODEL_RUN) | the same, then `make doc/startup.png` | model, parameter sets of commit 3b5c027 |

### Negative resistance against Cp

![rneg against Cp at every corner](rneg_cp.png)

The negative resistance at start-up bias and code 16 stays above 1.65 MOhm from Cp 1 to 3 pF at
every corner. It is lowest at ff_hot, where the MIM capacitors are low and the start-up current
is high, and it peaks near Cp 1.5 to 2 pF.

### Duty cycle over corners and seeds

![duty over corners and seeds](duty.png)

The diamonds are the runs without mismatch, and the dots are the ten seeds at each corner. Every
point lies within the stretch goal of 45 to 55 %.

### Model amplitude against code, and start-up

![model amplitude against code](amp_codes.png)

![model start-up envelope](startup.png)

The amplitude against code at Cp 1, 2 and 3 pF and the start-up envelope at Cp 2 pF come from the
real-number model with the parameter sets of tests/cases/model, one for each corner at its own
temperature. The model lies within 3.3 % of the transistors at code 16 and Cp 2 pF
(model_match, CI). At Cp 3 pF and low codes it reads up to 6 % high, so a Cp 3 pF part trims
slightly below the model's crossing of the trip amplitude.
