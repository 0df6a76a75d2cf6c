# Design failures

Each entry is a failure met while the circuit was designed, with its cause and the fix that
followed. Figures are from the schematic, run with `signoff sim signoff/tine.toml BENCH --corner tt`
(or a hand-run ngspice deck where an entry says so) while the circuit was designed on 2026-12-23
and 2026-12-24, at the typical corner unless stated. Each entry's figures were taken before its fix.

## Regulator bias loop latched at zero or full current

The first regulator had T2 diode-connected, with T1's gate fed from T2's gate through R1. The
positive feedback loop through the pMOS mirror then has a gain of 1 + ln(K_eff), above one, so
the operating point was unstable and the transient ran to zero current or to 2.3 mA.

Fix: T1 is the loop's diode (its gate reaches its own drain through R1) and the mirror diode sits
on T2, as in a beta multiplier. The loop gain is then 1/(1 + ln K_eff).

## Regulator collapsed with a slow R1

With nMOS T1 and T2, T1's gate sits near 0.45 V, so R1's pMOS pair (gates at VSS) ran at about
13 pA and R1·Cin was 4 ms. The positive path through the mirror filter was faster than the
negative path through R1, and the bias loop collapsed within 1 ms.

Fix: see the next entry. The rule kept is that R1·(Cin + Cg) must be well below the filter's
time constant.

## R1 rectified the gate swing by 9 mV

R1's odd-symmetric pair was driven by an 80 mV sine through Cin and held T1's gate 9.3 mV off its
source's DC level. At 100 pA the common well (about 15 fF) could not follow at 108 kHz, which breaks
the symmetry that the tanh law assumes.

Fix: T1 and T2 became pMOS, so T1's gate rests near VDD − 0.8 V and R1's gates can sit 0.7 V below
the well. The pair now runs near 2 nA and the in-circuit error is below 0.2 mV from 40 to 120 mV.

## Regulation too weak for the reset code

The regulator current at 80 mV was 0.78 of its start-up value, against about 0.4 needed. T1 ran at
W/L = 4, where the pMOS is already in moderate inversion (slope factor above 2 at 20 nA a square),
and DIBL at L = 1 between T1 and T2 (drains at 0.75 V and 1.4 V) raised the effective K by 1.55.

Fix: T1 at W/L = 32, K = 1, and K_eff set by the trim DAC's mirror ratio alone.

## Regulator still settling in the fit window

The filter's time constant was near 0.8 ms, so the core current was still falling at 2.5 ms and the
envelope grew from both starts.

Fix: one filter device and 1 pF, for a time constant near 0.2 ms; the osc bench now settles for
1.5 ms before its 300-cycle fit.

## Output mirror twice as strong as designed

Decks run by hand with plain ngspice gave a start-up current of 1.03 µA, but the sign-off runs gave
1.93 µA. The sign-off command starts ngspice with `ngbehavior=hsa`, under which the kit's nf
parameter splits the width into fingers the way the layout does. Without it the 172-finger output
device conducted as one 172 µm device with half the current.

Fix: hand-run decks use the same start-up file as the sign-off runs, and R was raised to give
1.07 µA at the reset code.

## Detector restore and comparator

The amplitude detector's restore gate was first biased by a long nMOS sink that sat in triode, and
its gate area spoiled how the gate follows the well, so node N sat 6.5 mV low. The gate now leaks
to VSS through an off device only (−0.5 mV). The comparator's nMOS second stage raised AMP_HI with
the hold node still 2.5 mV below the reference, and with the output held low the disabled block
drew 348 nA through both input devices. The second stage is now a pMOS matched to the mirror load,
and the disabled output is parked high.

## Regulator latched after a supply ramp

A supply ramp from 0 V with every node discharged left the regulator at 6 % of its operating-point
current. The ramp lifted R1's gates with the well through their coupling capacitor, so R1 stayed
off, T1's gate stayed near VSS and VA sat at VDD. A second state appeared once a start-up pull
was added: VA near VSS with T1's gate 1.1 V above it, because the same gates were then held far
from their replica level.

Fix: a start-up pMOS (xsu) from VA to T1's gate, gated by the output diode so that it sees 0.5 V
only while the loop is dead and about 0.1 V once it runs, and two nMOS diodes that keep R1's gates
within a threshold of their replica level after large steps. The ratio after the ramp is now
0.973 to 0.986 over the corners.

## Detector's all-zero operating point at ss_cold

With every source at zero, the slow corner could not find the operating point of the whole macro,
and the failure was traced to the amplitude detector alone. The start-up deck leaves the detector
out, since it is off during start-up; the detector's own power-up is an open item.

## Amplitude by linear interpolation between distant starts

The first osc bench interpolated the zero-growth amplitude between one low and one high start.
The envelope's growth rate is nearly flat up to about 100 mV at Cp 1 pF and then falls steeply, so
starts at 24 and 132 mV gave 61 mV where the envelope balances near 110 mV, and 75 mV at Cp 2 pF
where it balances at 93 mV.

Fix: the bench now runs five starts of one circuit (low, high and three bisection steps) and
interpolates between the closest growing and decaying runs.

## Regulator gate coupling lowers the negative resistance

With an ideal 1.07 µA source in place of the regulator, Rn at Cp 1 pF and tt was 2.26 MOhm;
with the regulator it was 1.87 MOhm. XD reached the output mirror's gate through the output
device's overlap capacitance, which loaded XD with about 0.7 µS at fs, and Cin costs about
0.25 MOhm more. A 5 pF capacitor on the output mirror's gate recovered part of it (1.95 MOhm);
Rn at ff_hot with Cp 1 pF is still 1.42 MOhm and stands in the open items.

## Detector restore pair under mismatch

The restore of node N was two pMOS in series with their well on the middle node. Its DC path for
MID was a pMOS from VM with its gate on G, which at the follower's VSG conducted nearly as much as
the restore itself and loaded the divider, so N sat 11 to 13 mV below VM
(`signoff sim signoff/tine.toml detrestore --corner tt`, 2026-12-24). A biased sink on G (tried
for the wake) then moved the error to +1.9 mV at ss_cold and -2.3 mV at ff_hot.

Fix: one pMOS from VM to N with its well and gate on the midpoint, as in the clock reference, the
MID path turned off (gate on its drain), G leaked through an off device again, and the N-side
divider capacitor set to 7.35 um against the stray on MID. restore_dc_error now reads -0.03 to
0.19 mV over the corners and restore_dc_error_mc -0.04 to 0.26 mV over ten seeds at every corner
(`signoff sim signoff/tine.toml detrestore --samples 10 --corner tt,ss_cold,ff_hot`).

## Detector trip error: attempts

The trip bench (dettrip) ramps the gate amplitude by 20 mV/ms and takes the amplitude of the
cycle before AMP_HI rises. Each attempt below was run with
`signoff sim signoff/tine.toml dettrip --corner tt` (and the corners or `--samples 10` where
given) on 2026-12-24.

1. Pairs of 64 um2 in the peak detector's OTA (inputs 16/4, loads 8/8, later inputs 8/4) and a
   6 pF coupling capacitor. The trip moved to +16.5 to +18.6 mV at tt and +13.5 mV at ss_cold.
   The OTA input loaded N by 4 to 6 %, its larger output node left HOLD 7 mV under the peak of N,
   and a restore of W/L 1.5 at L=1 drew more than the 20 nA follower could source, which pulled
   VM down by 9 mV. With loads of 128 um2 the peak loop's phase margin fell to -2 deg.
2. The OTA tail raised to 600 nA with the 64 um2 pair, and then a 20 nA limit in series with the
   charge device. HOLD then tracked the peak of N within 2 mV in steady state, but overshot it by
   17 to 22 mV on the first peaks after the operating point, which the 0.4 nA bleed takes tens of
   milliseconds to remove. The trip read +14.3 mV at tt.
3. The first cut's OTA inputs (4/2), loads of 16 um2 (4/4), an 8 pF coupling capacitor, the
   comparator pairs at 128 um2, followers at 640 um2 and sources of two 2/20 devices in series.
   Ten seeds give 0.56 to 7.25 mV at tt (sigma 2.2 mV) and 1.39 to 8.04 mV at ff_hot (sigma 2.3);
   at ss_cold 8 seeds give -0.48 to 6.02 mV and two do not trip inside the ramp. The OTA pair is
   still the largest part of the spread, and the systematic part (about +3 mV at tt and +5 mV at
   ff_hot) comes from the OTA's load on N near each peak. This is the state kept.

## Detector wake and operating point at ss_cold

With PD_EN low, VM is not biased and sits near 0.4 V. When PD_EN rises, VM steps up by about
0.4 V, MID and G follow through their capacitors, and the restore keeps its low off-state current,
so N is restored only over milliseconds. Restoring N also moves the DC level of XG through the
coupling capacitor, because the gate's own capacitance is smaller. detwake reads AMP_HI still
wrong 1.4 ms after enable at 74 mV (tt) and at 86 mV (ff_hot). A sink from NB on G brought G back
in tens of microseconds but moved the restore's DC error by corner (see above), so it was taken
out. A keep-alive that holds VM near its enabled level needs a current reference while disabled,
which the block's ports do not bring.

The operating point with PD_EN low, and the all-zero one, still fail at ss_cold ("Transient op
failed, timestep too small") in detwake and detstart. Adding a diode on G, or giving MID its old
DC path, did not help.

## Detector off current

The first cut drew 40 nA at ff_hot with PD_EN low, through minimum-length switches and logic that
sit across the full supply while disabled. With every such device at L=1, detwake reads 0.055 nA
at tt and 0.072 nA at ff_hot (`signoff sim signoff/tine.toml detwake --corner tt,ff_hot`).

## Envelope growth set by the simulator's tolerance

At the default reltol of 1e-3 the growth rate of one start (tt, Cp 2 pF, start 0.116, window 1.5
to 2.3 ms) read -1.84, +5.70 and -6.81 /s at maximum steps of 46, 93 and 185 ns, so the old osc
bench's 92.96 mV carried an error of several millivolts. The envelope moves by about 1e-5 of its
amplitude in a cycle, and the default tolerance lets the core's current err by more than that.
At reltol 1e-4 the same start reads -1.14 /s at 93 ns against -1.01 /s at reltol 1e-5, so the osc
bench now runs at reltol 1e-4 and a 93 ns step (scratch decks through `signoff sim`, tt,
2026-12-24).

## Gate amplitude drifting after each move

The first three-window osc bench took the growth from the gate amplitude. After each step of the
motional resistance the regulator's filter node settles with a time constant of about 0.23 ms,
and the gate amplitude follows the motional current through a load network whose transfer moves
with the core's current, so the gate kept creeping by about 1e-3 of its amplitude over a window.
Two starts at tt then gave 83.97 and 90.98 mV. The growth is now taken from the motional current
(the voltage across Lm), which moves only with the resonator's energy, and cycles that reach into
a move are left out; starts of 0.105 and 0.125 then give 94.71 and 94.55 mV (scratch copies of
the osc deck that took the motional current from the voltage across Rm, tt, Cp 2 pF,
2026-12-24; the bench reads it across Lm, which a move of Rm does not disturb).

## Detector hold clear stopped the macro's operating point at ss_cold

An nMOS that cleared HOLD to VSS while PD_EN was low made every operating point of the whole
macro fail at ss_cold (all node voltages NaN, "Transient op failed"), so rneg, osc and duty gave no
figure there (`signoff sim signoff/tine.toml rneg --corner ss_cold`, 2026-12-24). Neither a
1 GOhm diagnostic path on any detector node nor other device sizes changed that; removing the
clear device did. HOLD now keeps its last level while disabled and the bleed lowers it slowly,
which the trim engine's settling count must cover. rneg at ss_cold is back at 1.69 to 2.52 MOhm.

## Core layout: shared tap rings and the MIM's metal3 keep-out

The first layout of the core stacked MN1, Rb and the replica diodes so that their tap rings
overlapped and formed one ring. Magic refuses that ("This layer can't abut or partially overlap
between subcells"), because the ring's tap contacts belong to each device's own cell. The same
run found the metal3 islands of the XG and XD via stacks too small (met3.6, 0.14 um2 against
0.24) and 0.2 um from the capacitors' plates, where the rules ask 1.34 um from the MIM layer
(capm.11) and 0.4 um from a wide plate (met3.3d). The run was
`magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pierce_core.tcl`
on 2026-12-24, with Magic's DRC at the end of the script (16 errors).

Fix: every device keeps its own ring, 0.3 um from its neighbour's, and short local-interconnect
straps join the rings. The via stacks carry 0.5 um squares of metal3, and C1 and C2 sit 20.1 um
from MN1's centre, which leaves 1.42 um from each island to the MIM layer. Magic's DRC and the
kit's KLayout deck then report no error (`signoff run signoff/pierce_core.toml`).

## Kit nfet evaluates to NaN at zero drain voltage at ss_cold

The all-zero operating point of the detector failed at ss_cold with every node voltage NaN. A
single sky130_fd_pr__nfet_01v8 of W=0.42 and L=20 with all four terminals at 0 V reproduces it at
ss and 0 C, while L=19, L=16 or W=0.5 converge, and so do tt and ff_hot. The device evaluates to
NaN whenever its drain and source are at the same voltage (scratch decks through
`signoff sim --corner ss_cold`, 2026-12-24). The peak detector's bleed was such a device, and
HOLD at VSS gives it zero drain voltage, which also explains the hold clear entry above.

Fix: the bleed is W=0.42 and L=16 (about 0.13 nA). detstart now gives an AMP_HI ratio of 1 at
every corner (`signoff sim signoff/tine.toml detstart --corner tt,ss_cold,ff_hot`, 2026-12-24).
Any nfet of W=0.42 and L=20 elsewhere in the macro will fail the same way.

## Detector input switch in weak inversion at ss_cold

The input switch from N to the peak detector was an nMOS with its gate at VDD. At ss_cold N
peaks near 0.97 V, so the switch was in weak inversion at the top of each cycle and IN fell 2 to
12 mV short of the peak of N, depending on the seed. Three of ten seeds did not trip inside the
ramp (`signoff sim signoff/tine.toml dettrip --corner ss_cold --samples 10`, 2026-12-24).

Fix: a pMOS switch in a well on IN carries the peak, with the nMOS kept beside it for the low VM
of the disabled state (see the gate load entry below).

## Slow FORCE edge left the peak detector input floating

FORCE came straight from a NOR driven by the slow DLY ramp, so for about 10 us both input
switches were half off. IN floated, and H was charged 30 to 40 mV above every peak, which the
bleed then took 0.5 ms to remove. AMP_HI stayed wrongly high until 0.65 ms at ss_cold (scratch
copy of dettrip that writes the internal nodes, ss_cold, 2026-12-24).

Fix: two inverters after the NOR square up FORCE and FORCEB.

## Detector gate load with a pMOS-only input switch

With only the pMOS switch, the switch is off while disabled, because VM then floats near 0.2 to
0.4 V. The off-state load on XG lost IN and the peak detector's input gate, and det_xg_load rose
to 13.7 to 22.6 fF (`signoff sim signoff/tine.toml detwake --corner tt,ss_cold,ff_hot`,
2026-12-24).

Fix: an nMOS beside the pMOS keeps IN on N in both states, and the OTA input pair is W=1, L=1
instead of L=2, which halves the gate capacitance that comes and goes with PD_EN. det_xg_load
now reads 5.7 to 9.25 fF.

## Replica well forward-biased while disabled

A pMOS replica that released a clamp gate had its well on its own source, which sat below the
clamp gate once a pull-up drove that gate to VDD. The junction conducted 3 uA at ff_hot with
PD_EN low (`signoff sim signoff/tine.toml detwake --corner ff_hot`, 2026-12-24). The wells were
moved to VDD, and the circuit was later dropped (see the next entry).

## Detector clamp release: attempts

At enable the one-shot holds N and MID at VM and G at VSS, then releases the clamp gates
through diode-connected replicas whose current falls as 1/t. Its aim is an N that starts within
a millivolt of VM. Each attempt was judged with scratch copies of dettrip and detrestore at tt,
ss_cold and ff_hot on 2026-12-24.

1. The nMOS clamp of N alone. In weak inversion it conducts far more below VM than above, so the
   fading clamp rectified the swing and held N 14 mV above VM for milliseconds at tt. The restore
   error at 2.5 to 3 ms still met its nominal row, at +0.60, -0.85 and +0.27 mV (commit db240fb).
2. A pMOS clamp of N beside the nMOS, with its own replica of equal ratio and gate capacitor so
   that the two fading currents match. With replicas and clamps of different lengths N settled
   at -7.3, -4.8 and -11.4 mV (tt, ss_cold, ff_hot), and with equal lengths at +7.9, +11.4 and
   +2.4 mV. The balance depends on the threshold's length dependence and the slope factor of
   each type, and a pMOS clamp held N poorly, because its VSG at the VM level is close to its
   threshold.
3. The N clamp cut off hard when FORCE falls. The restore then took N to within -1 to -5 mV in
   some 50 us, but the result still depended on how MID and G were released. Cutting the MID and
   G clamps as well let MID and G drift by tens of millivolts over milliseconds (G to -92 mV at
   ss_cold), and leaving them on their fading clamps left N at -5.4 mV at ff_hot with MID 11.6 mV
   above VM, so AMP_HI came up only 1.24 ms after enable at 86 mV.

Two side changes were also tried. Turning the peak detector's charge device off while H is
clamped kept the clamp from feeding up to 200 nA into VM. A small copy of the VM follower
absorbed the replica's discharge, which had lifted VM by 28 mV at the release. Both removed a drop
of VM at the release that had been offsetting the rectification of attempt 1, so N came out
higher, and detrestore read +2.9 mV at tt and +3.2 mV at ff_hot. They were taken out.
A larger clamp (W=6, L=0.45) and replica (W=1.26, L=4.5), to reduce mismatch in the fading
current, pushed N further up, with detrestore at +1.2 to +5.5 mV over ten seeds.

The design keeps attempt 1 with the squared FORCE and the new input switch. detrestore, which
enables the detector at 20 us as in use, reads +0.75, -0.58 and +0.45 mV (tt, ss_cold, ff_hot),
but ten seeds give -1.67 to +1.70 mV (sigma about 0.7 mV). The spread comes from the mismatch
between each clamp and its replica, which sets how hard the fading clamp still pushes N at 2.5 to
3 ms. With the detector on from the operating point, so that the one-shot does not run, the same
circuit gives +1.04 to +1.70 mV with a sigma of 0.03 to 0.16 mV. restore_dc_error_mc stays in
signoff/pending.

## Detector trip error, second round: attempts

The second round replaced the first round's open-loop peak detector with an auto-zero while
FORCE is high: the peak detector follows VR instead of N, and the comparator's auxiliary pair
trims TRIM until the comparator balances, which nulls the offsets of the OTA and of the
comparator together. Each attempt was run with
`signoff sim signoff/tine.toml dettrip --corner tt,ss_cold,ff_hot --samples 10` on 2026-12-24,
or with a scratch copy of dettrip where stated.

1. Auto-zero with nMOS input switches (commit 4ad42c1). Ten seeds gave -1.34 to +1.20 mV at tt
   and -1.86 to +0.49 mV at ff_hot, but +4.75 to +8.18 mV at ss_cold with three seeds not
   tripping by 92 mV (the input switch entry above).
2. pMOS input switch and squared FORCE. ss_cold came to -2.28 to +3.13 mV. One seed at tt and at
   ff_hot kept AMP_HI high until 0.64 ms, after the bench's check window had opened at 0.6 ms,
   because the clamp release left N 14 mV above VM.
3. The N clamp cut off at the end of FORCE (clamp release attempt 3). All thirty runs met the
   row, at 0.39 to 3.67 mV, but the detector woke in 1.24 ms at ff_hot, and recentring the
   restore moved the trip up to +4.9 mV at ss_cold (scratch copy). A bleed of half the current
   raised ss_cold to +3.7 to +6.4 mV in the same scratch copy and was dropped.

The design keeps attempt 2 with the nMOS beside the pMOS switch and the OTA pair at L=1. The
bench now checks AMP_HI from 1 ms, the wake limit, and starts the ramp at 1.2 ms. Ten seeds give
-1.72 to +1.24 mV at tt, +0.66 to +3.88 mV at ss_cold and -2.34 to +0.43 mV at ff_hot.
