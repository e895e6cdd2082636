# Tests of the SAR model and spec script

import dataclasses
import math
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "analysis"))

import cdc_model  # noqa: E402
import sar  # noqa: E402
import sizing  # noqa: E402

SCRIPT = ROOT / "analysis" / "sar.py"
NOMINAL = ROOT / "tests" / "cases" / "sar" / "nominal.txt"
LIMITS = ROOT / "signoff" / "cdc.limits.toml"
UNIT_SIDE_UM = 10.8
TINY_NOISE_V = 1e-6
RATIO = sar.SENSOR_RATIO
TT_UNIT_F = 239.8e-15
FIGURES = ("enob", "dnl_max_lsb", "inl_max_lsb", "gain_error_pct", "missing_codes")


# Read the limits of the rows

def limits():
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    return {"enob": rows["enob"]["min"], "dnl": rows["dnl"]["max"], "inl": rows["inl"]["max"]}


LIMIT = limits()


# Write a variant of the reference input

def write_input(folder, name, **changes):
    changes = {"mismatch_samples": None, **changes}
    lines = []
    for line in NOMINAL.read_text().splitlines():
        key = line.split("=", 1)[0].strip()
        if key in changes:
            if changes[key] is not None:
                lines.append(f"{key} = {changes[key]}")
            continue
        lines.append(line)
    present = {line.split("=", 1)[0].strip() for line in lines}
    lines += [f"{key} = {value}" for key, value in changes.items() if value is not None and key not in present]
    path = folder / f"{name}.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def groups(unit, counts=cdc_model.GROUP_UNITS, scale=1.0):
    return " ".join(f"{unit * count * scale:.9e}" for count in counts)


# Run the spec script

def run_script(path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(path)], cwd=ROOT,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = (part.strip() for part in line.partition("="))
        figures[name] = value if name == "statistic" else float(value)
    return done, figures


def converter_from(path):
    values = sar.read_input(path)
    return sar.converter_of(values), values["unit_f"]


def tiny_noise(converter):
    return dataclasses.replace(converter, noise=TINY_NOISE_V)


def without_parasitics(array):
    return dataclasses.replace(array, mid_parasitic=0.0, mid_coupling=0.0)


# Build the ff converter of the plan

def ff_converter():
    unit = sizing.unit_capacitance(UNIT_SIDE_UM, "ff")
    array = cdc_model.array_of(unit, top_parasitic=0.3e-12)
    converter = cdc_model.Converter(array, array, vref=sizing.CORNERS["ff"].vdd, vcm=0.9,
                                    cpp=sizing.PIN_STRAY + 10e-15, cpn=sizing.PIN_STRAY + 10e-15,
                                    noise=TINY_NOISE_V)
    return converter, unit


# Find the offset that brings the sine's peak to full scale

def headroom_offset(converter, peak):
    weights, c_a = cdc_model.weights(converter)
    pins = converter.cpp + converter.cpn
    load = c_a + converter.x.top_parasitic + 2 * peak + pins / 2
    full_scale = weights.sum()
    volts_per_lsb = 2 * converter.vref * weights[-1] / load
    return 2 * converter.vref * (full_scale - peak - pins / 4) / load, volts_per_lsb


def sine_enob(converter, offset):
    shifted = dataclasses.replace(converter, offset=offset)
    codes = cdc_model.convert(sar.sine_stimulus(), RATIO, shifted, np.random.default_rng(3))
    return sar.enob(codes), int((codes == 1023).sum())


# Predict the drift that takes DNL to the limit

def drift_edge(converter, unit, limit):
    lsb = unit / sar.CODES_PER_UNIT
    _, c_a = cdc_model.weights(converter)
    pins = converter.cpp + converter.cpn
    fixed = c_a + converter.x.top_parasitic + pins / 2
    codes = np.arange(1, 1024)

    # Count the bit cycles before the decision that sets each transition
    trailing = np.array([(int(code) & -int(code)).bit_length() - 1 for code in codes])
    cycles = cdc_model.BITS - trailing
    steps = np.abs(np.diff(cycles))
    worst = 0.0
    for offset in sar.SPEC_OFFSETS_V:
        cx = (codes[:-1] * lsb - pins / 4 - offset * fixed / (2 * converter.vref)) / (1 + offset / converter.vref)
        inside = (cx > sar.EDGE_LSB * lsb) & (cx < sar.RAMP_END_F - sar.EDGE_LSB * lsb)
        per_volt = steps * (fixed + 2 * cx) / (2 * converter.vref * lsb)
        worst = max(worst, per_volt[inside].max())
    return limit / worst


# Check the FFT on an ideal 10-bit quantiser

def test_ideal_quantiser_enob(report):
    unit = sar.RAMP_END_F / sar.CODES_PER_UNIT
    converter = cdc_model.ideal_converter(unit, noise=1e-9)
    stimulus = sar.sine_stimulus()
    codes = cdc_model.convert(stimulus, RATIO, converter, np.random.default_rng(1))
    enob = sar.enob(codes)

    # Compare with the sizing's ideal code away from exact ties
    ideal = sizing.ideal_code(stimulus, RATIO, unit)
    level = stimulus / (unit / sar.CODES_PER_UNIT)
    clear = np.abs(level - np.round(level)) > 1e-6
    agree = int((codes == ideal)[clear].sum())
    report(f"sar ideal quantiser: enob {enob:.4f}, {agree} of {int(clear.sum())} codes as sizing.ideal_code")
    assert 9.9 <= enob <= 10.0
    assert agree == clear.sum()


# Check the first decision against the threshold

def test_first_decision_matches_threshold(report):
    unit = sizing.unit_capacitance(UNIT_SIDE_UM, "tt")
    lsb = unit / sar.CODES_PER_UNIT
    array = cdc_model.array_of(unit, top_parasitic=0.3e-12, mid_parasitic=15e-15, mid_coupling=0.3e-15)
    converter = cdc_model.Converter(array, array, vref=1.8, vcm=0.9, cpp=sizing.PIN_STRAY + 0.2e-12,
                                    cpn=sizing.PIN_STRAY + 0.2e-12)
    msb = array.upper[0]
    pins = converter.cpp + converter.cpn

    # Solve where equation (4) changes sign with the pin term in C_MSB
    def printed(cx):
        return sizing.equation_4(msb - pins / 4, RATIO, cx, sum(array.upper), array.scaling, sum(array.lower),
                                 converter.vref)

    def model(cx):
        return cdc_model.trial_difference(cx, RATIO, converter, 512)[0]

    def first_bit(cx):
        return cdc_model.convert(cx, RATIO, converter, np.random.default_rng(1)) >> 9

    threshold = brentq(printed, 0.1e-12, 6e-12, xtol=1e-22)
    flip = brentq(model, 0.1e-12, 6e-12, xtol=1e-22)
    below, above = first_bit(threshold - 0.1 * lsb), first_bit(threshold + 0.1 * lsb)
    report(f"sar first decision: model flips at {flip * 1e12:.5f} pF, equation (4) at {threshold * 1e12:.5f} pF, "
           f"{(flip - threshold) / lsb:+.2e} LSB apart, MSB {below} below and {above} above")
    assert abs(flip - threshold) < 0.1 * lsb
    assert (below, above) == (0, 1)
    assert printed(threshold - lsb) > 0 > model(threshold - lsb)


# Plant the midx parasitic and the heavy MSB

def test_midx_parasitic_with_heavy_msb(tmp_path, report):
    unit = TT_UNIT_F
    deviation = [0.0016] + [0.0] * 10
    array = cdc_model.array_of(unit, deviation=deviation, mid_parasitic=0.5 * unit)
    weights, _ = cdc_model.weights(cdc_model.Converter(array, array))

    # Work out the step at code 511 to 512 from the weights
    average = weights.sum() / 1023
    expected = (weights[0] - weights[1:].sum()) / average - 1.0
    upper = " ".join(f"{value:.9e}" for value in array.upper)
    path = write_input(
        tmp_path, "midx_msb", noise_v=TINY_NOISE_V, x_upper_f=upper, y_upper_f=upper,
        midx_parasitic_f=0.5 * unit, midy_parasitic_f=0.5 * unit, midx_coupling_f=0, midy_coupling_f=0,
    )
    done, figures = run_script(path)
    report(f"sar midx 0.5 Cu with MSB 0.16 percent heavy: dnl {figures.get('dnl_max_lsb')} LSB "
           f"(weights give {expected:.4f}), inl {figures.get('inl_max_lsb')} LSB, limit {LIMIT['dnl']}")
    assert done.returncode == 0, done.stderr
    assert figures["dnl_max_lsb"] == pytest.approx(1.3, abs=0.1)
    assert figures["dnl_max_lsb"] == pytest.approx(expected, abs=0.02)
    assert figures["dnl_max_lsb"] > LIMIT["dnl"]


# Clip the sine with an offset past the headroom

@pytest.mark.parametrize("lsb_past, fails", [(-1, False), (5, True)])
def test_offset_headroom(lsb_past, fails, report):
    converter, unit = ff_converter()
    peak = sar.SINE_MEAN_F + sar.SINE_AMPLITUDE_F
    edge, volts_per_lsb = headroom_offset(converter, peak)
    offset = edge + lsb_past * volts_per_lsb
    enob, clipped = sine_enob(converter, offset)
    report(f"sar ff headroom edge {edge * 1e3:.2f} mV; offset {offset * 1e3:.2f} mV ({lsb_past:+d} LSB): "
           f"enob {enob:.3f}, {clipped} samples at 1023")
    assert (enob < LIMIT["enob"]) == fails
    assert (clipped > 0) == fails


# Check that 6 pF reads below full scale at ff

def test_full_scale_at_ff(report):
    converter, _ = ff_converter()
    with_offset = dataclasses.replace(converter, offset=0.025)
    plain = cdc_model.convert(5.9e-12, RATIO, converter, np.random.default_rng(1))
    shifted = cdc_model.convert(6.0e-12, RATIO, with_offset, np.random.default_rng(1))
    report(f"sar ff: 5.9 pF reads {plain}, 6 pF with +25 mV reads {shifted}")
    assert plain < 1023
    assert shifted < 1023


# Take DNL past the limit with leakage drift

@pytest.mark.parametrize("factor, fails", [(0.95, False), (1.05, True)])
def test_drift_edge(factor, fails, tmp_path, report):
    base = write_input(tmp_path, "base", noise_v=TINY_NOISE_V, midx_parasitic_f=0, midy_parasitic_f=0,
                       midx_coupling_f=0, midy_coupling_f=0)
    converter, unit = converter_from(base)
    edge = drift_edge(converter, unit, LIMIT["dnl"])
    path = write_input(tmp_path, "drift", noise_v=TINY_NOISE_V, midx_parasitic_f=0, midy_parasitic_f=0,
                       midx_coupling_f=0, midy_coupling_f=0, drift_v_per_bit=f"{factor * edge:.6e}")
    done, figures = run_script(path)
    report(f"sar drift {factor} x {edge * 1e6:.2f} uV per bit: dnl {figures.get('dnl_max_lsb')} LSB")
    assert done.returncode == 0, done.stderr
    assert (figures["dnl_max_lsb"] > LIMIT["dnl"]) == fails


# Plant the two array faults

ARRAY_FAULTS = {
    "msb_unit_removed": {"x_upper_f": groups(TT_UNIT_F, (15, 8, 4, 2, 1))},
    "cs_extra_unit": {"x_scaling_f": f"{2 * TT_UNIT_F:.9e}"},
}


@pytest.mark.parametrize("fault", list(ARRAY_FAULTS))
def test_array_fault_gives_missing_codes(fault, tmp_path, report):
    path = write_input(tmp_path, fault, **ARRAY_FAULTS[fault])
    done, figures = run_script(path)
    converter, unit = converter_from(path)
    step = sar.ramp_step(unit)
    ramp = sar.ramp_stimulus(step)
    codes = cdc_model.convert(ramp, RATIO, converter, np.random.default_rng(2))
    found = sar.linearity(ramp[0], step, codes, unit / sar.CODES_PER_UNIT)
    report(f"sar {fault}: exit {done.returncode}, dnl {figures.get('dnl_max_lsb')} LSB, "
           f"{figures.get('missing_codes')} missing codes, lowest DNL {found['dnl'].min():.3f}")
    assert done.returncode == 0, done.stderr
    assert "Traceback" not in done.stderr
    assert figures["missing_codes"] > 0
    assert found["dnl"].min() == -1.0
    assert figures["dnl_max_lsb"] > LIMIT["dnl"]


# Pick the worse offset in both orders

def test_worse_offset_in_both_orders(report):
    converter, unit = ff_converter()
    edge, volts_per_lsb = headroom_offset(converter, sar.SINE_MEAN_F + sar.SINE_AMPLITUDE_F)
    clipping = edge + 5 * volts_per_lsb
    offsets = (clipping, -0.025)
    alone = [sine_enob(converter, offset)[0] for offset in offsets]
    first = sar.at_offsets(converter, unit, np.random.default_rng(3), offsets)
    second = sar.at_offsets(converter, unit, np.random.default_rng(3), offsets[::-1])
    report(f"sar offsets alone enob {alone[0]:.3f} and {alone[1]:.3f}; "
           f"kept {first['enob']:.3f} and {second['enob']:.3f}")
    assert alone[0] < LIMIT["enob"] < alone[1]
    assert first["enob"] < LIMIT["enob"]
    assert second["enob"] < LIMIT["enob"]


def test_worst_figures_in_both_orders(report):
    good = {"enob": 9.7, "dnl_max_lsb": 0.2, "inl_max_lsb": 0.9, "gain_error_pct": 0.5, "missing_codes": 0}
    bad = {"enob": 8.1, "dnl_max_lsb": 1.0, "inl_max_lsb": 0.3, "gain_error_pct": -1.5, "missing_codes": 3}
    kept = [sar.worst([good, bad]), sar.worst([bad, good])]
    report(f"sar worst of two: {kept[0]}")
    for result in kept:
        assert result == {"enob": 8.1, "dnl_max_lsb": 1.0, "inl_max_lsb": 0.9, "gain_error_pct": -1.5,
                          "missing_codes": 3}


def test_largest_magnitude_in_both_orders(report):
    picked = [sar.largest_magnitude([-1.0, 0.5]), sar.largest_magnitude([0.5, -1.0]),
              sar.largest_magnitude([0.7, -0.2]), sar.largest_magnitude([-0.2, 0.7])]
    report(f"sar largest magnitude: {picked}")
    assert picked == [-1.0, -1.0, 0.7, 0.7]


def test_three_sigma_in_both_orders(report):
    def sample(dnl, enob, gain):
        worse = {"enob": enob, "dnl_max_lsb": dnl, "inl_max_lsb": dnl / 2, "gain_error_pct": gain,
                 "missing_codes": 0}
        better = {"enob": enob + 0.1, "dnl_max_lsb": dnl / 2, "inl_max_lsb": dnl / 4, "gain_error_pct": -gain,
                  "missing_codes": 0}
        return [worse, better]

    samples = [sample(0.1, 9.7, 1.0), sample(0.3, 9.5, 1.2), sample(0.2, 9.6, 1.1)]
    turned = [results[::-1] for results in samples[::-1]]
    forward, backward = sar.three_sigma(samples), sar.three_sigma(turned)
    report(f"sar three sigma: dnl {forward['dnl_max_lsb']:.3f}, enob {forward['enob']:.3f}, "
           f"gain {forward['gain_error_pct']:.3f}")
    assert forward["dnl_max_lsb"] == pytest.approx(backward["dnl_max_lsb"])
    assert forward["enob"] == pytest.approx(backward["enob"])
    assert forward["dnl_max_lsb"] == pytest.approx(0.2 + 3 * 0.1)
    assert forward["enob"] == pytest.approx(9.6 - 3 * 0.1)
    assert abs(forward["gain_error_pct"]) == pytest.approx(1.1 + 3 * 0.1)
    assert abs(backward["gain_error_pct"]) == pytest.approx(1.1 + 3 * 0.1)


# Find the largest DNL in both orders

@pytest.mark.parametrize("wide_count, wide, narrow", [(96, 10, 20), (96, 20, 10), (160, 10, 20), (160, 20, 10)])
def test_largest_dnl_in_both_orders(wide_count, wide, narrow, report):
    counts = np.full(40, 64)
    counts[wide] = wide_count
    counts[narrow] = 0
    codes = np.repeat(np.arange(40), counts)
    found = sar.linearity(0.0, 1.0, codes, 64.0)
    largest = sar.largest_magnitude(found["dnl"])
    expected = wide if wide_count > 128 else narrow
    report(f"sar DNL code {wide} at {wide_count} counts, code {narrow} missing: largest {largest:.3f}")
    assert largest == found["dnl"][expected - found["first"]]
    assert found["dnl"][narrow - found["first"]] == -1.0
    assert found["missing"] == [narrow]


# Refuse a bad input

BAD_INPUTS = {
    "garbled_value": {"vref": "1.8V"},
    "unknown_name": {"vdd": 1.8},
    "missing_name": {"seed": None},
    "wrong_count": {"x_upper_f": groups(TT_UNIT_F, (16, 8, 4, 2))},
    "zero_noise": {"noise_v": 0},
    "nan_noise": {"noise_v": "nan"},
    "one_mismatch_sample": {"mismatch_samples": 1},
    "mismatch_without_area": {"mismatch_samples": 3, "unit_area_um2": None},
    "zero_mismatch_figure": {"mismatch_samples": 3, "mismatch_percent_um": 0},
    "negative_bridge": {"midx_coupling_f": f"{-2 * TT_UNIT_F:.5e}"},
    "uncomputable": {name: groups(TT_UNIT_F, scale=1e-3)
                     for name in ("x_upper_f", "x_lower_f", "y_upper_f", "y_lower_f")},
}


def bad_input(folder, name):
    if name == "missing_file":
        return folder / "absent.txt"
    if name == "empty_file":
        path = folder / "empty.txt"
        path.write_text("")
        return path
    if name == "garbled_line":
        path = write_input(folder, name, vref=None)
        path.write_text(path.read_text() + "vref 1.8\n")
        return path
    return write_input(folder, name, **BAD_INPUTS[name])


@pytest.mark.parametrize("name", ["missing_file", "empty_file", "garbled_line", *BAD_INPUTS])
def test_bad_input_exits_non_zero(name, tmp_path, report):
    done, figures = run_script(bad_input(tmp_path, name))
    message = done.stderr.strip().splitlines()[-1] if done.stderr.strip() else ""
    report(f"sar {name}: exit {done.returncode}, {message}")
    assert done.returncode != 0
    assert "sar: error:" in done.stderr
    assert "Traceback" not in done.stderr
    assert not set(figures) & set(FIGURES)


# Run the reference input

def test_reference_input(report):
    done, figures = run_script(NOMINAL)
    report(f"sar nominal.txt: {figures}")
    assert done.returncode == 0, done.stderr
    assert figures["statistic"] == "3sigma"
    assert figures["enob"] >= LIMIT["enob"]
    assert figures["dnl_max_lsb"] <= LIMIT["dnl"]
    assert figures["inl_max_lsb"] <= LIMIT["inl"]
    assert all(math.isfinite(figures[name]) for name in FIGURES)


# Spread unit mismatch over nominal weights

def test_mismatch_dnl_near_share(tmp_path, report):
    path = write_input(tmp_path, "mismatch", noise_v=TINY_NOISE_V, midx_parasitic_f=0, midy_parasitic_f=0,
                       midx_coupling_f=0, midy_coupling_f=0, mismatch_samples=40)
    done, figures = run_script(path)
    report(f"sar mismatch, 40 samples: 3-sigma dnl {figures.get('dnl_max_lsb')} LSB against the 0.19 LSB share, "
           f"inl {figures.get('inl_max_lsb')}, enob {figures.get('enob')}")
    assert done.returncode == 0, done.stderr
    assert figures["statistic"] == "3sigma"
    assert figures["dnl_max_lsb"] == pytest.approx(0.19, rel=0.5)


# Scale the mismatch by the older MIM figure

def test_older_mismatch_figure(tmp_path, report):
    quiet = {"noise_v": TINY_NOISE_V, "midx_parasitic_f": 0, "midy_parasitic_f": 0,
             "midx_coupling_f": 0, "midy_coupling_f": 0, "mismatch_samples": 40}
    dnl = {}
    for percent in (0.47, 2.8):
        done, figures = run_script(write_input(tmp_path, f"mismatch_{percent}", mismatch_percent_um=percent, **quiet))
        assert done.returncode == 0, done.stderr
        dnl[percent] = figures["dnl_max_lsb"]
    report(f"sar mismatch at 0.47 and 2.8 percent um: 3-sigma dnl {dnl[0.47]} and {dnl[2.8]} LSB")
    assert dnl[2.8] / dnl[0.47] == pytest.approx(2.8 / 0.47, rel=0.3)


# Take a negative mid coupling as measured

def test_negative_mid_coupling(tmp_path, report):
    path = write_input(tmp_path, "negative_coupling", midx_coupling_f="-0.3e-15", midy_coupling_f="-0.3e-15")
    done, figures = run_script(path)
    report(f"sar mid coupling -0.3 fF: exit {done.returncode}, dnl {figures.get('dnl_max_lsb')} LSB")
    assert done.returncode == 0, done.stderr
    assert figures["dnl_max_lsb"] <= LIMIT["dnl"]


# Keep the codes for the datasheet

def test_codes_written(tmp_path, report):
    values = sar.read_input(NOMINAL)
    sar.write_codes(values, tmp_path)
    names = sorted(path.name for path in tmp_path.iterdir())
    sine = [int(line) for line in (tmp_path / "sine_codes_plus_25mv.txt").read_text().split()]
    ramp = [line.split() for line in (tmp_path / "ramp_codes_minus_25mv.txt").read_text().splitlines()]
    codes = [int(code) for _, code in ramp]
    report(f"files {names}; {len(sine)} sine codes, ENOB {sar.enob(sine):.3f}; {len(ramp)} ramp points, "
           f"codes {codes[0]} to {codes[-1]}")
    assert names == ["linearity_minus_25mv.txt", "linearity_plus_25mv.txt",
                     "ramp_codes_minus_25mv.txt", "ramp_codes_plus_25mv.txt",
                     "sine_codes_minus_25mv.txt", "sine_codes_plus_25mv.txt",
                     "spectrum_minus_25mv.txt", "spectrum_plus_25mv.txt"]
    assert len(sine) == sar.SINE_SAMPLES
    assert sar.enob(sine) > 9.0
    assert len(ramp) == len(sar.ramp_stimulus(sar.ramp_step(values["unit_f"])))
    assert codes[0] < codes[-1] <= 1023


# Keep the transitions by code and the spectrum, each against a second reading of the codes

def test_linearity_and_spectrum_kept(tmp_path, report):
    values = sar.read_input(NOMINAL)
    sar.write_codes(values, tmp_path)
    rows = [line.split() for line in (tmp_path / "linearity_minus_25mv.txt").read_text().splitlines()]
    ramp = [line.split() for line in (tmp_path / "ramp_codes_minus_25mv.txt").read_text().splitlines()]
    first_seen = {}
    for cx, code in ramp:
        first_seen.setdefault(int(code), float(cx))
    number, edge = int(rows[10][0]), float(rows[10][1])
    step = float(ramp[1][0]) - float(ramp[0][0])
    levels = [line.split() for line in (tmp_path / "spectrum_plus_25mv.txt").read_text().splitlines()]
    top = max(levels, key=lambda level: float(level[2]))
    report(f"code {number} starts at {edge:.6e} F, the ramp first reads it at {first_seen[number]:.6e} F; "
           f"largest DNL {max(abs(float(row[2])) for row in rows):.4f} LSB; spectrum peak at bin {top[0]}")
    assert abs(edge - first_seen[number]) <= step
    assert max(abs(float(row[2])) for row in rows) < 0.8
    assert int(top[0]) == sar.SINE_CYCLES and float(top[2]) == 0.0
    assert len(levels) == sar.SINE_SAMPLES // 2


def test_codes_refuse_missing_folder(tmp_path, report):
    with pytest.raises(sar.InputError) as refusal:
        sar.write_codes(sar.read_input(NOMINAL), tmp_path / "absent")
    report(f"absent folder: {refusal.value}")
