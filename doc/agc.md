# Amplitude regulator and trim DAC

The regulator (`agc`) is a Vittoz amplitude regulator that sets the Pierce core's current. Its
trim DAC (`trim_dac`) holds the array of equal nMOS units whose ratio sets K_eff, the only
quantity that the trim code changes. This note describes the design, gives the law that you
need for the model, and lists the figures with the runs that made them.

## Operation

T1 and T2 are equal pMOS devices (4 x 8/1 um each). T1 senses the gate: its gate is coupled
to XG through Cin (1 pF) and held at VA's DC level through R1, so T1 is a diode whose average
current rises by I0(x) with the gate swing, x = a*A/(n_p*UT). T1's current is sunk by
(B + legs) units of the K_eff array, T2's current by the array's U diode units, so that
T1 carries K_eff times T2's current. T2's source sits dV below VDD on the degeneration R.

R is 24 units of the IAGC diode in weak inversion, with the diode's gate and source. Its
forward current is I_f = 6*IAGC at every supply and corner, and in weak inversion it conducts
I_f*(1 - exp(-dV/UT)). T2's current falls with its source drop as exp(-m*dV/UT), where
m = 0.79 at tt (0.72 to 0.89 over the corners) because the kit's pMOS subthreshold slope is
larger than its body factor. The loop therefore settles at

    exp(-dV/UT) = (I0(x)/K_eff)^(1/m)
    I_out = M*I_f*(1 - (I0(x)/K_eff)^(1/m))
    I_out(0) = M*I_f*(1 - K_eff^(-1/m))

with M = 60 from the output mirror. The current falls to zero where I0(x) = K_eff, as in the
classic regulator, but the start-up current follows IBIAS and a device ratio, not VDD - VTp.
At a fixed start-up current, gm_start = I_out(0)/(n*UT) rises 7 % at ss_cold and falls 11 % at
ff_hot with UT, which is the direction that the Rn window moves with the MIM corners.

The output mirror is filtered (tau_f = R_f*C_f, R_f a replica-biased nMOS at the trickle
current). The trim DAC mirrors VD2 directly, so the bias loop does not include the filter.
A filter inside the bias loop is slowed by its positive feedback, by about five times near the
set point.

R1 is one pMOS whose well (m1) follows half of T1's gate swing through a capacitive divider
(xca, xcb) and whose gate (g1) follows the well through xcg. Source and drain are then
exchangeable, so R1 conducts 2*Is*sinh(V/2UT) whatever its threshold, and mismatch cannot break
its symmetry. Its DC error depends on the divider's ratio only: xca is larger than xcb by the
well's own capacitance to ground, which is an estimate (30 fF) to be replaced by the extraction.
Each fF on m1 moves the error by about 0.06 mV.

## Trim DAC

| code | legs | K_eff (units) | start-up current (tt) |
|---|---|---|---|
| 0 | 31 | 67/30 = 2.233 | 1.50 uA |
| 16 (reset) | 15 | 51/30 = 1.700 | 1.23 uA |
| 31 | 0 | 36/30 = 1.200 | 0.74 uA |

The array holds 30 diode units, 36 base units and legs of 1, 2, 4, 8 and 16 units, all
nfet_01v8 1 by 4 um, so K_eff is a count of units and moves by 1/30 a code. A leg is on while
its TRIM bit is low. Its switch (nMOS 2 by 0.5 um) sits between the leg's sources and VSS and
is driven from a bit inverter, so that it sees the whole supply. A switch on the drain side
sees only VA, 0.8 V at ss_cold, and nearly turned the legs off there.

## Sizes

| device | size | reason |
|---|---|---|
| Cin | 1 pF | T1 sees about 85 % of XG; a larger Cin raises the sensor's gain, and then the current stays high up to larger amplitudes, which clips the drain at Cp 1 pF |
| T1, T2 | 4 x 8/1 um each | below 1.5 nA a square at start-up, where the slope factor stays near 1.6 |
| C3 on VA | 6 pF | T2's gate moves about 10 mV at fs; dominant pole of T1's diode loop |
| R | 24 units, 2/2 um | I_f = 6*IAGC sets 1.2 uA at the reset code |
| IAGC diode | 4 units, 2/2 um | 1.25 nA a square at 5 nA; the trickle and replica sinks copy it at the same width |
| R1 | 72/0.5 um | about 0.2 uS; T1's gate pole near 30 kHz keeps the diode loop's phase margin |
| xca, xcb | 246 and 206 fF | divider of m1, xca larger by m1's own capacitance |
| xcg | 1 pF | g1 follows m1 against about 12 fF of its own load |
| R1 replica | 4/0.5 um at 0.3 nA | its VSG leaves the sink 0.16 V at ss_cold |
| filter pair | 1/4 um each | mismatch moves tau_f by about 10 % |
| C_f | 2.8 pF | tau_f of 0.26 to 0.30 ms |
| output mirror | 15 units on VNG, pMOS 1 to 120 | M = 60 |

## Figures

The rows of the regulator and the DAC (rneg and its code rows, reach_low, reach_high,
r1_dc_error, r1_dc_error_mc, tau_f, reg_startup, and the blocks' own rows agc_start_current and
dac_keff) are in the README's results table, with the CI run that made them. The macro runs on
the drawn core, regulator and DAC, extracted.

Gate amplitude at the balance, from single runs of the long deck that is now the settle bench
(then named osc), with the start set near each balance (`signoff sim signoff/tine.toml osc --corner C --at cp=.. --at code=.. --at astart=..`,
2026-12-24, regulator and DAC extracted; the Cp 1 pF points at code 16 and the code 31 points
with the merged extraction of tools/extract.tcl):

| code | Cp 1 pF | Cp 2 pF | Cp 3 pF |
|---|---|---|---|
| 0, tt | 115.8 mV | 101.4 mV | 86.9 mV |
| 16, tt | 92.5 mV | 78.3 mV | 65.7 mV |
| 16, ss_cold | 86.5 mV | 74.6 mV | 64.1 mV |
| 16, ff_hot | 101.8 mV | 88.4 mV | 74.5 mV (extrapolated 0.5 % past the windows) |
| 31, tt | 62.5 mV | about 47 mV (not bracketed) | about 37 mV (not bracketed) |
| 31, ff_hot | 73.7 mV | | |

At Cp 1 pF the growth rate stays near +10 /s from 44 to 64 mV and changes to -7 /s by 98 mV (tt),
which fits the review's finding that Rn peaks near 15 uS at Cp 1 pF and falls above it. The
balance is sharp, but a start far from it moves by only a few per cent in a run.

## Start margin against the trim range

rneg at the reset code and at the end codes, for every Cp and corner, is judged by the rows rneg,
rneg_code31_cp1, rneg_code0_cp3 and rneg_codes (README). At the crossings of doc/crossings.md,
rneg_codes misses only at code 31 with Cp 3 pF (1.15 MOhm at ss 1.62 V 70 C), a pair that no part
trims to.

## Open items

- The DAC's units at VA's level give K_eff 6 to 12 % above the unit count (keff_drain_gain in
  signoff/pending); the law above takes the count.
- The schematic's output device (w=120 nf=120) and the 120 drawn fingers differ by 3 to 4 % in
  current (agc_output_nf); the macro runs on the drawn fingers.
