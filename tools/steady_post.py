#!/usr/bin/env python3
"""Supply current or clock duty cycle over whole cycles of a steady run"""

import os
import sys

from waves import WaveError, cycle_amplitudes, duty_cycle, mean_over_cycles, read_wrdata


def idd(folder):
    time, columns = read_wrdata(os.path.join(folder, "idd.txt"), ["v(xg)", "i(vsup)"])
    _, amplitudes, edges = cycle_amplitudes(time, columns["v(xg)"])
    print(f"amp_mv = {amplitudes.mean() * 1e3:.2f}")
    # Supply current flows out of the source's positive node, so ngspice reports it negative
    current = -mean_over_cycles(time, columns["i(vsup)"], edges)
    print(f"idd_ua = {current * 1e6:.4f}")


def duty(folder):
    time, columns = read_wrdata(os.path.join(folder, "duty.txt"), ["v(xg)", "v(xd)", "v(clk)", "v(vdd)"])
    _, amplitudes, edges = cycle_amplitudes(time, columns["v(xg)"])
    print(f"amp_mv = {amplitudes.mean() * 1e3:.2f}")
    print(f"duty_pct = {duty_cycle(time, columns['v(clk)']):.3f}")
    # Drain valley over whole cycles: MN1 needs a few UT of VDS to stay saturated there
    inside = (time >= edges[0]) & (time <= edges[-1])
    print(f"xd_valley_mv = {columns['v(xd)'][inside].min() * 1e3:.1f}")

    # Drain peak against the supply: the output pMOS needs a few UT of VSD there too
    drain = columns["v(xd)"][inside]
    print(f"xd_peak_mv = {drain.max() * 1e3:.1f}")
    print(f"xd_headroom_mv = {(columns['v(vdd)'][inside] - drain).min() * 1e3:.1f}")


def main(argv):
    figures = {"idd": idd, "duty": duty}
    if len(argv) != 2 or argv[1] not in figures:
        print("usage: steady_post.py idd|duty", file=sys.stderr)
        return 2
    try:
        figures[argv[1]](os.environ.get("SIGNOFF_DIR", "."))
    except WaveError as error:
        print(f"steady_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
