#!/usr/bin/env python3
"""Parameters of the real-number model from block simulations in place"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from macro_deck import DeckError, run  # noqa: E402

FS = 107.874e3
LM, CM, RM = 52.2e3, 41.7e-18, 1.1e6
KEFF_BASE, KEFF_UNITS = 67, 30
BOLTZMANN_OVER_Q = 8.617333e-5
CLOCK_LOAD_F = 25e-15
CLOCK_MIN_V = 2e-3
# Half the ripple of the detector's hold at fs, within which AMP_HI is taken to flicker; an estimate
CHATTER_V = 0.2e-3


class FitError(RuntimeError):
    pass


def numbers(values, name, count):
    if name not in values:
        raise FitError(f"the deck printed no {name}")
    fields = values[name]
    if len(fields) < count:
        raise FitError(f"{name} has {len(fields)} fields, not {count}")
    try:
        return [float(field) for field in fields[:count]]
    except ValueError:
        raise FitError(f"{name} is not numeric: {' '.join(fields)}") from None


def bessel_i(order, x):
    """Modified Bessel function of the first kind, order 0 or 1, by its series."""
    total, term = 0.0, (x / 2) ** order / math.factorial(order)
    for k in range(60):
        total += term
        term *= (x / 2) ** 2 / ((k + 1) * (k + 1 + order))
    return total


def pierce(gm, c1, c2, c3):
    """Impedance between gate and drain of the Pierce network with a transconductance gm."""
    omega = 2 * math.pi * FS
    s_value = c1 * c2 + c3 * (c1 + c2)
    return (gm + 1j * omega * (c1 + c2)) / (-omega ** 2 * s_value + 1j * omega * c3 * gm)


def fit_core(currents, gate_dc, rn, reactance, ut):
    """Pierce network and slope factor from Rn and X against the core's current.

    The slope of the gate's DC level against ln I gives n*UT. Rn = gm*C1*C2/(w^2*S^2 + C3^2*gm^2)
    is linear in its two combinations once written as gm/Rn = w^2*S^2/(C1*C2) + (C3^2/(C1*C2))*gm^2;
    S itself then follows from the reactance, which the search below fits over every current."""
    omega = 2 * math.pi * FS
    slope = np.polyfit(np.log(currents[:5]), gate_dc[:5], 1)[0]
    n_core = slope / ut
    gm = currents / (n_core * ut)
    q, b = np.polyfit(gm ** 2, gm / rn, 1)
    if q <= 0 or b <= 0:
        raise FitError(f"Rn against the current has no Pierce form (fit {q:.3g}, {b:.3g})")
    u = omega ** 2 / b
    best = None
    for s_value in np.geomspace(1e-24, 1e-22, 2000):
        product = u * s_value ** 2
        c3 = math.sqrt(q * product)
        total = (s_value - product) / c3
        if total ** 2 < 4 * product:
            continue
        c1 = (total + math.sqrt(total ** 2 - 4 * product)) / 2
        c2 = total - c1
        error = float(np.sum((pierce(gm, c1, c2, c3).imag / reactance - 1) ** 2))
        if best is None or error < best[0]:
            best = (error, c1, c2, c3)
    if best is None:
        raise FitError("no Pierce network fits the reactance")
    _, c1, c2, c3 = best
    model = pierce(gm, c1, c2, c3)
    error = float(max(np.max(np.abs(-model.real / rn - 1)), np.max(np.abs(model.imag / reactance - 1))))
    return {"c1_f": c1, "c2_f": c2, "c3_f": c3, "n_core": n_core}, error


def regulator_current(amplitude, i_max, kappa, m_exp, keff):
    ratio = bessel_i(0, kappa * amplitude) / keff
    return i_max * max(0.0, 1 - ratio ** (1 / m_exp))


def sensor_gain(amplitude, current, i_max, m_exp, keff):
    """kappa at which the law gives this current at this amplitude."""
    ratio = (1 - current / i_max) ** m_exp * keff
    if not 1 < ratio < 1e6:
        raise FitError(f"the regulator's {current * 1e9:.1f} nA at {amplitude * 1e3:.0f} mV lies outside its law")
    low, high = 0.0, 200.0
    for _ in range(80):
        middle = (low + high) / 2
        if bessel_i(0, middle * amplitude) < ratio:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def fit_regulator(quiet, stairs):
    """Regulator law I = Imax*(1 - (I0(kappa*A)/K)^(1/m)), K = g*(67 - code)/30.

    The codes at a quiet gate give Imax, m and g. The sensor's gain kappa then follows from each
    stair at the reset code; the model interpolates it in the amplitude."""
    codes = np.array([code for code, _ in quiet])
    start = np.array([current for _, current in quiet])
    best = None
    for m_exp in np.arange(0.5, 2.0, 0.0025):
        gain = np.arange(0.8, 1.6, 0.0025)[:, None]
        shape = 1 - (gain * (KEFF_BASE - codes[None, :]) / KEFF_UNITS) ** (-1 / m_exp)
        weighted = shape / start[None, :]
        i_max = np.sum(weighted, axis=1) / np.sum(weighted ** 2, axis=1)
        error = np.sum((i_max[:, None] * weighted - 1) ** 2, axis=1)
        index = int(np.argmin(error))
        if best is None or error[index] < best[0]:
            best = (float(error[index]), m_exp, float(gain[index, 0]), float(i_max[index]))
    _, m_exp, gain, i_max = best
    worst = float(np.max(np.abs(i_max * (1 - (gain * (KEFF_BASE - codes) / KEFF_UNITS) ** (-1 / m_exp)) / start - 1)))
    keff = gain * (KEFF_BASE - 16) / KEFF_UNITS
    params = {"i_max_a": i_max, "m_exp": m_exp, "keff_gain": gain}
    for index, (amplitude, current) in enumerate(stairs, 1):
        params[f"stair{index}_v"] = amplitude
        params[f"kappa{index}_per_v"] = sensor_gain(amplitude, current, i_max, m_exp, keff)
    return params, worst


def settled(first, second, third):
    """Final value of a first-order settling from three equal windows (Aitken), or the last
    window where the steps do not shrink."""
    step1, step2 = second - first, third - second
    if step1 == 0 or step2 / step1 <= 0 or step2 / step1 >= 0.95:
        return third, None
    ratio = step2 / step1
    return third + step2 * ratio / (1 - ratio), ratio


def mirror_current(levels, currents, level):
    """Output current at a filter level, by interpolation of ln I."""
    return float(np.exp(np.interp(level, levels, np.log(currents))))


UNKNOWN_DETECTOR = {"detector_known": 0, "trip_v": 0.0, "chatter_v": 0.0, "wake_s": 0.0, "det_supply_a": 0.0,
                    "clk_offset_v": 0.0}


def measured_detector(whole):
    duty, duty_amplitude = numbers(whole, "clk_duty", 2)
    return {"detector_known": 1, "trip_v": numbers(whole, "det_trip_v", 1)[0], "chatter_v": CHATTER_V,
            "wake_s": numbers(whole, "det_wake_s", 1)[0], "det_supply_a": numbers(whole, "det_supply_a", 1)[0],
            "clk_offset_v": duty_amplitude * math.sin(math.pi * (duty - 0.5))}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder for the decks and the parameters")
    parser.add_argument("--temp", type=float, help="simulate the blocks at this temperature, not the corner's")
    parser.add_argument("--no-detector", action="store_true", help="leave the detector and the comparator out, for "
                        "benches that never enable the detector and read no clock duty; the model then refuses PD_EN")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    temp = args.temp if args.temp is not None else float(os.environ["SIGNOFF_TEMP"])
    ut = BOLTZMANN_OVER_Q * (temp + 273.15)

    print("model: blocks of the whole macro", flush=True)
    _, whole = run("bench/modelblocks.sp", folder, parameters={"detector": 0 if args.no_detector else 1},
                   temperature=args.temp)
    xg0 = numbers(whole, "start_xg_v", 1)[0]
    xd0 = numbers(whole, "start_xd_v", 1)[0]
    idd0 = numbers(whole, "start_idd_a", 1)[0]
    vd2_whole = numbers(whole, "start_vd2_v", 1)[0]
    gate = np.array([numbers(whole, f"gate_{k}", 2) for k in range(10)])
    mirror_on = np.array([numbers(whole, f"core_{k}", 3) for k in range(9)])
    if np.any(np.diff(gate[:, 1]) <= 0):
        raise FitError("the core's gate level does not rise with its current")
    inside = (mirror_on[:, 0] >= gate[0, 1]) & (mirror_on[:, 0] <= gate[-1, 1])
    if inside.sum() < 5:
        raise FitError(f"only {inside.sum()} of the core's Rn points lie within its current calibration")
    mirror_on = mirror_on[inside]
    currents = np.exp(np.interp(mirror_on[:, 0], gate[:, 1], np.log(gate[:, 0])))
    core = np.column_stack([currents, mirror_on])
    # Keep the points up to the peak of Rn, and one past it unless Rn falls there by more than a
    # fifth: further out the drain leaves saturation (ss_cold, Cp 1 and 2 pF)
    peak = int(np.argmax(core[:, 2]))
    keep = peak + 2 if peak + 1 < len(core) and core[peak + 1, 2] > 0.8 * core[peak, 2] else peak + 1
    core = core[:keep]

    print("model: regulator in place", flush=True)
    _, front = run("bench/modelreg.sp", folder, parameters={"xgdc": xg0, "xddc": xd0}, temperature=args.temp)
    quiet = [numbers(front, f"quiet_{k}", 3) for k in range(5)]
    vd2_front = [vd2 for code, _, vd2 in quiet if code == 16][0]
    if abs(vd2_front / vd2_whole - 1) > 1e-4:
        raise FitError(f"VD2 at the quiet reset code is {vd2_front:.6f} V in the regulator's deck and "
                       f"{vd2_whole:.6f} V in the whole macro's: the two decks do not draw the same devices")
    mirror = np.array([numbers(front, f"mirror_{k}", 2) for k in range(12)])
    quiet_top = max(vng for _, vng, _ in quiet)
    if mirror[-1, 0] < quiet_top:
        raise FitError(f"the output mirror's map ends at {mirror[-1, 0]:.3f} V, below the quiet filter level")
    offset = mirror[0, 1]
    levels, currents = mirror[:, 0], mirror[:, 1] - offset
    usable = currents > 1e-12
    levels, currents = levels[usable], currents[usable]
    quiet_currents = [(code, mirror_current(levels, currents, vng)) for code, vng, _ in quiet]
    stairs, ratios = [], []
    for k in range(3):
        amplitude, first, second, third = numbers(front, f"stair_{k}", 4)
        level, ratio = settled(first, second, third)
        stairs.append((amplitude, mirror_current(levels, currents, level)))
        if ratio:
            ratios.append(ratio)
    tau_filter = numbers(front, "tau_f_s", 1)[0]
    tau_settle = max(0.3e-3 / math.log(1 / max(ratios)) if ratios else 0.0, tau_filter)

    core_params, core_error = fit_core(core[:, 0], core[:, 1], core[:, 2], core[:, 3], ut)
    regulator_params, regulator_error = fit_regulator(quiet_currents, stairs)
    start_current = [current for code, current in quiet_currents if code == 16][0]

    params = {
        "lm_h": LM, "cm_f": CM, "rm_ohm": RM, **core_params, "ut_v": ut, **regulator_params,
        "tau_reg_s": tau_settle,
        **(UNKNOWN_DETECTOR if args.no_detector else measured_detector(whole)),
        "clk_min_v": CLOCK_MIN_V,
        "static_a": idd0 - start_current,
        "clk_load_f": CLOCK_LOAD_F,
        "vdd_v": float(os.environ["SIGNOFF_VDD"]),
        "noise_v": math.sqrt(2 * BOLTZMANN_OVER_Q * 1.602176634e-19 * (temp + 273.15) / LM)
                   / (2 * math.pi * FS * core_params["c1_f"]),
    }
    path = folder / "tine_osc.params"
    with open(path, "w") as out:
        out.write("# tine_osc model parameters, written by tools/model_params.py from the block simulations in "
                  f"{folder} (corner {os.environ.get('SIGNOFF_CORNER')}, "
                  f"seed {os.environ.get('SIGNOFF_SEED') or 'none'}, {temp:g} C)\n")
        if args.no_detector:
            out.write("# The detector and the comparator were not simulated: detector_known is 0\n")
        for name, value in params.items():
            out.write(f"{name} {value:.6g}\n")
    print(f"model: parameters in {path}; Rn and X fit within {core_error * 100:.1f} %, "
          f"start currents of the codes within {regulator_error * 100:.1f} %", flush=True)
    print(f"model_core_fit_pct = {core_error * 100:.3f}")
    print(f"model_regulator_fit_pct = {regulator_error * 100:.3f}")
    return path


if __name__ == "__main__":
    try:
        main()
    except (DeckError, FitError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
