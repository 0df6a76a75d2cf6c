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

## Clock comparator: larger mirrors alone could not reach the offset

The first comparator had three 1 x 1 um mirror pairs behind its input pair and an offset of about
12 mV sigma (`signoff sim signoff/tine.toml clksq --corner tt --samples 10 -j 2 --at amp=55m`,
duty 39.2 to 60.6 %, at commit 514ed93). The kit's mismatch model gives 5.86 mV um per pfet_01v8
and 3.36 mV um per nfet_01v8, and at these currents the slope factors are about 2.15 (pMOS) and
1.58 (nMOS), so an nMOS mirror refers to the input 1.36 times. With every pair at 16 um2 the
three-mirror form still comes to about 3.7 mV. A trial with 48 um2 loads and 64 um2 pMOS mirrors
(same bench, tt, 55 mV, 2026-12-24) put the output crossing 3.5 to 4.3 us after XG's and gave a
skew of 498 ns, because the loads' gates slowed every node.

Fix: one mirror per input pair, in two half comparators with a latch (the next entries).

## Clock comparator: one 5-transistor stage has lopsided edges

A single pMOS pair on one nMOS mirror, with a clamp on its output and a starved inverter after it,
gave the offset, but its rising and falling edges differed by 36 to 247 ns at the output node over
the three corners at 55 and 110 mV, and with a 7 x 7 um mirror the duty at 55 mV was 47.5 % at tt
(the clksq bench with its internal nodes saved, on trial netlists, 2026-12-24). The mirror's diode
lags more on a falling current than on a rising one, and the output leaves a different rail on
each edge (near VSS, or the clamp near 1 V).

Fix: half B is the same stage with XG and REF swapped, and each edge of CLK comes from the rising
output of one half, so the two delays are equal.

## Clock comparator: tail out of headroom at ss_cold

With W/L = 2 input pairs, the two halves' outputs rose 147 and 163 ns apart at ss_cold (55 and
110 mV) against 31 to 55 ns at the other corners (same trial bench, 2026-12-24). Each tail came
within about 60 mV of VDD, where its current follows the tail voltage, and that voltage moves only
while XG is below REF.

Fix: W/L = 8 at the same area (W 16, L 2). The headroom is now 106 to 137 mV at ss_cold.

## Clock comparator: tail charge made the halves unequal

Adding the estimated 30 fF of n-well and wire to each tail raised the skew from 54 to 93 ns to
100 to 162 ns at the three corners (same trial bench, 2026-12-24). The tail moves only while XG
is below REF, so its charge to ground is drawn from the XG side of the pair before each rising
edge, while only the XG device's gate charge is drawn from the REF side before the falling edge.

Fix: a 32 fF MIM capacitor from each tail to XG makes the two charges equal, and the output
inverter's nMOS starve was halved. The skew is 13 to 43 ns.

## Clock comparator: the latch followed the other half's slow edge

With the latch loads starved to 10 or 20 nA, or with a lower latch threshold, the duty moved 1.06
to 2.99 % per mV of offset in one input pair at ss_cold against 0.48 % before (trial netlist with a
DC source in series with the gate, 2026-12-24). The falling output of the other half still held
its latch input on, so an edge of CLK waited for that slower and more offset-sensitive edge.

Fix: latch loads of 100 nA and inputs of 0.6 x 0.6 um, so that a rising output flips the latch by
itself.

## Clock reference did not start from zero

After a supply ramp with every node at 0 V, REF was still 235 mV below the mean of XG after 1.2 ms
at tt and 470 mV at ss_cold (`signoff sim signoff/tine.toml clkref --corner tt --at powerup=1 -j 2`
on the trial netlist, 2026-12-24). VG rose with M through xcgate, and the only paths that set VG and
M are a diode and a pMOS of some GOhm, so xpr stayed off for milliseconds.

Fix: a power-on circuit ties VG to VSS and M and REF to XG for the first 55 to 70 us and releases
them over the next 60 to 120 us. REF now settles within 1 mV in 176 to 408 us.

## Trim DAC layout: tap ends, unused gate contacts and a tap strap

The first drafts of layout/trim_dac.tcl, run in Magic with its DRC check at the end
(`magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc`, 2026-12-24),
reported 8 and then 32 errors. The tap strips' metal1 enclosed their mcon by only 0.03 um at the
strips' ends (met1.5). The switches and inverters carried gate contacts at both ends, and the
unused ones were metal1 islands under the minimum area (met1.6). The strap from the array's tap
ring to the first switch ring passed 0.03 um from a row tap, whose local interconnect runs 0.08 um
past the ring (li.3).

Fix: metal1 reaches 0.06 um past every tap's contact row, each periphery device is generated with
only its wired gate contact (botc 0 or topc 0), and the strap continues a row tap's own line. Note
that the kit's generator centres a device again when a gate contact is dropped, which moved every
terminal by 0.155 to 0.18 um and gave 140 met1.2 errors until the wiring followed. Magic's DRC and
the kit's KLayout deck then report no error (`signoff run signoff/trim_dac.toml`).

## Trim DAC: the ratio at VA's level is not the unit count

The first bench/dac_keff.sp held VA near its level in the regulator (VDD - 0.76 V) and read the
ratio 6.2 % (ss_cold), 8.9 % (tt) and 11.2 % (ff_hot) above (base + legs - code)/diode at code 0,
and a little more at codes 16 and 31 (`signoff sim` of the bench on the schematic, 2026-12-24).
The base and leg units sit at 0.86 to 1.22 V of drain voltage against 0.30 to 0.43 V on the diode
units, and at L = 4 um the drain still raises a weak-inversion current by about 13 % per volt. A
row on that figure cannot tell one missing unit (1.5 to 3.3 %) from the corner spread.

Fix: the row reads the ratio with VA held at VD2's level, where the unit counts alone set it
(0.08 to 0.17 % at the three corners), and the bench still prints the ratio at VA's level as
drain_gain_code0_pct, drain_gain_code16_pct and drain_gain_code31_pct. The regulator's real K_eff
is therefore 6 to 12 % above the count and rises with the supply.

## Regulator layout: draft rule errors and open verticals

The drafts of layout/agc.tcl, run in Magic with its DRC check at the end
(`magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/agc.tcl`,
2026-12-24), reported n-well notches under 1.27 um where a generated device's well stood above
the drawn well (nwell.2a), tap diffusion too close to the gates and diffusion of the next row
(poly.5, diff/tap.3) and an n-tap too near the well's edge (diff/tap.10). The first match
(`signoff extract signoff/agc.toml agc`) split ngd, grf, g1 and the trickle gates of IAGC, because
the metal1 lines at the sides of the arrays had no via to the metal2 lines that end on them.

Fix: every drawn well reaches the top of the generated ones, the taps grow their diffusion only
along their length as the kit's substrate contact does and sit 0.45 um from the diffusion, and
every side line gets a via at each track that ends on it.

## Regulator layout: latch-up distance in the degeneration array

The first `signoff run signoff/agc.toml` (2026-12-24) failed Magic's LU.3 rule: the trickle row at
the top of the degeneration array was more than 15 um of p-diffusion from the only n-tap, which
lay under the array.

Fix: a second n-tap strip above the trickle row, joined to the array's VDD line.

## Regulator layout: R1's DC error after extraction

With the regulator extracted, R1's DC error read -0.944 mV at tt, -0.756 mV at ss_cold and
-1.149 mV at ff_hot against at most 1 mV
(`signoff sim signoff/tine.toml agc --corner tt,ss_cold,ff_hot -j 2`, 2026-12-24), where the
schematic with its wire estimates read 0.070, 0.298 and -0.138 mV. The extraction puts 26 fF from
R1's well m1 to VSS, 14 fF to VA and 17 fF to t1g, and the divider no longer set m1 at half of
T1's gate swing.

Fix: xca from 11.05 to 11.5 um (about 21 fF more), measured at 11.45 um first (-0.066 mV at tt,
-0.321 mV at ff_hot). The error now reads 0.058, 0.390 and -0.236 mV.

## Regulator: trim legs nearly off at ss_cold

With each leg's pMOS switch between VA and the leg's drains, codes 0, 16 and 31 gave 0.71, 0.71
and 0.68 uA of start-up current at ss_cold (`signoff sim signoff/tine.toml agc --corner ss_cold
--at code=0,16,31 -j 2`, trial netlist, 2026-12-24). VA sits only 0.83 V above VSS there, so a
switch whose gate goes to VSS sees about 0.83 V, near the pMOS threshold of that corner.

Fix: an nMOS switch between each leg's sources and VSS, driven from a bit inverter, so that it
sees the whole supply. The codes now give 1.48, 1.20 and 0.68 uA at ss_cold.

## Regulator: narrow copies carried several times their share

The trickle into VD2 and the sink of R1's replica were 0.42 um wide copies of the 2 um wide IAGC
diode, planned at 0.26 nA. The agc bench's operating point showed 1.9 nA in each (`signoff sim
signoff/tine.toml agc --corner tt --at code=31 -j 2` with the device currents shown, trial netlist,
2026-12-24). Neither current scales with I2, so together they raised K_eff by 16 % at code 31 and
put a floor of about 80 nA under the regulated output.

Fix: both copies keep the diode's 2 um width and take L = 8 um. They now carry 0.29 and 0.30 nA.

## Regulator: R1's replica sink out of headroom at ss_cold

R1's gate g1 sat 15 mV above VSS at ss_cold, because VA is 0.78 V there and the replica diode
below it needed 0.76 V at 1.9 nA. The sink then ran in triode, and R1's DC error was -5.8 mV
(`signoff sim signoff/tine.toml agc --corner ss_cold -j 2`, trial netlist, 2026-12-24).

Fix: the replica is 4 by 0.5 um at 0.3 nA, about 0.07 nA a square, which leaves the sink 0.16 V.

## Regulator: a filter inside the bias loop settled in milliseconds

With the trim DAC's units on the filtered node VNG, the output current after an 80 mV step at
code 16 was 0.53 uA at 1.6 ms against 0.38 uA at 6 ms (a trial version of the agcstep bench
at tt on the trial netlist, 2026-12-24), although the filter alone has a time constant
of 0.23 ms. The bias loop is a positive feedback loop whose gain approaches one near the set
point, which slows the filter's pole by the same factor, here about five.

Fix: the DAC mirrors VD2 directly and the filter feeds the output mirror only. The output now
settles within 3 % in 1 ms at code 16 (tt).

## Regulator: T1's diode loop rang with a slow R1

With R1 at 35 nS, chosen to take its loss off XG, and the DAC on VD2, the output current at
code 16 swung between 0.14 and 0.41 uA for milliseconds after the 80 mV step, and at code 0 it
kept a small limit cycle (trial agcstep bench at tt and ss_cold, trial netlist, 2026-12-24). T1's
diode loop has its dominant pole on VA (6 pF against T1's 1.5 uS) and a second pole where R1
charges T1's gate (1.2 pF), which then sat at 4 kHz.

Fix: R1 is 72 um wide, about 0.2 uS, which puts the second pole near 30 kHz. It costs Rn about
0.03 MOhm at ff_hot with Cp 1 pF (rneg, trial netlist).

## Regulator: a stronger sensor drove the drain into clipping at Cp 1 pF

With Cin raised to 2 pF and K_eff raised to match, codes 0 and 31 both settled near 60 mV at Cp
1 pF on a trial balance deck that drives the motional current as a sine (tt, trial netlist,
2026-12-24), and the drain swung from 0.42 to 1.78 V. The regulator then held the start-up current up to about 60 mV, and the Pierce gain at
Cp 1 pF (about 20) limited the amplitude at the drain instead of the regulator, so the trim lost
its effect at Cp 1 pF.

Fix: Cin back at 1 pF, and the K_eff range set from the staircase runs.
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

## Start law wrong by half at Cp 1 pF

The first start law scaled each start by the ratio of the balance to the first window's
amplitude. At tt with Cp 1 pF a start of 92 mV put the first window at 44 mV, and a start of
180 mV at 134 mV, so the window is not proportional to the start, and the law's Cp 1 pF point
(92 mV) left the osc bench growing in every window (the CI run of commit 05248fe: osc_cp at tt
and reach_high at ff_hot gave no value; xd_headroom read 35.8 mV at ss_cold, Cp 1 pF, far from
the balance). The bench's moves of the gate amplitude also missed at Cp 1 pF: a move aimed 5 %
down left the gate 0.5 % up, because the gate follows the core's current at a given motional
current.

Fix: starts chosen by hand near each balance (`--at astart=`), the law taken on the line through
the two runs whose first windows lie nearest the balance (tools/fit_start.py), the moves steered
by the motional current, and a balance just past the windows (within 5 %) taken from a line fitted
to all three (tools/osc_post.py).

## Extracted regulator and DAC made the macro four times slower

With the sign-off's extraction of the regulator and the DAC, each of the 120 output fingers,
the 97 units of the K_eff array and the 46 dummies was one device for ngspice: 522 devices and
2739 equations in the macro, about 13 CPU-minutes an osc point against the 3 of the plan.

Fix: the macro simulates build/pex/agc.spice and build/pex/trim_dac.spice, Magic's extraction of
the same layouts with parallel devices merged (tools/extract.tcl), and the macro's transient
benches solve with KLU. A 0.1 ms piece of the osc run took 4.5 s against 16.5 s.

## Crossings

The crossing runs (doc/crossings.md) found the clock reference slow at ff 1.98 V 0 C, the
comparator's kick and skew over their limits at ff 1.62 V 70 C, the detector's restore off by
up to 2.4 mV, and rneg at code 31 with Cp 3 pF below 1.3 MOhm at three crossings. None was
mended yet; each stands in signoff/pending.

## rneg sweep against Cp stopped on two single-Cp rows

The first `make rneg-cp` (on 2026-12-24, at commit c5bd3fa, corners tt, ss_cold and ff_hot) ran
every point and then stopped with an error. The sweep's `--at cp=` replaces the single Cp of
rneg_code31_cp1 and rneg_code0_cp3, so those rows were judged at every Cp and read 1.365 MOhm
(ss_cold, code 31, Cp 3 pF) and 1.611 MOhm (ff_hot, code 0, Cp 1 pF) against 1.65, and
`signoff sim` exits 1 on a missed row.

Fix: the target ignores the command's exit status, as `make osc` does, and stops only when a
point gave no figure. The two rows are judged at their own Cp by the sign-off run, not by the
sweep.

## Trim engine flow: hold repair ran out of buffers

The first constraints of the trim engine gave CLK a clock uncertainty of 1 ns. OpenSTA applies it
to hold as well as setup, so every flop-to-flop path of the synchronisers and the counter missed
hold by up to 0.79 ns, and the repair after clock tree synthesis stopped at its buffer limit with
RSZ-0060 (`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk` in build/flow, 2026-12-24).
With a 9.27 us period the setup margin is several microseconds, so the uncertainty bought nothing.

Fix: the SDC sets no clock uncertainty. The 5 % derate stays on every delay, and the flow
repairs hold to a margin of 0.1 ns at both corners.

## Trim engine: the first step wait was shorter than the slowest envelope

The engine first waited 2^18 cycles before its first decision and 2^16 cycles (0.61 s) for each
later step. On the model's parameter sets, five closed-loop envelope time constants at code 31
take 0.651 s (tt), 0.757 s (ss_cold) and 0.695 s (ff_hot) with Cp 3 pF, so a step could be
decided before the amplitude had settled (`vvp` of tb/tine_trim_tb.sv on each set of
tests/cases/model with +tine_start=3e-3, 2026-12-24). The start-up from 3 mV to within 1 % of the
balance takes at most 0.60 s (ff_hot, Cp 3 pF), so 2^18 cycles (2.43 s) was longer than needed.

Fix: both waits are 2^17 cycles (1.215 s). The step wait then takes its first sample 1.214 s
after the code changes, 1.6 times the slowest 0.757 s, and the start wait is twice the slowest
start-up.

## Model bench hung at time zero

The first run of tb/tine_trim_tb.sv printed nothing in ten minutes. The bench set power_good to 0
in an initial block, and the model's envelope loop, which reached power_good while it was still
X, took neither branch and looped again in zero time.

Fix: the bench declares power_good with the value 0, so the model sees 0 from the start.

## Model: one sensor gain did not fit the regulator

The regulator law with one κ, fitted jointly to the start currents of five codes and to the filter
node on stairs of 55, 80 and 105 mV at the reset code, missed the 80 mV stair by 18 % (tt, the
model parameter bench run by `signoff sim` with a scratch command bench on 2026-12-24). With m
and g taken from the start currents alone, the κ that each stair needs lies between 17.0 and
18.5 /V.

Fix: tools/model_params.py fits Imax, m and g to the start currents (within 0.3 %) and takes κ at
each stair, and the model interpolates κ in the amplitude.

## Model: the ranges of its block simulations were the typical corner's

At ss_cold the quiet filter node (0.43 V) lay above the output mirror's map, which ended at
0.42 V, so every start current read the same and the law's fit ran to its bound of m; and the
core's table of Rn ran past the drain's saturation (0.71 MOhm at 2.7 uA after 2.5 MOhm at
1.7 uA), so the Pierce fit had no positive intercept (`make model-params` at commit 598617c).

Fix: the mirror's map runs from 0.2 V below to 20 mV above the quiet level of code 0, the core's
levels and its current calibration are placed about each corner's own quiet filter level, and the
Pierce fit stops one point past the peak of Rn unless Rn falls there by more than a fifth.

## Detector's wake overlapped the model bench's trip ramp

Two of ten seeds at tt stopped the trim bench: AMP_HI was still wrong at 0.854 ms after PD_EN rose
on a 72 mV gate, and in another seed it was still high when the ramp began at 0.9 ms, so it never
rose on the ramp (`signoff sim signoff/tine.toml trim ... --samples 10`, 2026-12-24).

Fix: the ramp begins at 1.1 ms, within the 1 ms wake that det_wake holds, and the bench stops
when AMP_HI is still wrong after 1.05 ms.

## Short balance deck at flat points

The short balance deck (bench/balance.sp) gave no balance at three of the nine amp_trim points
(the same run): at ss_cold with Cp 1 pF at code 21 the windows decayed at -0.002, -0.88 and
-0.90 /s from 80.4 to 78.1 mV, at ss_cold with Cp 3 pF at code 5 they grew at 0.56 to 0.69 /s from
76.9 to 74.4 mV, and at ff_hot with Cp 3 pF at code 17 they decayed at -0.50 and -0.99 /s at 74.0
and 75.2 mV. Near these balances the rate barely changes with the amplitude, and the moves went
the wrong way twice. Not mended; the points stand in signoff/pending.

## The regulator settles for milliseconds after a change of amplitude

On stairs of the gate amplitude at the reset code the filter node settles with about 0.8 ms at
105 mV and is still 0.2 mV off after 2.5 ms (bench/modelreg.sp, tt; stairs of 8 ms for the
reference). The osc bench waits 2 ms before its first window and 0.8 ms after each move, so its
later windows see a regulator that is still settling, which fits its non-monotonic rates at Cp
1 pF (osc_cp in signoff/pending). The short balance deck holds VA and bypasses the filter while
it settles. The osc bench itself was not changed.

## Balance bench: the filter bypass alone left the macro creeping

The first balance deck (bench/balance.sp) tied VNG to VD2 through 3 MOhm for 0.4 ms and then
released it. At tt with Cp 2 pF the gate amplitude still crept by 10 /s at 0.5 ms and by 4 /s at
0.9 ms with the motional current held, VA rose by 1.4 mV after the release, and a window started
there read a growth that was still moving. The regulator's bias loop is a positive feedback loop
whose gain approaches one near the set point, with VA's 6 pF as its pole, and the gate amplitude at
a given motional current rises as the core's current falls. Together they settle with about
0.55 ms, or 150 us with the filter bypassed (scratch copies of the deck through
`signoff sim signoff/tine.toml BENCH --corner tt --samples 0 -j 2`, 2026-12-24).

Fix: during each move VA is held through 1 MOhm at its level before the move plus 0.17 V per unit
of the move in ln of the gate amplitude. After a move of 4 % the creep fell below 1 /s within
0.4 ms, against 9 /s without the hold (same scratch runs).

## Balance bench: a bypass of the clock reference loaded the gate

A 10 MOhm resistor from XG to the clock reference, meant to settle REF with the rest, changed
the gate amplitude by 1.6 % at its release (tt, Cp 2 pF, scratch copy of the deck,
2026-12-24). The gate's admittance has a real part comparable to its capacitive one at the balance,
so a loss of 0.1 uS moves the amplitude. The bypass was dropped, and REF settles by itself with
about 170 us.

## Balance bench: a search for VA's level did not converge

VA held through 1 MOhm at a trial level, with the level moved each four cycles on the secant of
the hold's mean error, gave errors under 1 mV at every level from 1.076 to 1.092 V, and the gate
amplitude drifted through the search (tt, Cp 2 pF, scratch deck, 2026-12-24). Near the set point
the bias loop leaves VA with almost no restoring conductance, so the search is ill-conditioned.
The predicted level of the previous entry replaced it.

## Balance bench: copies of Rb biased the windows

At Cp 1 pF the drain's valley reaches the edge of MN1's saturation and the gate's DC level then
moves through Rb for milliseconds. Sixteen copies of Rb in parallel while the filter was bypassed
left the Cp 1 pF result near 83 mV with windows that still drifted, and at Cp 2 pF they moved the
first window's growth to -0.56 /s at 78.1 mV, where runs without them read about +0.2 /s (tt,
scratch copy of the deck, astart 95.28 and 78.3 mV, 2026-12-24). They were dropped.

## Balance bench: large moves biased the next window

Started 8 % above the balance (tt, Cp 2 pF, astart 84.56 mV), the deck moved the gate down by
10.4 % after the first window, and the next window read 0.00 /s at 76.6 mV where its neighbours
put about +0.8 /s. The result was 76.60 mV against 78.3 mV
(`signoff sim signoff/tine.toml balance --corner tt --samples 0 -j 2 --at code=16 --at cp=2e-12 --at astart=84.56e-3`,
2026-12-24).

Fix: a move after a window is held to 6 %, and the bypass stays on for 0.2 ms plus 1.5 ms per
unit of the move. The same start now gives 77.29 mV, still 1.3 % low: a window after a move
down of 6 % reads about 0.7 /s low, while moves up show no such bias.

## Balance bench: the deck's quick growth disagreed with the post

The deck first took each window's growth from the peak-to-peak motional voltage of its first and
last cycles. At about 150 points a cycle that reading errs by 2e-4, or 0.5 /s over a window, so
the deck stopped after two windows that it took for a bracket while the post's fit found both
growing (tt, Cp 3 pF, astart 63.73 mV: 0.34 and 0.32 /s, no balance), and at ff_hot it stopped
beside a bracket that the post did not see (2026-12-24).

Fix: the deck fits a line to the logarithm of the motional fundamental over ten blocks of four
cycles, which agreed with the post's cycle-by-cycle fit within 0.06 /s in the four windows
checked (tt, Cp 2 pF).

## Balance bench: no balance at Cp 1 pF

At tt with Cp 1 pF and code 16, starts 3 % either side of the 92.5 mV in doc/agc.md gave
windows that decay at 89 to 99 mV (-0.9 to -4.3 /s) and no bracket within three windows
(`signoff sim signoff/tine.toml balance --corner tt --samples 0 -j 2 --at code=16 --at cp=1e-12 --at astart=95.28e-3,89.73e-3`,
2026-12-24). Windows at the same amplitude differ by up to 3 /s between runs, because the gate
amplitude still moves by tens per second at a fixed motional current: the drain's valley sits
near MN1's saturation edge, and the gate's DC level follows through Rb for milliseconds. Earlier
runs with three windows that reached lower put the balance near 83 to 84 mV, which agrees with
the CI run of the osc bench that found decay at 85.9 to 94.2 mV. The point stays a listed miss
in signoff/pending (balance_cp1).

## Growth rate at reltol 1e-4 against 1e-5

The balance deck, run at tt with Cp 2 pF and code 16 from astart 78.3 mV with only reltol
changed, gave a first window at 78.8 mV growing at -0.10 /s at reltol 1e-4, +1.06 /s at 1e-5 and
+1.10 /s at 1e-6, and balances of 77.32, 81.19 and 81.26 mV (scratch copies of bench/balance.sp
through `signoff sim --corner tt`, 2026-12-24). The growth at 1e-4 is low by about 1.2 /s
there, which puts every balance at 1e-4 about 4 % low, the osc bench's included; the osc bench's
comment that 1e-4 lies within 0.2 /s of 1e-5 does not hold at this point. Windows of different
history at 1e-4 also scatter by about 0.4 /s at the same amplitude. Nothing was changed: the
balance bench keeps 1e-4 to match the osc bench, and the find stands in signoff/pending
(osc_reltol_error). A run at 1e-5 costs about 1.4 times as much.

The runs of the balance bench above used a later revision of its steering (moves after a window
held to 6 %, the deck's quick growth fitted over blocks of four cycles) than the one in
bench/balance.sp, which the trim, ampt and modelcmp benches ran in the CI run. Both share the
settling with the filter bypassed and VA held.

## Planted model slip gave no figure

The planted slip tests/faults/bias_iagc_gate.patch (the IAGC mirror's bottom gates wired to the
nMOS diode's source node) was to fail agc_loop. It left the regulator without bias, so the model's
block simulation found only 0 of the core's Rn points within its current calibration and the
agcloop bench stopped with an error. The sign-off counts a row that gives no value as not caught
(faults check of the CI run of commit ac362c7). A milder slip does not fail agc_loop, because its
overshoot stays at 0 % until the regulator's pole passes about 30 ms (the model with tau_reg set
by hand: 1.6 % at 10 ms, 10 % at 20 ms, 23 % at 50 ms), against 0.8 ms in the design, and the
blocks whose schematics the macro simulates cannot move that pole alone.

Fix: the slip and its [[fault]] were taken out.

The model fault is now the comparator wired to the drain (tests/faults/clk_on_drain.patch). At
ff_hot the model's amplitude barely moves under it (88.43 to 88.55 mV) while the transistors'
falls from 87.34 to 76.95 mV, so model_match reads 15.07 % (`signoff sim signoff/tine.toml
modelcmp --corner ff_hot --samples 0`, 2026-12-24).

## Balance deck steered by a two-edge growth

The landing CI run of commit 332835b ended in SIGNOFF FAIL on the macro's spec check (exit 2,
1946 s). The part of its output on record does not name the row. The balance deck then took the
growth for its steering from the motional fundamental of each window's first and last six
cycles, which differed from the post's cycle-by-cycle fit by up to 1 /s near the balance. The
deck stopped at pairs that the post did not see as a bracket (ff_hot, Cp 3 pF: +0.13 /s at
75.4 mV in the deck, decaying in the post) and steered away from the balance at tt with Cp 1 pF
(three decaying windows at 77.9 to 79.6 mV, CI run of commit ac362c7). The points without a
balance moved between runs, so amp_trim, listed as missed, could come out met, and a row that
was met could lose a point. Either fails the check.

Fix: the deck fits the growth over ten blocks of four cycles, takes up to six windows, and stops
only when the last window and an earlier one bracket the balance in order (the growing one
below the decaying one). The post takes the latest such pair. With this, all four points of
`signoff sim signoff/tine.toml trim --corner tt,ff_hot --samples 0 --at cp=1e-12,3e-12 --at temp=27`
balanced (72.62 to 81.03 mV, two or three windows, 2026-12-24), among them tt with Cp 1 pF at
79.30 mV.

## osc bench at 300 s a point

The osc bench settled 2 ms from the start law and took three windows with 0.8 ms after each
move, 5.5 ms of transient and 301 to 334 s of CPU a point, which put the CI run over its CPU
budget, and at tt with Cp 1 pF its windows still decayed everywhere (osc_cp).

Fix: the osc rows run the balance deck, started from the start law. `signoff sim
signoff/tine.toml osc --corner tt --samples 0` (2026-12-24) gave 78.27 mV at tt (the long deck:
78.04 mV in the CI run of commit 3b5c027), 84.64 mV at Cp 1 pF after four windows, 66.29 mV at
Cp 3 pF (65.64), 88.45 mV at code 0 with Cp 3 pF and 64.16 mV at code 31 with Cp 1 pF, for 79
to 159 s a point. The long deck stays as the settle bench, which `make start-law` fits the start
law to.

The same five points at reltol 1e-5 gave 81.16, 86.78, 69.89, 92.03 and 66.48 mV, 2.5 to 5.4 %
above 1e-4, for 127 to 237 s a point. The deck keeps 1e-4, because 1e-5 would take the CI run
over its CPU budget again (osc_reltol_error in signoff/pending).

## Extraction order changed the figures between builds

The same balance deck gave 78.27 mV at tt in `signoff sim signoff/tine.toml osc --corner tt` on
the design machine and 78.54 mV in the CI run of commit b649989 on a clean clone, and its first
settling already differed in the fifth digit (73.7972 against 73.7993 mV). The decks were equal.
build/pex/agc.spice and build/pex/trim_dac.spice were not: Magic writes the extracted
capacitors in a different order on each build, which changes the order in which ngspice sums
the matrix, and the balance's steering carries that rounding into a few tenths of a percent.

Fix: tools/extract.tcl writes the capacitors sorted and numbered afresh, so that two builds of
the same layout give the same file (checked with two builds of both cells, 2026-12-24). Its
first version split each line as a Tcl list, which wrote Magic's "$ **FLOATING" remark as
"{$}", and every macro deck stopped on it (CI run of commit 339ec3e); it now keeps the rest of
each line as written.

## Duty bench with a shorter settling

The duty bench settles 1 ms from the start law before it records 54 cycles, and its 42 runs cost
35 CPU-minutes of the CI run. A trial with the regulator's filter bypassed (3 MOhm) for the first
0.35 ms and 0.75 ms of settling in all left the duty within 0.6 % of the CI run's at tt, but moved
the drain's peak from 1546.6 to 1071.3 mV at Cp 1 pF and from 1191.5 to 1084.2 mV at Cp 2 pF, and
the amplitude at Cp 1 pF from 85.13 to 93.56 mV (`signoff sim signoff/tine.toml duty --corner
tt`, 2026-12-24). The gate follows the drain through Rb over milliseconds, so the drain's DC level
had not settled in either run. The trial was not kept, and the find stands in signoff/pending
(xd_dc_settling).

## Two balances at Cp 1 pF

At tt with Cp 1 pF and code 24 (the code that the search picks there) the balance deck gave 79.30
mV on the design machine and 73.89 mV in the CI run of commit 81af704, with only the order of
the extracted capacitors different. In the CI run its first window grew at +0.04 /s at 79.2 mV,
the next two decayed at -1.20 and -1.50 /s at 79.5 and 77.4 mV, and the last two crossed zero
between 74.5 and 72.0 mV. The growth is not monotonic in the amplitude over the 3 ms of the
deck, because the gate's DC level still drifts through Rb after each move (xd_dc_settling), so
the window that first reads near zero decides which of the two the deck reports. Both lie inside
amp_trim's 68 to 92 mV. The find stands in signoff/pending (balance_accuracy); a deck that settles
the gate's DC level before its windows would be needed to mend it.
