#!/usr/bin/env python3
"""Decks of a command bench: the sign-off's models and cells, then the project's bench text"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PASSED_PARAMETERS = ("code", "cp", "astart", "ibias", "vref", "amp")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|Undefined parameter|Unable to open input file")
VALUE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(.*)$")


class DeckError(RuntimeError):
    pass


def environment_value(name):
    value = os.environ.get(name)
    if not value:
        raise DeckError(f"{name} is not set: run this through signoff")
    return value


def netlist_cells(netlist):
    """Names of the subcircuits that the sign-off's netlist defines."""
    return set(re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text()))


def standard_cell(name):
    """One subcircuit of the kit's standard cells, as text."""
    text = Path(environment_value("PDK_ROOT"), STANDARD_CELLS).read_text()
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends", text)
    if not match:
        raise DeckError(f"the kit has no standard cell {name}")
    return f"* {name}\n{match.group(0)} {name}\n"


def inline(path, cells, seen=()):
    """The text of a bench file with its includes in place. A leaf netlist whose cell the
    sign-off supplies is dropped, so that its extracted or schematic view stands instead."""
    path = (ROOT / path).resolve()
    if path in seen:
        raise DeckError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"(?i)^\.include\s+\"?([^\"\s]+)\"?", line)
        if not match:
            lines.append(line)
            continue
        included = (ROOT / match.group(1)).resolve()
        defined = set(re.findall(r"(?im)^\.subckt\s+(\S+)", included.read_text()))
        if defined and defined <= cells:
            continue
        lines.extend(inline(included, cells, seen + (path,)))
    return lines


def assemble(bench, parameters=None, temperature=None):
    """A whole deck: title, the sign-off's header and cells, the bench's text with its control
    section, and the point's parameters again after the circuit, where they win."""
    header = environment_value("SIGNOFF_HEADER")
    netlist = environment_value("SIGNOFF_NETLIST")
    cells = netlist_cells(netlist)
    body = inline(bench, cells)
    title, body = body[0], body[1:]
    text = "\n".join(body)
    wanted = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in PASSED_PARAMETERS
              if os.environ.get(f"SIGNOFF_{name.upper()}")}
    wanted.update(parameters or {})
    overrides = "".join(f".param {name}={value}\n" for name, value in wanted.items())
    if temperature is not None:
        overrides += f".temp {temperature}\n"
    extra = "".join(standard_cell(name) for name in sorted(set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", text))))
    control = text.lower().find(".control")
    if control < 0:
        raise DeckError(f"{bench} has no control section")
    circuit, rest = text[:control], text[control:]
    return (f"{title}\n.include {header}\n.include {netlist}\n{extra}{overrides}{circuit}\n"
            f"{overrides}{rest}\n")


def run(bench, folder, parameters=None, temperature=None, name=None):
    """Run one deck in its own folder; return the values it printed as name = value. Any
    simulator error or a missing value voids the run."""
    name = name or Path(bench).stem
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(assemble(bench, parameters, temperature))
    print(f"{name}: ngspice {deck}", flush=True)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or errors:
        raise DeckError(f"{name}: ngspice exit {done.returncode}: {errors[0] if errors else 'see run.log'} "
                        f"({folder}/run.log)")
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line.strip())
        if match:
            values[match.group(1)] = match.group(2).split()
    return folder, values
