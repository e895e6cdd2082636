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
SEQUENCE = CASES / "tb_sequence.v"
CORNERS = ("tt", "ss", "ff")

# Convert nine sensor values across the range at each corner
SENSORS_F = (0.3e-12, 0.7e-12, 1.2e-12, 2.0e-12, 3.0e-12, 3.7e-12, 4.5e-12, 5.3e-12, 5.9e-12)

# Take the SAR logic's sequence from the sampled start at t0, in ns
PERIOD_NS = 250.0
MSB_CLEARED_NS = 125.0
REST_CLEARED_NS = 1125.0
SAMPLING_NS = 5000.0
S2_RISE_NS = 5125.0
FIRST_CYCLE_NS = 5250.0
CYCLE_NS = 1000.0
TRIAL_NS = 500.0
CLOCK_HIGH_NS = 250.0
LATENCY_NS = 15375.0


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
    return {name: [(round(time * factor, 3), value) for time, value in values] for name, values in changes.items()}


def edges(changes, value):
    return [time for time, level in changes if level == value]


def value_at(changes, time):
    return [value for when, value in changes if when <= time][-1]


def number_at(changes, time):
    return int(value_at(changes, time), 2)


def between(times, start, end):
    return [time for time in times if start <= time <= end]


# Take the rising clk edge that samples each start pulse

def sampled_starts(signals, bench):
    rises = edges(signals[f"{bench}.clk"], "1")
    return [next(rise for rise in rises if rise > raised) for raised in edges(signals[f"{bench}.start"], "1")]


# List the changes of b with s1 and s2 both low, after the dump at time 0

def bits_moved_open(signals, bench):
    s1, s2, bits = (signals[f"{bench}.dut.{name}"] for name in ("s1", "s2", "b"))
    return [time for time, _ in bits[1:] if value_at(s1, time) == "0" and value_at(s2, time) == "0"]


# Follow the SAR logic's sequence edge by edge over a conversion from a held code

def test_timing(tmp_path, report):
    assert parameters(tmp_path, record("tt")).returncode == 0
    status, output, codes = convert(tmp_path, (5.3e-12, 3.0e-12), f"+vcd={tmp_path / 'run.vcd'}")
    assert status == 0, output[-300:]
    signals = read_vcd(tmp_path / "run.vcd")
    s1, s2, cclk, done, bits = (signals[f"tb_cdc.dut.{name}"] for name in ("s1", "s2", "cclk", "done", "b"))
    starts = sampled_starts(signals, "tb_cdc")
    t0 = starts[1]
    end = t0 + LATENCY_NS
    held, code = codes
    latencies = [next(rise for rise in edges(done, "1") if rise > start) - start for start in starts]

    # Give each planned value of b at its edge
    planned = [(t0 + MSB_CLEARED_NS, held & 0x1FF), (t0 + REST_CLEARED_NS, 0)]
    for step in range(10):
        bit = 9 - step
        planned.append((t0 + FIRST_CYCLE_NS + CYCLE_NS * step, (code >> (bit + 1) << (bit + 1)) | (1 << bit)))
    planned.append((t0 + FIRST_CYCLE_NS + 10 * CYCLE_NS, code))

    rises = between(edges(cclk, "1"), t0, end)
    falls = between(edges(cclk, "0"), t0, end)
    moves = between([time for time, _ in bits], t0, end)
    report(f"codes {held} {code}; from t0: s1 falls at {between(edges(s1, '0'), t0, end)[0] - t0:.0f} ns, "
           f"s2 rises at {between(edges(s2, '1'), t0, end)[0] - t0:.0f}, {len(rises)} cclk pulses from "
           f"{rises[0] - t0:.0f}, done at {latencies[1]:.0f}; b moves at "
           f"{' '.join(f'{time - t0:.0f}' for time in moves)}")
    assert codes == reference_codes("tt", (5.3e-12, 3.0e-12))
    assert held >= 512 and held & 0x1FF
    assert between(edges(s1, "1"), t0, end) == [t0]
    assert t0 in edges(done, "0")
    assert between(edges(s1, "0"), t0, end) == [t0 + SAMPLING_NS]
    assert between(edges(s2, "1"), t0, end) == [t0 + S2_RISE_NS]
    assert rises == [t0 + FIRST_CYCLE_NS + TRIAL_NS + CYCLE_NS * step for step in range(10)]
    assert falls == [rise + CLOCK_HIGH_NS for rise in rises]
    assert [number_at(bits, time) for time, _ in planned] == [value for _, value in planned]
    assert set(moves) <= {time for time, _ in planned}
    assert between(edges(s2, "0"), t0, end) == [end]
    assert between(edges(done, "1"), t0, end) == [end]
    assert latencies == [LATENCY_NS, LATENCY_NS]
    assert not bits_moved_open(signals, "tb_cdc")


# Run a case of the sequence bench and read its VCD

def sequence(tmp_path, case):
    assert parameters(tmp_path, record("tt")).returncode == 0
    status, output = simulate(tmp_path, (SEQUENCE, *MODEL), f"+case={case}", f"+vcd={tmp_path / 'run.vcd'}")
    assert status == 0, output[-300:]
    signals = read_vcd(tmp_path / "run.vcd")
    return output, signals, {name: signals[f"tb_sequence.dut.{name}"] for name in ("s1", "s2", "cclk", "done", "b")}


# Reset in idle and in bit 5's cycle: the sequencer stops at once, b holds, and one return clears it

@pytest.mark.parametrize("case", ["reset_idle", "reset_bit5"])
def test_reset(case, tmp_path, report):
    output, signals, dut = sequence(tmp_path, case)
    s1, s2, cclk, done, bits = (dut[name] for name in ("s1", "s2", "cclk", "done", "b"))
    rst_n = signals["tb_sequence.rst_n"]
    pulled = edges(rst_n, "0")[-1]
    released = edges(rst_n, "1")[-1]
    returned = next(rise for rise in edges(signals["tb_sequence.clk"], "1") if rise > released)
    held = number_at(bits, pulled)
    code = reference_codes("tt", (5.3e-12,))[0]
    finished = signals["tb_sequence.clk"][-1][0]
    report(f"{case}: rst_n low at {pulled:.0f} ns, b {held} held, s1 rises {returned - released:.0f} ns "
           f"after the release, b moves at {' '.join(f'{time - returned:.0f}' for time, _ in bits if time > pulled)} "
           f"from it")
    assert "ERROR" not in output
    if case == "reset_idle":
        assert held == code
        assert pulled in edges(done, "0")
    else:
        assert held == (code >> 6 << 6) | (1 << 5)
        assert pulled in edges(s2, "0") and pulled in edges(cclk, "0")
    assert [value_at(signal, pulled) for signal in (s1, s2, cclk, done)] == ["0"] * 4
    assert between(edges(s1, "1"), pulled, finished) == [returned]
    assert between(edges(s1, "0"), pulled, finished) == [returned + SAMPLING_NS]
    assert number_at(bits, returned + MSB_CLEARED_NS) == held & 0x1FF
    assert number_at(bits, returned + REST_CLEARED_NS) == 0
    assert [time for time, _ in bits if time > pulled] == [returned + MSB_CLEARED_NS, returned + REST_CLEARED_NS]
    assert between(edges(s2, "1") + edges(cclk, "1") + edges(done, "1"), pulled, finished) == []
    assert value_at(done, finished) == "0"
    assert not bits_moved_open(signals, "tb_sequence")


# Ignore a start during the return and during a conversion

def test_start_ignored(tmp_path, report):
    output, signals, dut = sequence(tmp_path, "start_busy")
    s1, s2, cclk, done = (dut[name] for name in ("s1", "s2", "cclk", "done"))
    during_return, t0, during_conversion = sampled_starts(signals, "tb_sequence")
    returned = edges(s1, "1")[0]
    report(f"starts sampled at {during_return - returned:.0f} ns into the return and "
           f"{during_conversion - t0:.0f} ns into the conversion; s1 rises at "
           f"{' '.join(f'{time:.0f}' for time in edges(s1, '1'))}, done at {' '.join(f'{time:.0f}' for time in edges(done, '1'))}")
    assert returned < during_return < returned + SAMPLING_NS
    assert t0 < during_conversion < t0 + LATENCY_NS
    assert edges(s1, "1") == [returned, t0]
    assert edges(s2, "1") == [t0 + S2_RISE_NS]
    assert edges(done, "1") == [t0 + LATENCY_NS]
    assert len(edges(cclk, "1")) == 10
    assert re.findall(r"^code (\d+)$", output, re.MULTILINE) == [str(reference_codes("tt", (5.3e-12,))[0])]
    assert not bits_moved_open(signals, "tb_sequence")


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
    (("+case=clean", "+bit_ns=1"), "b changed while s1 and s2 were both low"),
    (("+case=clean", "+bit_ns=-0.001"), None),
], ids=["clean", "control_x", "both_high", "gap_past", "gap_inside", "clock_past", "clock_inside",
        "sensor_above", "sensor_below", "sensor_at_top", "bits_open_past", "bits_open_inside"])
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
