#!/usr/bin/env python3
"""Command benches on the real-number model, with their parameters from block simulations"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_params  # noqa: E402
from macro_deck import DeckError, run  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL = ["model/tine_osc.sv", "model/tine_bench.sv"]
SEARCH = ["model/tine_osc.sv", "rtl/tine_trim.sv", "model/tine_search.sv"]
VALUE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
RESET_CODE = 16


class BenchError(RuntimeError):
    pass


def printed_values(text, name):
    """The "name = number" lines of a tool's output."""
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{name} printed {line.strip()!r}, which is not a number") from None
    return values


def simulate(folder, sources, top, plusargs, name):
    """Compile and run an Icarus bench; return the values it printed."""
    folder = Path(folder)
    binary = folder / f"{name}.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary), *[str(ROOT / s) for s in sources]],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog: {compile_run.stderr.strip() or compile_run.stdout.strip()}")
    print(f"{name}: vvp {' '.join(plusargs)}", flush=True)
    done = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout or "ERROR" in done.stdout.upper().replace("ERROR_", ""):
        raise BenchError(f"{name}: the model stopped: {(done.stdout + done.stderr).strip().splitlines()[-1:]}")
    return printed_values(done.stdout, name)


def model(folder, params, mode, **options):
    plusargs = [f"+tine_params={params}", f"+mode={mode}"] + [f"+{key}={value}" for key, value in options.items()]
    if mode == "step":
        plusargs.append("+tine_settled")
    return simulate(folder, MODEL, "tine_bench", plusargs, f"model_{mode}")


def need(values, name, where):
    if name not in values:
        raise BenchError(f"{where} printed no {name}")
    return values[name]


def transistor_balance(folder, code, start_v, slope=None):
    """Gate amplitude and clock duty by envelope balance on transistors at a code, started at
    start_v (the model's amplitude there) and steered by the model's slope."""
    parameters = {"code": code, "astart": f"{start_v:.6g}"}
    if slope is not None:
        parameters["slope"] = f"{slope:.4g}"
    run_folder, _ = run("bench/balance.sp", folder, parameters=parameters, name=f"balance_code{code}")
    done = subprocess.run([sys.executable, str(ROOT / "tools/balance_post.py")], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(run_folder)), cwd=ROOT)
    (run_folder / "post.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"balance_post at code {code}: {done.stderr.strip()}")
    values = printed_values(done.stdout, "balance_post")
    return need(values, "amp_mv", "balance_post"), values


def parameters(folder, temp=None, detector=True):
    print("model: parameters from the blocks in place", flush=True)
    argv = [str(folder)] + (["--temp", str(temp)] if temp is not None else []) + ([] if detector else ["--no-detector"])
    return model_params.main(argv)


def modelcmp(folder):
    """Model against transistors at the reset code."""
    params = parameters(folder, detector=False)
    values = model(folder, params, "balance", code=RESET_CODE)
    predicted = need(values, "amp_mv", "the model")
    print(f"model_mv = {predicted:.4f}")
    measured, _ = transistor_balance(folder, RESET_CODE, predicted * 1e-3, need(values, "slope_per_s", "the model"))
    print(f"transistor_mv = {measured:.4f}")
    print(f"err_pct = {abs(predicted / measured - 1) * 100:.4f}")


def agcloop(folder):
    """Overshoot of the amplitude after a 4-LSB trim step at the regulated point."""
    params = parameters(folder, detector=False)
    values = model(folder, params, "step", code=RESET_CODE, step_code=RESET_CODE + 4, settle_s=1.0)
    for name in ("start_mv", "final_mv", "overshoot_pct"):
        print(f"{name} = {need(values, name, 'the model'):.4f}")


def startup(folder, record=None):
    """Time from the supply step to 90 % of the steady amplitude."""
    params = parameters(folder, detector=False)
    options = {"code": RESET_CODE, "record_s": 4.0}
    if record:
        options["record"] = record
    values = model(folder, params, "startup", **options)
    for name in ("steady_mv", "t90_s"):
        print(f"{name} = {need(values, name, 'the model'):.5f}")


def search(folder, params):
    """The trim engine's search on the model from power-up: code, the model's amplitude there and
    at the reset code."""
    values = simulate(folder, SEARCH, "tine_search", [f"+tine_params={params}"], "search")
    return (int(need(values, "code", "the search")), need(values, "predicted_mv", "the search"),
            need(values, "untrimmed_mv", "the search"))


def trim(folder):
    """Search on the model, then the amplitude and duty at the picked code on transistors."""
    params = parameters(folder)
    code, predicted, untrimmed = search(folder, params)
    print(f"code = {code}")
    print(f"model: the untrimmed amplitude is the model's at the reset code")
    print(f"amp_untrimmed_mv = {untrimmed:.4f}")
    print(f"amp_model_mv = {predicted:.4f}")
    slope = need(model(folder, params, "balance", code=code), "slope_per_s", "the model")
    measured, post = transistor_balance(folder, code, predicted * 1e-3, slope)
    print(f"amp_mv = {measured:.4f}")
    print(f"duty_pct = {need(post, 'duty_pct', 'balance_post'):.4f}")


def ampt(folder):
    """Search at 27 C on the model, then the amplitude at the corner's temperature on transistors,
    started at the model's amplitude there."""
    search_folder = folder / "search_27c"
    search_folder.mkdir(parents=True, exist_ok=True)
    code, _, _ = search(search_folder, parameters(search_folder, temp=27))
    print(f"code = {code}")
    params = parameters(folder, detector=False)
    values = model(folder, params, "balance", code=code)
    predicted = need(values, "amp_mv", "the model")
    print(f"amp_model_mv = {predicted:.4f}")
    measured, _ = transistor_balance(folder, code, predicted * 1e-3, need(values, "slope_per_s", "the model"))
    print(f"amp_mv = {measured:.4f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["modelcmp", "agcloop", "startup", "trim", "ampt"])
    parser.add_argument("--record", help="startup: write the envelope to this CSV")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".").resolve()
    if args.bench == "modelcmp":
        modelcmp(folder)
    elif args.bench == "agcloop":
        agcloop(folder)
    elif args.bench == "trim":
        trim(folder)
    elif args.bench == "ampt":
        ampt(folder)
    else:
        startup(folder, args.record)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, DeckError, model_params.FitError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
