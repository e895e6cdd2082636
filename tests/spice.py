# Ngspice harness for the benches

import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

MODELS = ("global", "fet", "bjt", "diodes", "resistors", "capacitors")
SWITCHES = ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1")
CORNERS = {
    "tt": {"fet": "tt", "res": "nom", "cap": "nom", "rescap": "res_typical__cap_typical", "temp": 27, "vdd": 1.8},
    "ss": {"fet": "ss", "res": "high", "cap": "high", "rescap": "res_high__cap_high", "temp": -40, "vdd": 1.62},
    "ff": {"fet": "ff", "res": "low", "cap": "low", "rescap": "res_low__cap_low", "temp": 85, "vdd": 1.98},
}

# Match the .spiceinit that signoff writes
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.MULTILINE)
ERROR = re.compile(r"\berror\b", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


# Write the corner header as signoff does, with mismatch on when a seed is given

def header(corner, cells, seed=None):
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    chosen = CORNERS[corner]
    continuous = [
        f"parameters_fet_{chosen['fet']}",
        f"parameters_res_{chosen['res']}",
        f"parameters_cap_{chosen['cap']}",
        *(f"models_{name}" for name in MODELS),
    ]
    includes = [kit / "continuous" / f"{name}.spice" for name in continuous] + [
        kit / "corners" / f"{chosen['fet']}.spice",
        kit / "corners" / chosen["fet"] / "specialized_cells.spice",
        kit / "rescap" / f"{chosen['rescap']}.spice",
        kit / "rescap" / f"{chosen['rescap']}__lin.spice",
    ]
    switches = [switch if seed is None or not switch.startswith("MC_MM_SWITCH=") else "MC_MM_SWITCH=1"
                for switch in SWITCHES]
    lines = [
        f"* run at {corner}" + ("" if seed is None else f", mismatch sample of seed {seed}"),
        *(f".param {switch}" for switch in switches),
        *(f".include {path}" for path in includes),
        f".option seed={1 if seed is None else seed}",
        f".temp {chosen['temp']}",
        f".param vdd={chosen['vdd']}",
        f".include {Path(cells).resolve()}",
    ]
    return "\n".join(lines) + "\n"


# Include several netlists through one file

def cells(folder, *netlists):
    joined = Path(folder) / "cells.spice"
    includes = "".join(f".include {Path(netlist).resolve()}\n" for netlist in netlists)
    joined.write_text("* Cells of one run\n" + includes)
    return joined


# Run a bench on a cell netlist and return its figures

def run(bench, cells, corner="tt", figures=("unit_ff", "weight_error_units"), seed=None):
    body = Path(bench).read_text().split("\n", 1)[1]
    with tempfile.TemporaryDirectory(prefix="ceral-spice-") as folder:
        Path(folder, ".spiceinit").write_text(SPICEINIT)
        Path(folder, "run.sp").write_text(header(corner, cells, seed) + body)
        done = subprocess.run(
            ["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True
        )

    # Refuse any failed run
    log = done.stdout + done.stderr
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if done.returncode or errors:
        raise SpiceError(f"ngspice exit {done.returncode}: {' | '.join(errors or log.splitlines()[-5:])}")

    # Read the requested figures
    printed = dict(FIGURE.findall(log))
    values = {}
    for name in figures:
        if name not in printed:
            raise SpiceError(f"ngspice printed no {name}")
        try:
            values[name] = float(printed[name])
        except ValueError:
            raise SpiceError(f"{name} is not a number: {printed[name]}") from None
        if not math.isfinite(values[name]):
            raise SpiceError(f"{name} is not a number: {printed[name]}")
    return values
