#!/usr/bin/env python3
"""Long records on the model: amplitude at every code, and the start-up envelope"""

import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model_bench import BenchError, model  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CPS = (1, 2, 3)


def main(cases, target):
    cases, target = Path(cases), Path(target)
    target.mkdir(parents=True, exist_ok=True)
    codes = ["corner,cp_pf,code,amp_mv"]
    startups = ["corner,time_s,amp_mv"]
    with tempfile.TemporaryDirectory() as scratch:
        for corner in CORNERS:
            for cp in CPS:
                params = cases / f"{corner}_cp{cp}.params"
                if not params.exists():
                    raise BenchError(f"no parameter set {params}: run make model-params")
                print(f"model_record: {corner} Cp {cp} pF, every code", flush=True)
                values = model(scratch, params.resolve(), "codes")
                for code in range(32):
                    if f"code_{code}" not in values:
                        raise BenchError(f"the model printed no amplitude at code {code} ({corner}, Cp {cp} pF)")
                    codes.append(f"{corner},{cp},{code},{values[f'code_{code}']:.4f}")
            print(f"model_record: {corner} Cp 2 pF, start-up", flush=True)
            record = Path(scratch) / f"startup_{corner}.csv"
            model(scratch, (cases / f"{corner}_cp2.params").resolve(), "startup", record_s=2.0, record=record)
            for line in record.read_text().splitlines()[1:]:
                startups.append(f"{corner},{line}")
    (target / "codes.csv").write_text("\n".join(codes) + "\n")
    (target / "startup.csv").write_text("\n".join(startups) + "\n")
    print(f"model_record: {target}/codes.csv and {target}/startup.csv")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: model_record.py CASES_FOLDER TARGET_FOLDER")
    try:
        main(*sys.argv[1:])
    except BenchError as error:
        print(f"model_record: {error}", file=sys.stderr)
        sys.exit(1)
