# Trim DAC (trim_dac)

The trim DAC sets the regulator's K_eff, the ratio of the current that sinks T1 to the current of T2's diode. Every transistor of that ratio is one unit, an nfet_01v8 of W 1 um and L 4 um, with its gate on VD2. The diode units carry T2's current from VD2. The base units and the binary legs of 1, 2, 4, 8 and 16 units sink T1's current from VA. Each leg's sources go through its own nMOS switch to VSS, and a bit inverter turns the switch on while the leg's TRIM bit is low, so

    K_eff = (base + 31 - code)/diode

which is (67 - code)/30 with the 30 diode and 36 base units of the present netlist. The netlist is written by tools/gen_trim_dac.py, and the layout reads the unit counts from the same script.

## Ports

| Port | Direction | Description |
|---|---|---|
| VA | analog | T1's drain and T2's gate; the base and leg units sink from it |
| VD2 | analog | T2's drain, the diode units' gate and drain, and every unit's gate |
| TRIM4 to TRIM0 | in | trim code, 1.8 V CMOS; a leg is on while its bit is low |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Layout

![trim_dac layout](trim_dac.png)

layout/trim_dac.tcl draws the cell in Magic from the kit's device generators. Every diode, base and leg unit sits in one array, 11 rows of 9 for the present counts, and each group is placed in pairs that are point-symmetric about the array's centre. Leg 0, the only odd group, takes the centre. The pairs of every group are spread evenly over the rows and columns, so each group's centroid falls on the centre and a linear gradient does not move K_eff. A ring of dummy units (gate, drain and source on VSS) surrounds the array, and two more dummies fill the unused ends of the outer rows. The script prints the array and each group's centroid when it runs. If the unit counts change, the script sizes a new array with the fewest places and an even number of spares.

All units face the same way, with the drain on the left and the gate contact on top. Each row carries a metal1 gate bus (VD2), a metal2 drain line (VA) and one metal3 track for each leg present in it, and a substrate tap runs under every row into the ring. The VA and VD2 columns run in metal2 beside the array and leave through the top. The leg tracks cross the ring to five metal2 trunks, and each trunk feeds its switch. The switches and the bit inverters stand in a column on the right, each in its own guard ring.

Note that the DAC's shorted dummies are not in the netlist: LVS drops them from the layout.

## Results

The own row runs bench/dac_keff.sp with the extracted DAC alone. It feeds 20 nA into the diode units through their own diode connection, holds VA through 100 kOhm, and drives each TRIM bit from a CMOS level through 1 kOhm. At codes 0, 16 and 31 it compares the current into VA over the current into VD2 with the unit count. The judged figure (keff_error_pct) has VA held at VD2's level, where the count alone sets the ratio. The ratio at VA's level in the regulator (VDD - 0.76 V) is printed as drain_gain_code*_pct, because the units' output conductance raises it by 6 to 12 %.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| keff_error_pct, worst of the three codes | 0.085 % | 0.087 % | 0.170 % | at most 0.5 % |
| drain_gain_code0_pct | 8.9 % | 6.2 % | 11.2 % | none |
| drain_gain_code31_pct | 9.1 % | 6.4 % | 11.5 % | none |

Run: `signoff run signoff/trim_dac.toml`, commit of 2026-12-24 that drew the cell. The run also gives zero DRC errors (Magic and the kit's KLayout deck), an LVS match and the planted fault caught (one base unit left out reads 2.6 to 2.7 %). The error at code 31 comes from the leakage of the off legs.

| Extracted figure | Value |
|---|---|
| area | 2224.6 um2 (68.6 x 32.4 um) |
| VA | 78 fF: 32 fF to VD2, 29 fF to VSS, 17 fF to the leg sources |
| VD2 | 222 fF: 170 fF to VSS, 32 fF to VA, 20 fF to the leg sources |
| leg sources | 10 fF (leg 0) to 85 fF (leg 4) |

The macro's rows now run on the extracted DAC. rneg (`signoff sim signoff/tine.toml rneg --corner tt -j 2`, on the merge of the regulator's filter change, 2026-12-24) reads 2.119, 2.401 and 2.049 MOhm at Cp 1, 2 and 3 pF. With the DAC's schematic and the core still extracted it reads the same to within 0.1 kOhm, so the DAC's wiring does not move it. With every block as a schematic (`--schematic`) it reads 2.091, 2.418 and 2.076 MOhm, and that difference comes from the drawn core.
