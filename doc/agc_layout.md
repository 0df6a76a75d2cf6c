# Regulator layout (agc)

The regulator is drawn by layout/agc.tcl in Magic from the kit's device generators. The output device's 120 fingers set the cell's length, so the cell is a long strip: the finger row runs along the bottom edge, a channel of metal2 tracks lies above it, and every other device and all seven MIM capacitors share one strip above the channel. Each device group drops its nets in metal1 to its track, and each capacitor plate comes down to its track through a metal4 to metal2 via stack. The script keeps the device sizes and counts of netlist/agc.spice as variables at its top, so a change of the circuit is one edit there and one in the netlist.

![agc layout](agc.png)

## Ports

| Port | Layer | Where | Description |
|---|---|---|---|
| XG | metal4 | left edge | Cin's bottom plate, the gate of the core |
| XD | metal2 | rail under the output row | drain of the core, fed by the output device |
| VA, VD2 | metal2 | channel tracks | to the trim DAC |
| IAGC | metal2 | channel track | bias sink, 5 nA |
| VNG | metal2 | channel track | filter node |
| VDD | metal1 | rail under the output row | supply, also the n-well of the output row |
| VSS | metal2 | channel track | ground and substrate |

## Layout

From left to right the strip holds Cin, the well divider (Ca over Cb), Cg, R1 with its well path in their own n-well (m1) and the gate replica in a well on VA, the sensor pair, the degeneration array, the nMOS array, and then Cf, C3 and Cpo. The devices are matched as follows:

- T1 and T2 are four units each, interdigitated as ABBAABBA between two dummies, so both centroids fall on the row's centre.
- The 24 degeneration units and the 4 IAGC diode units form one array of 4 rows by 7 with a dummy at each row's end. The diode units sit in two point-symmetric pairs. The two trickle copies (xtrk, xtg) are a fifth row of the same well.
- R1 is drawn as eight fingers of 9 um with t1g on the four inner strips, and shares its well only with the well path xpm, so the well carries the least capacitance.
- The output mirror's 15 nMOS units are three rows of five between dummies. The filter pair, R1's gate sink and its diode form a fourth row of the same unit.
- The output device is two halves of 60 fingers in one row, with the diode xpo between them.

XG is the bottom plate of Cin at the cell's left edge, about 12 um from XD, which is a rail below the output row, so no coupling between them is extracted. XD's drain strips keep local interconnect only and reach metal1 below the diffusion, which lowers XD's coupling to the output gate po from 22 to 13 fF. C3, Cf and Cpo are drawn 22.2 um tall, the height of Cin and Cg, with the area of the squares that the circuit was designed with, so the netlist gives them as rectangles.

Note that the schematic's output device (w=120 nf=120) does not give the current of its 120 drawn fingers. With every node voltage equal, it gives 3.8 % more at ss_cold and 3.2 % less at ff_hot (bench agc_iout with and without `--schematic`). The extracted netlist gives each finger the diode's geometry, so the macro's rows run on the drawn ratio.

## Results

The own row runs bench/agc_iout.sp with the extracted regulator alone. The trim DAC's schematic is a plain subcircuit of the deck at the reset code, IAGC is a 5 nA sink with 10 GOhm, XG is driven through 10 kOhm, and XD is held at 0.5 V, its start-up level in core_rneg. The row holds the start-up current with XG quiet to 1.2 uA within 20 %. The bench also prints the regulated current after 2 ms at 80 mV, which no row judges.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| iout0_ua, extracted | 1.230 | 1.166 | 1.288 | 0.96 to 1.44 |
| iout0_ua, schematic | 1.230 | 1.211 | 1.247 | |
| iout80_ua, extracted | 0.509 | 0.393 | 0.678 | none |
| ratio80, extracted | 0.413 | 0.337 | 0.527 | none |

Runs: `signoff run signoff/agc.toml` and `signoff sim signoff/agc.toml agc_iout --corner tt,ss_cold,ff_hot -j 2 --schematic`, commit of 2026-12-24 that drew the cell. The run also gives zero DRC errors (Magic and the kit's KLayout deck), an LVS match and the planted fault caught (R1's well tied to VA).

| Extracted figure | Value |
|---|---|
| area | 18771 um2 (524.7 x 35.8 um) |
| XG | 56 fF besides Cin: 45 fF to t1g, 11 fF to VSS |
| XD | 86 fF: 46 fF to VDD, 27 fF to VSS, 13 fF to po |
| XG to XD through the cell | none extracted (XD to t1g 0.002 fF) |
| m1 (R1's well) | 26 fF to VSS, 14 fF to VA, 17 fF to t1g, 47 fF to g1 |

The strays on R1's well moved R1's DC error to -0.94 mV at tt and -1.15 mV at ff_hot, so Ca was enlarged from 11.05 to 11.5 um. The macro's rows now run on the extracted regulator:

| Row (bench) | tt | ss_cold | ff_hot |
|---|---|---|---|
| r1_dc_error (agc) | 0.058 mV | 0.390 mV | -0.236 mV |
| tau_f_ms (agc) | 0.293 | 0.312 | 0.283 |
| reg_startup (regstart) | 0.979 | not run | not run |

rneg at Cp 1, 2 and 3 pF, with the regulator, core and DAC extracted, against every block as a schematic (`--schematic`):

| Corner | Extracted (MOhm) | Schematic (MOhm) |
|---|---|---|
| tt | 2.113, 2.344, 1.993 | 2.073, 2.406, 2.071 |
| ss_cold | 2.313, 2.415, 2.001 | 2.255, 2.500, 2.120 |
| ff_hot | 1.787, 2.073, 1.808 | 1.775, 2.120, 1.850 |

Note that the extraction keeps the output device's 120 fingers as 120 devices, so a transient of the macro costs more. regstart takes 140 s of CPU at tt with the extracted regulator against 91 s with its schematic, the core and the DAC extracted in both (`signoff sim signoff/tine.toml regstart --corner tt -j 2`, the second run with the regulator's layout key taken out for the measurement). The osc bench was not timed.

Runs: `signoff sim signoff/tine.toml rneg --corner tt,ss_cold,ff_hot -j 2` with and without `--schematic`, `signoff sim signoff/tine.toml agc --corner tt,ss_cold,ff_hot -j 2` and `signoff sim signoff/tine.toml regstart agc --corner tt -j 2`, on the same commit.
