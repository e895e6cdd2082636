# Tests of the behavioural Verilog model

import dataclasses
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "analysis"))
import cdc_model  # noqa: E402
import sar  # noqa: E402

VERILOG = ROOT / "verilog"
MODEL = (VERILOG / "cdc.v", VERILOG / "cdc_core.v")
BENCH = VERILOG / "tb_cdc.v"
GENERATOR = VERILOG / "cdc_params.tcl"
CASES = ROOT / "tests" / "cases" / "verilog"
MISUSE = CASES / "tb_misuse.v"
CORNERS = ("tt", "ss", "ff")

# Convert nine sensor values across the range at each corner
SENSORS_F = (0.3e-12, 0.7e-12, 1.2e-12, 2.0e-12, 3.0e-12, 3.7e-12, 4.5e-12, 5.3e-12, 5.9e-12)

# Take the Timing section's phases, in ns
SAMPLING_NS = 5000.0
GAP_NS = 50.0
CYCLE_NS = 1000.0
TRIAL_NS = 500.0
CLOCK_HIGH_NS = 250.0
RETURN_NS = 50.0


def record(corner):
    return CASES / f"sar_input_{corner}.txt"


# Write a corner's parameters into a folder of their own

def parameters(folder, source):
    folder.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["tclsh", str(GENERATOR), str(source), str(folder / "cdc_params.vh")],
                          cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return done


# Compile a bench with the model and run it

def simulate(folder, sources, *arguments):
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(folder / "run.vvp"),
                               *map(str, sources)], capture_output=True, text=True)
    if compiled.returncode != 0:
        return compiled.returncode, compiled.stdout + compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(folder / "run.vvp"), *arguments], cwd=folder,
                         capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return ran.returncode, ran.stdout + ran.stderr


def convert(folder, values, *arguments):
    sensors = folder / "sensors.txt"
    sensors.write_text("".join(f"{value:.6e}\n" for value in values))
    status, output = simulate(folder, (BENCH, *MODEL), f"+sensors={sensors}", *arguments)
    codes = [int(code) for _, code in re.findall(r"^code (\S+) (\d+)$", output, re.MULTILINE)]
    return status, output, codes


# Build the reference converter from the same record, without noise, drift or offset

def reference_codes(corner, values):
    converter = dataclasses.replace(sar.converter_of(sar.read_input(record(corner))), noise=0.0, drift=0.0)
    rng = np.random.default_rng(1)
    return [cdc_model.convert(value, sar.SENSOR_RATIO, converter, rng) for value in values]


# Give the codes of analysis/cdc_model.py at nine sensor values

@pytest.mark.parametrize("corner", CORNERS)
def test_codes_against_model(corner, tmp_path, report):
    done = parameters(tmp_path, record(corner))
    assert done.returncode == 0, done.stderr
    status, output, codes = convert(tmp_path, SENSORS_F)
    expected = reference_codes(corner, SENSORS_F)
    report(f"{corner}: model {' '.join(map(str, codes))}, cdc_model.py {' '.join(map(str, expected))}")
    assert status == 0, output[-300:]
    assert codes == expected


# Read the changes of a VCD by the signal's whole name

def read_vcd(path):
    names, changes, scopes, now = {}, {}, [], 0.0
    words = Path(path).read_text().split()
    scale = words[words.index("$timescale") + 1] if "$timescale" in words else None
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    for line in lines:
        if line[0] == "$scope":
            scopes.append(line[2])
        elif line[0] == "$upscope":
            scopes.pop()
        elif line[0] == "$var":
            names.setdefault(line[3], []).append(".".join([*scopes, line[4]]))
        elif line[0].startswith("#"):
            now = float(line[0][1:])
        elif line[0][0] in "01xz" and len(line) == 1:
            for name in names.get(line[0][1:], []):
                changes.setdefault(name, []).append((now, line[0][0]))
        elif line[0][0] == "b" and len(line) == 2:
            for name in names.get(line[1], []):
                changes.setdefault(name, []).append((now, line[0][1:]))
    assert scale in ("1ps", "1ns"), f"unexpected timescale {scale}"
    factor = 1e-3 if scale == "1ps" else 1.0
    return {name: [(time * factor, value) for time, value in values] for name, values in changes.items()}


def edges(changes, value):
    return [time for time, level in changes if level == value]


# Follow the Timing section over one conversion

def test_timing(tmp_path, report):
    assert parameters(tmp_path, record("tt")).returncode == 0
    status, output, codes = convert(tmp_path, (5.3e-12,), f"+vcd={tmp_path / 'run.vcd'}")
    assert status == 0, output[-300:]
    signals = read_vcd(tmp_path / "run.vcd")
    s1, s2, clk, done, bits = (signals[f"tb_cdc.dut.{name}"] for name in ("s1", "s2", "clk", "done", "b"))
    opened = edges(s1, "0")[0]
    closed = edges(s2, "1")[0]
    rises = edges(clk, "1")
    falls = edges(clk, "0")[1:]
    ended = edges(s2, "0")[1]
    returned = edges(s1, "1")[1]
    msb_set = next(time for time, value in bits if value.startswith("1"))
    msb_cleared = next(time for time, value in bits if time > returned and not value.zfill(10).startswith("1"))
    all_cleared = next(time for time, value in bits if time > returned and int(value, 2) == 0)
    report(f"code {codes[0]}; s1 opens at {opened:.0f} ns, s2 closes {closed - opened:.0f} ns later, "
           f"{len(rises)} clock edges from {rises[0] - closed:.0f} ns, s2 opens at {ended - closed:.0f} ns, "
           f"s1 closes {returned - ended:.0f} ns later, MSB cleared after {msb_cleared - returned:.0f} ns, "
           f"the rest after {all_cleared - msb_cleared:.0f} ns")
    assert codes[0] >= 512
    assert opened >= SAMPLING_NS
    assert closed - opened == pytest.approx(GAP_NS)
    assert msb_set == pytest.approx(closed)
    assert rises == pytest.approx([closed + TRIAL_NS + CYCLE_NS * step for step in range(10)])
    assert [fall - rise for rise, fall in zip(rises, falls)] == pytest.approx([CLOCK_HIGH_NS] * 10)
    assert ended - closed == pytest.approx(10 * CYCLE_NS)
    assert edges(done, "1")[0] == pytest.approx(ended)
    assert returned - ended == pytest.approx(GAP_NS)
    assert msb_cleared - returned == pytest.approx(RETURN_NS)
    assert all_cleared - msb_cleared == pytest.approx(CYCLE_NS)


# Report each misuse with its $error, just past each limit, and none just inside or when clean

@pytest.mark.parametrize("arguments, message", [
    (("+case=clean",), None),
    (("+case=control_x",), "a control input is X or Z while s1 or s2 is high"),
    (("+case=both_high",), "s1 and s2 are high together"),
    (("+case=clean", "+gap_ns=49.9"), "s2 rose less than 50 ns after s1 fell"),
    (("+case=clean", "+gap_ns=50"), None),
    (("+case=clean", "+settle_ns=498.9"), "clk rose less than 0.5 us after b changed"),
    (("+case=clean", "+settle_ns=499.1"), None),
    (("+case=clean", "+sensor_f=6.01e-12"), "the sensor lies outside 0 to 6 pF"),
    (("+case=clean", "+sensor_f=-1e-14"), "the sensor lies outside 0 to 6 pF"),
    (("+case=clean", "+sensor_f=6e-12"), None),
], ids=["clean", "control_x", "both_high", "gap_past", "gap_inside", "clock_past", "clock_inside",
        "sensor_above", "sensor_below", "sensor_at_top"])
def test_misuse(arguments, message, tmp_path, report):
    assert parameters(tmp_path, record("tt")).returncode == 0
    status, output = simulate(tmp_path, (MISUSE, VERILOG / "cdc_core.v"), *arguments)
    errors = re.findall(r"^ERROR: .*?cdc_core: (.*) at [\d.]+ ns$", output, re.MULTILINE)
    report(f"{' '.join(arguments)}: exit {status}, {'; '.join(errors) or 'no report'}")
    if message is None:
        assert status == 0 and not errors, output[-300:]
    else:
        assert status != 0
        assert errors == [message]


# Refuse a record that is missing, garbled or short of a value

@pytest.mark.parametrize("change, message", [
    ("absent", "cannot read"),
    ("garbled", "not a 'name = value' line"),
    ("not_a_number", "which is not a number"),
    ("no_cpp", "the record has no cpp_f"),
    ("short_upper", "x_upper_f holds 4 values where 5 are needed"),
])
def test_generator_refuses(change, message, tmp_path, report):
    text = record("tt").read_text()
    source = tmp_path / "record.txt"
    if change == "garbled":
        text += "vref 1.8\n"
    elif change == "not_a_number":
        text = text.replace("vcm = 0.9", "vcm = 0.9V")
    elif change == "no_cpp":
        text = re.sub(r"^cpp_f = .*\n", "", text, flags=re.MULTILINE)
    elif change == "short_upper":
        text = re.sub(r"^(x_upper_f = .*) \S+$", r"\1", text, flags=re.MULTILINE)
    if change != "absent":
        source.write_text(text)
    done = parameters(tmp_path / "header", source)
    report(f"{change}: {done.stderr.strip()[:100]}")
    assert done.returncode != 0
    assert message in done.stderr
    assert not (tmp_path / "header" / "cdc_params.vh").exists()


# Stop on a missing parameter or header, never giving a code

def test_missing_parameter(tmp_path, report):
    assert parameters(tmp_path, record("tt")).returncode == 0
    header = tmp_path / "cdc_params.vh"
    header.write_text(re.sub(r"^    \.X7\(.*\n", "", header.read_text(), flags=re.MULTILINE))
    status, output, codes = convert(tmp_path, (3e-12,))
    fatal = re.findall(r"cdc_core: (.*)", output)
    report(f"without X7: exit {status}, {fatal[:1]}")
    assert status != 0 and not codes
    assert any("the group of bit 7" in line for line in fatal)


def test_missing_header(tmp_path, report):
    status, output, codes = convert(tmp_path, (3e-12,))
    report(f"no header: exit {status}, {output.strip().splitlines()[0][:100]}")
    assert status != 0 and not codes


def test_garbled_sensor_line(tmp_path, report):
    assert parameters(tmp_path, record("tt")).returncode == 0
    sensors = tmp_path / "sensors.txt"
    sensors.write_text("3e-12\nthree picofarads\n")
    status, output = simulate(tmp_path, (BENCH, *MODEL), f"+sensors={sensors}")
    report(f"garbled line: exit {status}")
    assert status != 0
    assert "is not a sensor value" in output


# Lint with Verilator, every warning on

def test_lint(tmp_path, report):
    assert parameters(tmp_path, record("tt")).returncode == 0
    done = subprocess.run(["verilator", "--lint-only", "-Wall", f"-I{tmp_path}", "--top-module", "tb_cdc",
                           str(BENCH), *map(str, MODEL)], capture_output=True, text=True)
    warnings = [line for line in done.stderr.splitlines() if line.startswith("%")]
    report(f"verilator: exit {done.returncode}, {len(warnings)} warnings")
    assert done.returncode == 0 and not warnings, "\n".join(warnings[:5])
