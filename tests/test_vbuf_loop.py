# Tests of the buffer's loop bench

import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq, curve_fit

import spice
from cases.vbuf_loop import make_cases

ROOT = Path(__file__).resolve().parents[1]
LOOP = ROOT / "benches" / "vbuf_loop.sp"
NETLISTS = ROOT / "build" / "netlist"

# Each buffer's loop deck, vbuf_fc's written by make from vbuf's
DECKS = {"vbuf": LOOP, "vbuf_fc": ROOT / "build" / "benches" / "vbuf_fc" / "vbuf_loop.sp"}
BUFFERS = sorted(DECKS)
CASES = make_cases.HERE
FIGURES = ("gain_db", "unity_khz", "phase_margin_deg", "phase_margin_high_deg", "phase_margin_low_deg")

# The kit's MIM capacitance at tt, C = ca (w + dw) (l + dw)
MIM_CA_FF_PER_UM2 = 2.00
MIM_DW_UM = 0.150

# Open-loop step of fb each side of the closed-loop point, and the closed-loop input step, in V
# The folded cascode's gain is about 40 dB higher, so its sweep steps by 10 nV to keep out within
# a few millivolts of its closed-loop point.
SWEEP_STEP = {"vbuf": 1e-6, "vbuf_fc": 1e-8}
INPUT_STEP = 1e-3


def run_loop(folder, buffer, core, figures=FIGURES, deck=LOOP):
    folder.mkdir(parents=True, exist_ok=True)
    return spice.run(deck, spice.cells(folder, buffer, core), "tt", figures)


def probe_buffer(folder, cell):
    return run_loop(folder, NETLISTS / f"{cell}.spice", NETLISTS / "cdc_core.spice", deck=DECKS[cell])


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

def on_core(cell, title, control, vin="0.9", fb="out", extra=""):
    return f"""* {title}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vref vref 0 {{vdd}}
Vin vin 0 {vin}
Vhigh high 0 {{vdd}}
Ibias vdd ibias 100n
Xbuf vdd vss ibias vin {fb} out {cell}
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


def closed_point(cell):
    return on_core(cell, "Closed-loop operating point of the buffer on the core", """op
let closed = v(out)
print closed""")


def open_loop(cell, point):
    step = SWEEP_STEP[cell]
    return on_core(cell, "Open-loop gain of the buffer on the core", f"""dc vfb {point - step} {point + step * 1.001} {step}
let open_gain = -(v(out)[2] - v(out)[0]) / (v(fb)[2] - v(fb)[0])
let open_db = db(open_gain)
let centre = v(out)[1]
print open_db centre""", fb="fb", extra=f"Vfb fb 0 {point}\n")


def reference(folder, cell, text, figures):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "reference.sp"
    deck.write_text(text)
    cells = spice.cells(folder, NETLISTS / f"{cell}.spice", NETLISTS / "cdc_core.spice")
    return spice.run(deck, cells, "tt", figures)


@pytest.mark.parametrize("cell", BUFFERS)
def test_gain_against_open_loop_sweep(cell, tmp_path, report):
    probe = probe_buffer(tmp_path / "probe", cell)
    closed = reference(tmp_path / "closed", cell, closed_point(cell), ("closed",))["closed"]
    sweep = reference(tmp_path / "open", cell, open_loop(cell, closed), ("open_db", "centre"))
    report(f"{cell}: closed-loop point {closed:.6f} V, open loop there {sweep['centre']:.6f} V")
    report(f"{cell}: probe {probe['gain_db']:.2f} dB, open-loop sweep {sweep['open_db']:.2f} dB")
    assert abs(sweep["centre"] - closed) < 1e-3
    assert probe["gain_db"] == pytest.approx(sweep["open_db"], abs=1.0)


# Compare the margin with the overshoot of a small closed-loop step

def step(cell):
    return on_core(cell, "Small step of the buffer's input on the core", """tran 10n 120u
meas tran before find v(out) at=19u
meas tran peak max v(out) from=20u to=120u
meas tran after find v(out) at=120u
let overshoot = (peak - after) / (after - before)
echo overshoot = $&overshoot""", vin=f"pwl(0 0.9 20u 0.9 20.001u {0.9 + INPUT_STEP})")


def margin_from_overshoot(overshoot):
    if not 0 < overshoot < 1:
        raise AssertionError(f"overshoot {overshoot} gives no second-order damping")
    logarithm = math.log(overshoot)
    return margin_from_damping(-logarithm / math.sqrt(math.pi ** 2 + logarithm ** 2))


# Give the margin of a two-pole loop whose closed loop has this damping

def margin_from_damping(damping):
    return math.degrees(math.atan(2 * damping / math.sqrt(math.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)))


@pytest.mark.parametrize("cell", [
    "vbuf",
    pytest.param("vbuf_fc", marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: vbuf_fc's step on the core at tt rises without overshoot, its margin is about "
        "80 degrees, so the overshoot gives no damping to read; test_margin_against_step_fit reads it "
        "from the whole step"))),
])
def test_margin_against_overshoot(cell, tmp_path, report):
    probe = probe_buffer(tmp_path / "probe", cell)
    overshoot = reference(tmp_path / "step", cell, step(cell), ("overshoot",))["overshoot"]
    margin = margin_from_overshoot(overshoot)
    report(f"{cell}: step overshoot {100 * overshoot:.2f} %, second-order margin {margin:.1f} deg, "
           f"probe {probe['phase_margin_high_deg']:.1f} deg with s1 high")
    assert probe["phase_margin_high_deg"] == pytest.approx(margin, abs=7.5)


# Compare the margin with the damping of a second-order fit to the whole step
# The fit reads a damping above 1 as well, where a step does not overshoot.

FIT_WINDOW = (20.001e-6, 40e-6)


def step_record(cell, path):
    return step(cell).replace("echo overshoot = $&overshoot", f"""let rise = (v(out) - before) / (after - before)
linearize rise
wrdata {path} rise""")


def second_order_step(time, natural, damping):
    root = np.sqrt(complex(damping * damping - 1))
    first, second = natural * (-damping + root), natural * (-damping - root)
    return np.real(1 - (second * np.exp(first * time) - first * np.exp(second * time)) / (second - first))


def fitted_damping(path):
    if not Path(path).read_text().strip():
        raise AssertionError(f"{path} is empty")
    record = np.loadtxt(path, ndmin=2)
    if record.shape[1] != 2 or len(record) < 100:
        raise AssertionError(f"{path} holds no step record")
    chosen = (record[:, 0] > FIT_WINDOW[0]) & (record[:, 0] < FIT_WINDOW[1])
    time, rise = record[chosen, 0] - FIT_WINDOW[0], record[chosen, 1]
    (natural, damping), _ = curve_fit(second_order_step, time, rise, p0=(2 * math.pi * 1e5, 0.8),
                                      bounds=((1e3, 0.05), (1e8, 20)))
    residue = float(np.sqrt(np.mean((second_order_step(time, natural, damping) - rise) ** 2)))
    return natural, damping, residue


@pytest.mark.parametrize("cell", BUFFERS)
def test_margin_against_step_fit(cell, tmp_path, report):
    probe = probe_buffer(tmp_path / "probe", cell)
    record = tmp_path / "step.txt"
    reference(tmp_path / "step", cell, step_record(cell, record), ())
    natural, damping, residue = fitted_damping(record)
    margin = margin_from_damping(damping)
    report(f"{cell}: step fit {natural / 2 / math.pi / 1e3:.1f} kHz, damping {damping:.3f}, rms residue "
           f"{residue:.4f}, second-order margin {margin:.1f} deg, probe {probe['phase_margin_high_deg']:.1f} deg "
           f"with s1 high")
    assert residue < 0.02
    assert probe["phase_margin_high_deg"] == pytest.approx(margin, abs=7.5)


@pytest.mark.parametrize("damping", [0.5, 1.5])
def test_step_fit_on_planted_steps(damping, tmp_path, report):
    time = np.linspace(0, 60e-6, 6001)
    rise = np.where(time > FIT_WINDOW[0], second_order_step(np.maximum(time - FIT_WINDOW[0], 0), 2 * math.pi * 2e5,
                                                              damping), 0)
    np.savetxt(tmp_path / "step.txt", np.column_stack([time, rise]))
    natural, found, residue = fitted_damping(tmp_path / "step.txt")
    report(f"planted damping {damping}: fitted {found:.4f} at {natural / 2 / math.pi / 1e3:.2f} kHz")
    assert found == pytest.approx(damping, rel=1e-3)
    assert natural == pytest.approx(2 * math.pi * 2e5, rel=1e-3)


@pytest.mark.parametrize("text", ["", "not a record\n", "0 0\n1e-6 0.5\n"])
def test_step_fit_refuses(text, tmp_path, report):
    (tmp_path / "step.txt").write_text(text)
    with pytest.raises((AssertionError, ValueError)) as refused:
        fitted_damping(tmp_path / "step.txt")
    report(f"record {text[:20]!r}: refused, {str(refused.value)[:80]}")


def test_margin_from_damping_textbook_points():
    # The damping of 0.5 gives 51.8 degrees, and the relation grows past 76 degrees above a damping of 1
    assert margin_from_damping(0.5) == pytest.approx(51.83, abs=0.05)
    assert margin_from_damping(1.0) == pytest.approx(76.35, abs=0.05)
    assert margin_from_damping(2.0) > margin_from_damping(1.0)


def test_margin_from_overshoot_textbook_points():
    # A damping of 0.5 overshoots by 16.3 percent and has a margin of 51.8 degrees
    assert margin_from_overshoot(math.exp(-math.pi * 0.5 / math.sqrt(0.75))) == pytest.approx(51.83, abs=0.05)
    with pytest.raises(AssertionError):
        margin_from_overshoot(0.0)
    with pytest.raises(AssertionError):
        margin_from_overshoot(1.2)


# Compare the unity-gain frequency with gm1 / (2 pi Cc)

def pair_point(cell, terms):
    return on_core(cell, "Transconductance of one side of the pair", f"""op
let gm1 = {terms}
echo gm1 = $&gm1""")


@pytest.mark.parametrize("cell", BUFFERS)
def test_unity_against_miller_capacitor(cell, tmp_path, report):
    probe = probe_buffer(tmp_path / "probe", cell)
    schematic = (NETLISTS / f"{cell}.spice").read_text()
    fingers = [line.split()[0][1:] for line in schematic.splitlines() if line.startswith("XMA[")]
    assert fingers, "no pair device MA in the buffer's netlist"
    flat = tmp_path / f"{cell}_flat.spice"
    flat.write_text(schematic.replace("[", "_").replace("]", ""))
    terms = " + ".join(f"@m.xbuf.x{name.replace('[', '_').replace(']', '').lower()}.msky130_fd_pr__nfet_01v8[gm]"
                       for name in fingers)
    folder = tmp_path / "point"
    folder.mkdir()
    deck = folder / "reference.sp"
    deck.write_text(pair_point(cell, terms))
    gm1 = spice.run(deck, spice.cells(folder, flat, NETLISTS / "cdc_core.spice"), "tt", ("gm1",))["gm1"]
    sides = re.search(r"^XCC \S+ \S+ sky130_fd_pr__cap_mim_m3_1 W=(\S+) L=(\S+)", schematic, re.MULTILINE)
    assert sides, "no Miller capacitor CC in the buffer's netlist"
    width, length = (float(side) for side in sides.groups())
    miller = MIM_CA_FF_PER_UM2 * (width + MIM_DW_UM) * (length + MIM_DW_UM) * 1e-15
    expected = gm1 / (2 * math.pi * miller) / 1e3
    report(f"{cell}: gm1 {gm1 * 1e6:.3f} uS over {len(fingers)} fingers, Cc {miller * 1e12:.3f} pF: "
           f"hand {expected:.1f} kHz, probe {probe['unity_khz']:.1f} kHz")
    assert probe["unity_khz"] == pytest.approx(expected, rel=0.3)
