# Tests of the core's test bench schematic

import re
import subprocess
import time
from pathlib import Path

import pytest

import spice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "build" / "netlist" / "tb_cdc_core.spice"
CONVERT = ROOT / "benches" / "convert.sp"
CORE = ROOT / "build" / "netlist" / "cdc_core.spice"
SENSOR = ".param cx=3p"
CODE = re.compile(r"^code = (\S+)$", re.MULTILINE)


# Run the netlisted bench as a user would, at another sensor value

def run_bench(folder, cx, text=None):
    text = BENCH.read_text() if text is None else text
    assert text.count(SENSOR + "\n") == 1, f"{BENCH} must hold '{SENSOR}' once"
    deck = Path(folder) / "tb_cdc_core.spice"
    deck.write_text(text.replace(SENSOR + "\n", f".param cx={cx}\n"))
    (Path(folder) / ".spiceinit").write_text(spice.SPICEINIT)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    output = done.stdout + done.stderr
    codes = CODE.findall(output)
    if done.returncode != 0 or spice.ERROR.search(output) or len(codes) != 1:
        raise spice.SpiceError(f"tb_cdc_core at {cx}: exit {done.returncode}, {len(codes)} codes")
    return int(float(codes[0]))


# Convert with the bench deck on the same core

def run_convert(folder, cx):
    deck = Path(folder) / "convert.sp"
    text = CONVERT.read_text()
    assert text.count(SENSOR + "\n") == 1
    deck.write_text(text.replace(SENSOR + "\n", f".param cx={cx}\n"))
    return int(spice.run(deck, spice.cells(folder, CORE), "tt", ("code",))["code"])


# Give the conversion bench's code at both ends of the range

@pytest.mark.parametrize("cx", ["0.7p", "5.3p"])
def test_code_against_convert(cx, tmp_path, report):
    start = time.monotonic()
    bench = run_bench(tmp_path, cx)
    (tmp_path / "convert").mkdir()
    deck = run_convert(tmp_path / "convert", cx)
    report(f"cx {cx} at tt: tb_cdc_core gives {bench}, benches/convert.sp gives {deck}, "
           f"in {time.monotonic() - start:.1f} s")
    assert bench == deck


# Refuse a bench that does not run, and one that prints no code

@pytest.mark.parametrize("change", ["cdac", "code"])
def test_refused(change, tmp_path, report):
    text = BENCH.read_text()
    if change == "cdac":
        text = re.sub(r"^\.include .*cdac\.spice$", "", text, flags=re.MULTILINE)
    else:
        text = text.replace("echo code = $&code", "echo kept = $&code")
    with pytest.raises(spice.SpiceError) as refusal:
        run_bench(tmp_path, "3p", text)
    report(f"without {change}: {refusal.value}")
