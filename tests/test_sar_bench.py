# Tests of the sar bench

import dataclasses
import functools
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
import pytest

import spice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "sar.tcl"
CDAC_BENCH = ROOT / "benches" / "cdac_weights.sp"
CONVERT_BENCH = ROOT / "benches" / "convert.sp"
BITS = range(10)

# Bound the weight agreement in units, as the plan asks
AGREEMENT_UNITS = 0.01


# Extract the core and the array once

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted")
    for cell in ("cdc_core", "cdac"):
        done = subprocess.run(["signoff", "extract", "signoff/cdc.toml", cell, "--to", str(folder),
                               "--out", str(folder / f"log_{cell}")],
                              cwd=ROOT, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    return folder


# Run the bench as signoff does
# The header holds the corner's models without the cells, and the one-thread .spiceinit sits in
# its own folder.

def run_bench(folder, netlist, corner="tt"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = spice.header(corner, netlist).rsplit(".include", 1)[0]
    (folder / "header.spice").write_text(header)
    init = folder / "init"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text(spice.SPICEINIT)
    environment = {
        **os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
        "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_CORNER": corner,
        "SIGNOFF_VDD": str(spice.CORNERS[corner]["vdd"]), "SPICE_USERINIT_DIR": str(init),
    }
    done = subprocess.run(["tclsh", str(BENCH)], cwd=ROOT, env=environment, capture_output=True, text=True)
    figures = {name: value for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.MULTILINE)}
    return done, figures


def last_error(done):
    lines = [line for line in done.stderr.splitlines() if "error" in line]
    return (lines or done.stderr.splitlines() or ["(nothing on stderr)"])[-1]


# Run the clean core once

@functools.cache
def clean(folder):
    done, figures = run_bench(Path(folder) / "sar", Path(folder) / "cdc_core.spice")
    assert done.returncode == 0, last_error(done)
    return figures


# Agree with the array bench
# The sar bench reads the weights from the netlist's capacitors, and the array bench simulates its
# own extracted cell, so the two are a second calculation of each other.

def test_weights_against_cdac_bench(extracted, report):
    figures = clean(str(extracted))
    array = spice.run(CDAC_BENCH, extracted / "cdac.spice", "tt",
                      tuple(f"weight{bit}_ff" for bit in BITS) + ("unit_ff",))
    unit = array["unit_ff"]
    worst = 0.0
    for side in ("x", "y"):
        for bit in BITS:
            difference = abs(float(figures[f"weight_{side}{bit}_ff"]) - array[f"weight{bit}_ff"]) / unit
            worst = max(worst, difference)
    report(f"at tt: enob {figures['enob']}, dnl {figures['dnl_max_lsb']}, inl {figures['inl_max_lsb']}, "
           f"gain {figures['gain_error_pct']} %; weight 9 of X {figures['weight_x9_ff']} fF against "
           f"{array['weight9_ff']:.6g} fF, worst difference {worst:.5f} units")
    assert worst <= AGREEMENT_UNITS
    for name in ("sar_input.txt", "sine_codes_plus_25mv.txt", "ramp_codes_minus_25mv.txt"):
        assert (extracted / "sar" / name).is_file(), name


# Convert one Cx at transistor level and in the loop
# The loop runs on the bench's own record without noise or offset.

def transistor_code(netlist, cx):
    with tempfile.TemporaryDirectory(prefix="ceral-convert-") as folder:
        bench = Path(folder) / "convert.sp"
        bench.write_text(CONVERT_BENCH.read_text().replace(".param cx=3p", f".param cx={cx:.9g}", 1))
        return int(spice.run(bench, netlist, "tt", ("code",))["code"])


def loop_code(record, cx):
    sys.path.insert(0, str(ROOT / "analysis"))
    import cdc_model
    import sar
    converter = dataclasses.replace(sar.converter_of(sar.read_input(record)), noise=0.0)
    return int(cdc_model.convert(np.array([cx]), sar.SENSOR_RATIO, converter, np.random.default_rng(1))[0])


# Agree with a transistor-level conversion
# The difference at 1 pF stands for the carry bench's offset correction, and 5 pF must then agree
# within one code.

def test_loop_against_conversion(extracted, report):
    clean(str(extracted))
    record = extracted / "sar" / "sar_input.txt"
    netlist = extracted / "cdc_core.spice"
    codes = {cx: (transistor_code(netlist, cx), loop_code(record, cx)) for cx in (1e-12, 5e-12)}
    offset = codes[1e-12][0] - codes[1e-12][1]
    report(f"at tt, transistor and loop codes: {codes[1e-12]} at 1 pF, {codes[5e-12]} at 5 pF, "
           f"offset {offset} codes")
    assert abs(codes[5e-12][0] - codes[5e-12][1] - offset) <= 1


# Refuse a missing, garbled or incomplete netlist

def test_missing_netlist(tmp_path, report):
    done, _ = run_bench(tmp_path, tmp_path / "absent.spice")
    report(f"absent: exit {done.returncode}, {last_error(done)}")
    assert done.returncode != 0


def test_garbled_netlist(tmp_path, report):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text("* garbled core\n.subckt cdc_core vdd vss\nX1 topx\n.ends\n")
    done, _ = run_bench(tmp_path / "run", netlist)
    report(f"garbled: exit {done.returncode}, {last_error(done)}")
    assert done.returncode != 0


def test_unmeasurable_weight(extracted, tmp_path, report):
    netlist = tmp_path / "renamed.spice"
    text = (extracted / "cdc_core.spice").read_text()
    netlist.write_text(re.sub(r"\bbx9\b", "bxq9", text))
    done, _ = run_bench(tmp_path / "run", netlist)
    report(f"bx9 renamed: exit {done.returncode}, {last_error(done)}")
    assert done.returncode != 0
    assert "bx9" in done.stderr
