# Tests of the buffer's loop bench

import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

import spice
from cases.vbuf_loop import make_cases

ROOT = Path(__file__).resolve().parents[1]
LOOP = ROOT / "benches" / "vbuf_loop.sp"
NETLISTS = ROOT / "build" / "netlist"
CASES = make_cases.HERE
FIGURES = ("gain_db", "unity_khz", "phase_margin_deg", "phase_margin_high_deg", "phase_margin_low_deg")

# The kit's MIM capacitance at tt, C = ca (w + dw) (l + dw)
MIM_CA_FF_PER_UM2 = 2.00
MIM_DW_UM = 0.150

# Open-loop step of fb each side of the closed-loop point, and the closed-loop input step, in V
SWEEP_STEP = 1e-6
INPUT_STEP = 1e-3


def run_loop(folder, buffer, core, figures=FIGURES):
    folder.mkdir(parents=True, exist_ok=True)
    return spice.run(LOOP, spice.cells(folder, buffer, core), "tt", figures)


# Give the exact margin of a planted loop

def planted_margin(second_pole_hz, first_gm):
    gain = first_gm * make_cases.FIRST["r"] * make_cases.SECOND["gm"] * make_cases.SECOND["r"]

    def loop(frequency):
        return gain / ((1 + 1j * frequency / make_cases.FIRST_POLE_HZ) * (1 + 1j * frequency / second_pole_hz))

    unity = brentq(lambda frequency: abs(loop(frequency)) - 1, 1e-3, 1e9)
    return unity, 180 + math.degrees(np.angle(loop(unity))), 20 * math.log10(abs(loop(0.1)))


# Keep the cases equal to their generator

def test_cases_are_current():
    made = make_cases.cases()
    stale = [name for name, text in made.items() if (CASES / name).read_text() != text]
    assert not stale, "run python3 tests/cases/vbuf_loop/make_cases.py"


# Check the combining arithmetic on planted two-pole loops

@pytest.mark.parametrize("case", ["margin_above_45", "margin_below_45"])
def test_planted_margin(case, tmp_path, report):
    unity, margin, gain = planted_margin(**make_cases.LOOPS[case])
    figures = run_loop(tmp_path, CASES / f"{case}.spice", CASES / "core.spice")
    report(f"{case}: exact {margin:.3f} deg at {unity / 1e3:.4f} kHz and {gain:.3f} dB, "
           f"bench {figures['phase_margin_deg']:.3f} deg at {figures['unity_khz']:.4f} kHz and {figures['gain_db']:.3f} dB")
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.1)
    assert figures["unity_khz"] == pytest.approx(unity / 1e3, rel=0.01)
    assert figures["gain_db"] == pytest.approx(gain, abs=0.05)
    assert (figures["phase_margin_deg"] > 45) == (margin > 45)


@pytest.mark.parametrize("case", ["no_crossing", "garbled", "missing"])
def test_bench_refuses(case, tmp_path, report):
    with pytest.raises(spice.SpiceError) as refused:
        run_loop(tmp_path, CASES / f"{case}.spice", CASES / "core.spice")
    report(f"{case}: refused, {str(refused.value)[:120]}")


# Compare the probe's gain with an open-loop sweep of the same netlists

# Build a deck of the buffer on the core at rest, with s1 high, at the bench's 6 pF

def on_core(title, control, vin="0.9", fb="out", extra=""):
    return f"""* {title}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vref vref 0 {{vdd}}
Vin vin 0 {vin}
Vhigh high 0 {{vdd}}
Ibias vdd ibias 100n
Xbuf vdd vss ibias vin {fb} out vbuf
Xcore vdd vss vref out cxp cxn high 0 0 0 0 0 0 0 0 0 0 0 0 outp outn cdc_core
Cpp cxp vss 1p
Cpn cxn vss 1p
Cx cxp cxn 6p
{extra}.option rshunt=1e12
.control
{control}
.endc
.end
"""


CLOSED_POINT = on_core("Closed-loop operating point of the buffer on the core", """op
let closed = v(out)
print closed""")


def open_loop(point):
    return on_core("Open-loop gain of the buffer on the core", f"""dc vfb {point - SWEEP_STEP} {point + SWEEP_STEP * 1.001} {SWEEP_STEP}
let open_gain = -(v(out)[2] - v(out)[0]) / (v(fb)[2] - v(fb)[0])
let open_db = db(open_gain)
let centre = v(out)[1]
print open_db centre""", fb="fb", extra=f"Vfb fb 0 {point}\n")


def reference(folder, text, figures):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "reference.sp"
    deck.write_text(text)
    cells = spice.cells(folder, NETLISTS / "vbuf.spice", NETLISTS / "cdc_core.spice")
    return spice.run(deck, cells, "tt", figures)


def test_gain_against_open_loop_sweep(tmp_path, report):
    probe = run_loop(tmp_path / "probe", NETLISTS / "vbuf.spice", NETLISTS / "cdc_core.spice")
    closed = reference(tmp_path / "closed", CLOSED_POINT, ("closed",))["closed"]
    sweep = reference(tmp_path / "open", open_loop(closed), ("open_db", "centre"))
    report(f"closed-loop point {closed:.6f} V, open loop there {sweep['centre']:.6f} V")
    report(f"probe {probe['gain_db']:.2f} dB, open-loop sweep {sweep['open_db']:.2f} dB")
    assert abs(sweep["centre"] - closed) < 1e-3
    assert probe["gain_db"] == pytest.approx(sweep["open_db"], abs=1.0)


# Compare the margin with the overshoot of a small closed-loop step

STEP = on_core("Small step of the buffer's input on the core", """tran 10n 120u
meas tran before find v(out) at=19u
meas tran peak max v(out) from=20u to=120u
meas tran after find v(out) at=120u
let overshoot = (peak - after) / (after - before)
echo overshoot = $&overshoot""", vin=f"pwl(0 0.9 20u 0.9 20.001u {0.9 + INPUT_STEP})")


def margin_from_overshoot(overshoot):
    if not 0 < overshoot < 1:
        raise AssertionError(f"overshoot {overshoot} gives no second-order damping")
    logarithm = math.log(overshoot)
    damping = -logarithm / math.sqrt(math.pi ** 2 + logarithm ** 2)
    return math.degrees(math.atan(2 * damping / math.sqrt(math.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)))


def test_margin_against_overshoot(tmp_path, report):
    probe = run_loop(tmp_path / "probe", NETLISTS / "vbuf.spice", NETLISTS / "cdc_core.spice")
    overshoot = reference(tmp_path / "step", STEP, ("overshoot",))["overshoot"]
    margin = margin_from_overshoot(overshoot)
    report(f"step overshoot {100 * overshoot:.2f} %, second-order margin {margin:.1f} deg, "
           f"probe {probe['phase_margin_high_deg']:.1f} deg with s1 high")
    assert probe["phase_margin_high_deg"] == pytest.approx(margin, abs=7.5)


def test_margin_from_overshoot_textbook_points():
    # A damping of 0.5 overshoots by 16.3 percent and has a margin of 51.8 degrees
    assert margin_from_overshoot(math.exp(-math.pi * 0.5 / math.sqrt(0.75))) == pytest.approx(51.83, abs=0.05)
    with pytest.raises(AssertionError):
        margin_from_overshoot(0.0)
    with pytest.raises(AssertionError):
        margin_from_overshoot(1.2)


# Compare the unity-gain frequency with gm1 / (2 pi Cc)

def pair_point(terms):
    return on_core("Transconductance of one side of the pair", f"""op
let gm1 = {terms}
echo gm1 = $&gm1""")


def test_unity_against_miller_capacitor(tmp_path, report):
    probe = run_loop(tmp_path / "probe", NETLISTS / "vbuf.spice", NETLISTS / "cdc_core.spice")
    schematic = (NETLISTS / "vbuf.spice").read_text()
    fingers = [line.split()[0][1:] for line in schematic.splitlines() if line.startswith("XMA[")]
    assert fingers, "no pair device MA in the buffer's netlist"
    flat = tmp_path / "vbuf_flat.spice"
    flat.write_text(schematic.replace("[", "_").replace("]", ""))
    terms = " + ".join(f"@m.xbuf.x{name.replace('[', '_').replace(']', '').lower()}.msky130_fd_pr__nfet_01v8[gm]"
                       for name in fingers)
    folder = tmp_path / "point"
    folder.mkdir()
    deck = folder / "reference.sp"
    deck.write_text(pair_point(terms))
    gm1 = spice.run(deck, spice.cells(folder, flat, NETLISTS / "cdc_core.spice"), "tt", ("gm1",))["gm1"]
    sides = re.search(r"^XCC \S+ \S+ sky130_fd_pr__cap_mim_m3_1 W=(\S+) L=(\S+)", schematic, re.MULTILINE)
    assert sides, "no Miller capacitor CC in the buffer's netlist"
    width, length = (float(side) for side in sides.groups())
    miller = MIM_CA_FF_PER_UM2 * (width + MIM_DW_UM) * (length + MIM_DW_UM) * 1e-15
    expected = gm1 / (2 * math.pi * miller) / 1e3
    report(f"gm1 {gm1 * 1e6:.3f} uS over {len(fingers)} fingers, Cc {miller * 1e12:.3f} pF: "
           f"hand {expected:.1f} kHz, probe {probe['unity_khz']:.1f} kHz")
    assert probe["unity_khz"] == pytest.approx(expected, rel=0.3)
