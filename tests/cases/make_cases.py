#!/usr/bin/env python3
"""Write the generated test cases"""

import math
from pathlib import Path

HERE = Path(__file__).parent


def write(name, header, rows):
    lines = [" " + " ".join(header)]
    lines += [" " + " ".join(f"{value:.6e}" for value in row) for row in rows]
    (HERE / name).write_text("\n".join(lines) + "\n")
    print(f"wrote {name}")


# Drop the clock column from every row
write("short_row.txt", ["time", "v(xg)", "v(clk)"], [(1e-6 * i, 0.01 * i) for i in range(20)])

# Step time back once in the middle
write("time_backwards.txt", ["time", "v(xg)"],
      [(1e-6 * (5 if i == 10 else i), 0.01 * i) for i in range(20)])


# Datasheet plot inputs, made up in the formats of the sign-off and model outputs
MADE_UP = "# Made-up test input for tests/test_sheet_plots.py, written by make_cases.py\n"


def write_csv(name, header, rows):
    lines = [header] + [",".join(str(field) for field in row) for row in rows]
    (HERE / name).write_text(MADE_UP + "\n".join(lines) + "\n")
    print(f"wrote {name}")


VALUES = "row,where,value,unit,netlist"
values = [("rneg", f"{corner} cp={cp}e-12", value, "MOhm", "schematic")
          for corner, cp, value in (("tt", 1, 2.1), ("tt", 3, 2.0), ("ss_cold", 1, 2.3),
                                    ("ss_cold", 3, 1.9), ("ff_hot", 1, 1.7), ("ff_hot", 3, 1.8))]
values += [("duty", corner, value, "%", "schematic")
           for corner, value in (("tt", 50.5), ("ss_cold", 49.9), ("ff_hot", 50.3))]
values += [("duty_mc", f"{corner} sample {sample}", 50 + offset * sample, "%", "schematic")
           for corner, offset in (("tt", 1.0), ("ss_cold", -1.5), ("ff_hot", 0.5))
           for sample in (1, 2, 3)]
values += [("clksq_duty_mc", "ss_cold amp=0.055 sample 2", 47.9, "%", "schematic")]
write_csv("sheet_values.csv", VALUES, values)

# Put a word in place of one duty figure
write_csv("sheet_values_garbled.csv", VALUES,
          [row if row[:2] != ("duty", "tt") else ("duty", "tt", "abc", "%", "schematic")
           for row in values])

# Leave the duty rows without ff_hot
write_csv("sheet_values_no_ff_hot.csv", VALUES,
          [row for row in values if not (row[0].startswith("duty") and "ff_hot" in row[1])])

CODES = "corner,cp_pf,code,amp_mv"
codes = [(corner, cp, code, round(start - 1.6 * cp - slope * code, 3))
         for corner, start, slope in (("tt", 115.0, 1.5), ("ff_hot", 125.0, 1.7))
         for cp in (1, 2, 3) for code in range(32)]
write_csv("sheet_codes.csv", CODES, codes)

# Drop code 17 at tt with Cp 2 pF
write_csv("sheet_codes_gap.csv", CODES,
          [row for row in codes if row[:3] != ("tt", 2, 17)])

# Write code 5 at ff_hot with Cp 3 pF twice
write_csv("sheet_codes_twice.csv", CODES,
          codes + [row for row in codes if row[:3] == ("ff_hot", 3, 5)])

STARTUP = "corner,time_s,amp_mv"
startup = [(corner, round(0.05 * step, 3), round(80 * (1 - math.exp(-0.05 * step / tau)), 3))
           for corner, tau in (("tt", 0.4), ("ss_cold", 0.6), ("ff_hot", 0.3))
           for step in range(61)]
write_csv("sheet_startup.csv", STARTUP, startup)

# Step time back once at ss_cold
write_csv("sheet_startup_backwards.csv", STARTUP,
          [(corner, 0.2 if (corner, time) == ("ss_cold", 0.5) else time, amp)
           for corner, time, amp in startup])
