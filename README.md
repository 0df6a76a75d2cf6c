# tine

tine is a hard macro in SKY130 that sustains a 107.87 kHz capacitive MEMS tuning fork. It is the
always-on wake-up timebase of a power-management chip. A single nMOS Pierce core runs in weak
inversion, and a Vittoz amplitude regulator sets its current: high at start-up, then just enough to
hold about 80 mV peak at the gate. A squaring comparator turns the gate signal into a full-swing
clock. A 5-bit trim DAC sets the regulator's set point, and a peak detector with a comparator,
switched on only during trim, tells the tester which side of the reference the amplitude lies.

The circuits are hand-written SPICE on nfet_01v8, pfet_01v8 and cap_mim_m3_1 only, simulated with
ngspice 45. The Pierce core, the regulator and the trim DAC are drawn in Magic from the kit's
device generators, and every macro row runs on their extracted netlists. The bias block, the clock
comparator and the detector are schematics. The real-number model and the trim engine are not
built yet (see `signoff/pending`).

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

RESULTS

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
| `make plots` | a PNG of each drawn cell in doc/ |
| `make start-law` | the osc bench at every corner and Cp and at the end codes, fitted into bench/start.spice by tools/fit_start.py |
| `make trim-step` | the amplitude at two neighbouring codes near 80 mV (12 and 13 by default) at tt, Cp 2 pF |
| `make crossings` | each block's shortest bench once at the crossings of the specification's ranges (crossings/crossings.toml), outside CI |

The test command is `make test`. `bash .ci/run` installs what is missing (make, ngspice, Magic,
netgen, KLayout and the Python packages of `requirements.txt`), checks the kit under PDK_ROOT,
runs `make test` and prints `signoff/pending`. `JOBS="-j 4"` passes a job count to the
simulation targets.

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | one leaf block a file, and the top netlist tine_osc.spice; trim_dac.spice is written by tools/gen_trim_dac.py |
| bench/ | ngspice testbenches; harness.spice feeds the macro through real source impedances; start.spice is the fitted start law |
| layout/ | one Magic script a drawn cell |
| crossings/ | the configuration of the crossing runs |
| tools/ | waveform measurements, the start-law fit, the trim DAC generator and the layout plot |
| tests/ | pytest tests of the measurements; synthetic cases in tests/cases/; planted faults in tests/faults/ |
| signoff/ | the configurations, the copy of the locked limits and the open items |
| doc/ | the design review, the design failures, block notes and layout plots |
