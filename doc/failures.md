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
