# Squaring comparator (clk_sq)

The squaring comparator turns the Pierce gate voltage XG into the clock CLK. CLK is high while XG is above its mean. The mean is REF, which a single pMOS pseudo-resistor (xpr) takes from XG onto a 2 pF MIM capacitor.

The comparison is made by two half comparators. Each half is a pMOS input pair on one nMOS current mirror, so only two matched pairs set its offset. Half A has XG on the mirror's diode and REF on the output side, so OUTA rises when XG goes above REF. Half B swaps the two gates, so OUTB rises when XG goes below REF. A latch with nMOS inputs on OUTA and OUTB and cross-coupled pMOS loads sets PA low on the rise of OUTA and PB low on the rise of OUTB. A starved inverter on PA drives CLK.

Each edge of CLK therefore comes from the same kind of transition, the rise of an output from its low rail, in one half or the other. A single 5-transistor stage is slow at these currents (its mirror lags by about 0.5 us and its output crosses about 0.45 V) and its rising and falling edges differ by 40 to 250 ns over the corners and amplitudes. In the two halves these delays are equal and cancel in the duty cycle. The delay from a crossing of XG to an edge of CLK is 1.4 to 2.1 us.

Every current in the block is a copy of the 20 nA that the bias block sinks from ICLK. Each half's tail is a 3 x 3 array of the diode's unit and carries about 24 nA. The latch and the output inverter draw current only while they switch.

## Ports

| Port | Direction | Description |
|---|---|---|
| XG | in | Pierce gate, 55 to 110 mV peak at 107.874 kHz on the DC level of MN1 |
| CLK | out | clock, full swing, for one sky130_fd_sc_hd__inv_1 and 20 fF |
| ICLK | bias | 20 nA sunk by the bias block (10 to 40 nA as IBIAS runs 10 to 40 nA) |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Sizing for offset

The kit's mismatch model gives a VT sigma of 5.86 mV um for one pfet_01v8 and 3.36 mV um for one nfet_01v8, divided by the root of the gate area. At the block's currents both kinds are in weak inversion, with slope factors of about 2.15 (pMOS, well on its source) and 1.58 (nMOS). A mirror's VT error therefore refers to the input 1.36 times, and a pMOS pair of 16 um2 alone would already give 2.1 mV. For this reason the block has no mirror stage beyond the one in each half.

| Devices | Size | Reason |
|---|---|---|
| input pairs (xpda, xpoa, xpdb, xpob) | W 16, L 2 | 32 um2 each; W/L = 8 keeps about 0.1 V across the tail at ss_cold, where XG sits at 0.6 V |
| mirrors (xnda, xnoa, xndb, xnob) | W 4.25, L 4.25 | 18 um2 each; a larger mirror slows its diode node and the output more than it gains in offset |
| tails (xpt*) | 3 x 3 units of W 1, L 4 | a tail that runs faster than the other half moves one edge of CLK only |
| clamps (xnk*) | two diodes of W 1, L 1 | hold a high output near 2 VGS, so that the input pair stays saturated |
| latch inputs (xnia, xnib) | W 0.6, L 0.6 | small load on the outputs; trip near the mirror's VGS |

The offset of a half is about 2.1 mV sigma from these sizes, and the two halves average. Measured through the duty cycle over ten seeds at 55 mV, the offset plus the reference error comes to 1.4 to 1.6 mV sigma (see the results). Because the comparator integrates its input for about 2 us before it decides, an offset moves the duty about 1.5 times as much as a static offset would at 55 mV.

## Reference

The reference is a single pMOS (xpr) between XG and REF. Its n-well and, through xcgate, its gate sit on the node M, which the capacitors xca (M to XG) and xcb (M to REF) hold at the midpoint of XG and REF. Because one device carries the current and its bulk and gate follow the midpoint, the law I(V) is odd whatever the threshold of the device, so REF settles on the mean of XG even with an 80 mV swing that saturates the device. A pMOS of some GOhm (xpm) gives M its DC level, and a small nMOS diode returns VG to VSS. The gate therefore sits at the mean of XG below M, which gives Is of 1.3 to 2.7 nA over the corners.

Every capacitance from M to ground makes M follow XG by less than half, and each fF of it moves REF by about 0.14 mV at 80 mV. The netlist holds these estimates on M:

| Estimate | Value | Basis |
|---|---|---|
| n-well of xpr and xpm with its tap | 11 fF | 15 um2 and 19 um of edge at the kit's 0.09 fF/um2 and 0.58 fF/um, at about 0.5 V reverse |
| bottom plate of xcgate | 6 fF | met3 to substrate, 256 um2 and 64 um of edge |
| wire | 4 fF | the tap, xpm, the power-on switch and the three plates |

The divider is sized for the 21 fF: xca is 7.9 um square (123 fF) against 98 fF for xcb. The DC error is then 0.03 to 0.40 mV at 80 mV over the corners, and 0.02 to 0.05 mV over ten seeds at tt. The same capacitors load XG with about 60 fF.

Note that two matched pMOS in series, with their gates held below the middle node, are odd only while the two devices match. With 80 mV across them they saturate, and in 10 mismatch samples at tt that form moved REF by up to 14 mV (sigma 7 mV).

## Power-up

The bootstrap holds VG and M through GOhm paths, so from a cold start it needs milliseconds to find its bias, and REF is still 235 mV low after 1.2 ms at tt. A power-on circuit therefore charges POR with one unit of ICLK into 0.2 pF. While POR is low, PORB is high and three nMOS switches tie VG to VSS and M and REF to XG. PORB starts to fall 55 to 70 us after the supply ramp and falls with about 3 nA into 0.2 pF, below 0.5 V after 119 to 187 us, so the REF switch opens over many cycles of XG and leaves REF near the mean. After a supply ramp with every node at 0 V, REF comes within 1 mV of its final value in 176 to 408 us. In steady state POR sits at VDD and PORB at VSS, and the circuit draws no current.

## Tail balance

Each tail follows the lower of its two gates, so it moves only while XG is below REF. The tail's charge to ground (the n-well of the pair and wire, estimated at 30 fF) then comes out of the XG side of the pair just before the rising edge. Its charge to XG (the gate capacitance of the XG device) comes out of the REF side just before the falling edge. Without balance the first is larger and the rising edge lags by another 50 ns, so a 32 fF MIM capacitor (xcta, xctb) from each tail to XG makes the two equal.

## Testbenches

| Testbench | What it prints |
|---|---|
| bench/clksq.sp | duty_pct, skew_ns, idd_ua, kick_mv, referr_mv with the real bias block, XG behind 30 kOhm and 3.2 pF, CLK into the kit inverter and 20 fF |
| bench/clkref.sp | dcerr_mv and settle_us of REF against the mean of XG, starting 50 mV high, or from a supply ramp with every node at 0 V when powerup=1 |

Both decks pick the DC level of XG from the supply of the corner (0.5 V at tt, 0.6 V at ss_cold, 0.35 V at ff_hot). The clock load runs from its own supply, so idd_ua holds the block and the CV^2f of CLK but not the crowbar current of the load inverter. kick_mv is the largest difference between XG and an identical source network without the block, so it also holds the static loading of the input pairs and the divider, and it is an upper bound on the kick-back. At 110 mV, 0.40 to 0.42 mV of it is the steady load at fs (about 180 fF on XG, mostly the two XG devices, the divider and the tail balance) and the rest, at most 0.11 mV, is kick-back.

You run a testbench with `signoff sim signoff/tine.toml clksq --corner tt -j 2`. Mismatch runs add `--samples 10`, and other amplitudes add `--at amp=55m`. Without `--corner`, the command runs every point that the rows ask for.

| Row | Figure | Limit |
|---|---|---|
| clksq_duty_mc | duty_pct at 55 mV, ten seeds at every corner | 40 to 60 % |
| clksq_duty_stretch_mc | the same, stretch goal | 45 to 55 % |
| clksq_skew | skew_ns at 55 and 110 mV | at most 150 ns |
| clksq_kick | kick_mv at 55 and 110 mV | at most 0.5 mV |
| clksq_idd | idd_ua at 80 mV, tt only | at most 0.10 uA |
| clkref_dc_error | dcerr_mv at 80 mV | within 1 mV |
| clkref_powerup | settle_us with powerup=1 | at most 500 us |

## Results

The figures below come from the schematic at the commit of 2026-12-24 that introduced the two half comparators. The nominal figures were run with `signoff sim signoff/tine.toml clksq --corner CORNER --samples 0 -j 2 --at amp=55m,80m,110m`.

| Figure | Amplitude | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| duty_pct | 55 mV | 49.86 | 49.61 | 49.83 | 45 to 55 |
| duty_pct | 80 mV | 49.76 | 49.55 | 49.78 | |
| duty_pct | 110 mV | 49.69 | 49.55 | 49.74 | |
| skew_ns | 55 mV | 13.4 | 36.9 | 15.9 | 150 |
| skew_ns | 110 mV | 29.9 | 43.4 | 25.3 | 150 |
| rise delay, ns | 55 mV | 1954 | 2078 | 1856 | |
| rise delay, ns | 110 mV | 1485 | 1568 | 1423 | |
| kick_mv | 55 mV | 0.23 | 0.23 | 0.23 | 0.5 |
| kick_mv | 110 mV | 0.45 | 0.46 | 0.46 | 0.5 |
| idd_ua | 80 mV | 0.084 | 0.079 | 0.102 | 0.10 at tt |
| referr_mv | 110 mV | 0.11 | -0.46 | 0.73 | |

The mismatch figures come from `signoff sim signoff/tine.toml clksq -j 2`, which runs the rows' points, and from `signoff sim signoff/tine.toml clksq --corner tt --samples 10 -j 2` at 80 mV. The offset column converts the spread of the duty back to the input with the static slope (sigma of the offset = amplitude x sin(pi x sigma of the duty)).

| Run | duty_pct over ten seeds | sigma | Offset, sigma |
|---|---|---|---|
| 55 mV, tt | 48.42 to 50.86 | 0.83 % | 1.44 mV |
| 55 mV, ss_cold | 47.89 to 50.65 | 0.94 % | 1.63 mV |
| 55 mV, ff_hot | 48.48 to 50.88 | 0.80 % | 1.39 mV |
| 80 mV, tt | 48.86 to 50.37 | 0.52 % | 1.31 mV |

The sigma of ten seeds is itself uncertain by about a quarter. An estimate from the kit's mismatch constants and the slopes of the duty against a VT shift of each pair gives a duty sigma of 1.2 to 1.3 % at 55 mV, somewhat above the seeds.

The reference figures come from `signoff sim signoff/tine.toml clkref -j 2` (rows clkref_dc_error and clkref_powerup) and from `signoff sim signoff/tine.toml clkref --corner tt --samples 10 -j 2`.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| dcerr_mv at 80 mV | 0.03 | 0.33 | 0.40 | 1 |
| settle_us from 50 mV high | 176 | 241 | 121 | |
| settle_us after a power-up | 287 | 408 | 176 | 500 |
| dcerr_mv over ten seeds | 0.02 to 0.05 | | | |

The power-on timing and the split of kick_mv were read from copies of the two decks that also write the waveforms. Other runs at tt (`--at amp=55m --at ibias=10n,40n` and `--at amp=3m,5m,10m,20m`) give a duty of 49.85 % at 10 nA and 49.83 % at 40 nA of IBIAS, with 0.050 and 0.151 uA of supply. CLK stays still at 3 mV, toggles with 51.3 % duty at 5 mV and with 50.0 % at 10 mV.

In the whole macro, `signoff sim signoff/tine.toml duty --corner tt --samples 0 -j 2` (with this branch's duty bench) gives 50.78 % at Cp 2 pF (91.9 mV on the gate), 52.20 % at Cp 1 pF (63.8 mV) and 49.97 % at Cp 3 pF (99.4 mV). At Cp 1 pF the gate carries 6.8 mV of second harmonic, and XG itself is above its mean for 52.1 % of the cycle in the bench's waveform file. The comparator adds little to that.

## Open items

- The duty sigma over ten seeds is below the estimate from the kit's constants, so a larger set of seeds may find parts near 46 % at 55 mV.
- The block has not been drawn. The well, plate, wire and tail estimates above stand in for extraction, and the divider and the tail balance must be sized again from the layout.
- No crossing corner has been run.
