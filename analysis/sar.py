# Spec script of the SAR loop

import argparse
import dataclasses
import math
import sys
from pathlib import Path

import numpy as np

import cdc_model
from sizing import ideal_code

SPEC_OFFSETS_V = (0.025, -0.025)
SENSOR_RATIO = 1.0
SINE_SAMPLES = 4096
SINE_CYCLES = 127
SINE_MEAN_F = 3.0e-12
SINE_AMPLITUDE_F = 2.95e-12
RAMP_END_F = 6.0e-12
RAMP_STEPS_PER_LSB = 64

# Noise blurs transitions near the ramp ends, so those within 2 LSB are left out.
EDGE_LSB = 2.0

CODES_PER_UNIT = 32
MISMATCH_PERCENT_UM = 0.47
SIGMAS = 3.0

REQUIRED = {
    "vref": 1, "vcm": 1, "unit_f": 1,
    "x_upper_f": 5, "x_lower_f": 5, "x_scaling_f": 1,
    "y_upper_f": 5, "y_lower_f": 5, "y_scaling_f": 1,
    "midx_parasitic_f": 1, "midy_parasitic_f": 1,
    "midx_coupling_f": 1, "midy_coupling_f": 1,
    "topx_parasitic_f": 1, "topy_parasitic_f": 1,
    "cpp_f": 1, "cpn_f": 1,
    "noise_v": 1, "drift_v_per_bit": 1, "seed": 1,
}
OPTIONAL = {"mismatch_samples": 1, "unit_area_um2": 1, "mismatch_percent_um": 1}
INTEGERS = ("seed", "mismatch_samples")
POSITIVE = ("vref", "vcm", "unit_f", "x_upper_f", "x_lower_f", "x_scaling_f",
            "y_upper_f", "y_lower_f", "y_scaling_f", "unit_area_um2", "mismatch_percent_um")
NOT_NEGATIVE = ("midx_parasitic_f", "midy_parasitic_f",
                "topx_parasitic_f", "topy_parasitic_f", "cpp_f", "cpn_f")


class InputError(Exception):
    pass


class Uncomputable(Exception):
    pass


def progress(text):
    print(f"sar: {text}", file=sys.stderr, flush=True)


# Parse one value

def number(name, text, line_number):
    try:
        value = int(text) if name in INTEGERS else float(text)
    except ValueError:
        raise InputError(f"line {line_number}: {name} takes a number, not '{text}'") from None
    if not math.isfinite(value):
        raise InputError(f"line {line_number}: {name} is not a finite number ('{text}')")
    return value


# Read the name = value lines

def read_input(path):
    file = Path(path)
    if not file.is_file():
        raise InputError(f"no such input file: {path}")
    known = {**REQUIRED, **OPTIONAL}
    values = {}
    for line_number, line in enumerate(file.read_text(errors="replace").splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, equals, rest = (part.strip() for part in text.partition("="))
        if not equals or not name or not rest:
            raise InputError(f"line {line_number}: not a 'name = value' line: '{line.strip()}'")
        if name not in known:
            raise InputError(f"line {line_number}: unknown name '{name}'")
        if name in values:
            raise InputError(f"line {line_number}: {name} given twice")
        fields = rest.replace(",", " ").split()
        if len(fields) != known[name]:
            raise InputError(f"line {line_number}: {name} takes {known[name]} values, found {len(fields)}")
        parsed = [number(name, field, line_number) for field in fields]
        values[name] = parsed if known[name] > 1 else parsed[0]
    if not values:
        raise InputError(f"empty input file: {path}")
    check_values(values)
    return values


# Check presence and range of every value

def check_values(values):
    missing = [name for name in REQUIRED if name not in values]
    if missing:
        raise InputError(f"missing {', '.join(missing)}")
    noise = values["noise_v"]
    if not noise > 0:
        raise InputError(f"noise_v must be a positive noise figure, found {noise}")
    for name in POSITIVE:
        if name in values and min(np.atleast_1d(values[name])) <= 0:
            raise InputError(f"{name} must be positive, found {values[name]}")
    for name in NOT_NEGATIVE:
        if values[name] < 0:
            raise InputError(f"{name} must not be negative, found {values[name]}")

    # Take the coupling signed, as the cdac bench measures it, while Cs and it stay positive
    for side in ("x", "y"):
        bridge = values[f"{side}_scaling_f"] + values[f"mid{side}_coupling_f"]
        if not bridge > 0:
            raise InputError(f"{side}_scaling_f plus mid{side}_coupling_f must be positive, found {bridge}")
    if "mismatch_samples" in values:
        if values["mismatch_samples"] < 2:
            raise InputError(f"mismatch_samples must be at least 2, found {values['mismatch_samples']}")
        if "unit_area_um2" not in values:
            raise InputError("mismatch_samples needs unit_area_um2")


# Build the converter from the measurements

def converter_of(values):
    arrays = {}
    for side in ("x", "y"):
        arrays[side] = cdc_model.Array(
            upper=tuple(values[f"{side}_upper_f"]),
            lower=tuple(values[f"{side}_lower_f"]),
            scaling=values[f"{side}_scaling_f"],
            mid_parasitic=values[f"mid{side}_parasitic_f"],
            mid_coupling=values[f"mid{side}_coupling_f"],
            top_parasitic=values[f"top{side}_parasitic_f"],
        )
    return cdc_model.Converter(
        x=arrays["x"], y=arrays["y"], vref=values["vref"], vcm=values["vcm"],
        cpp=values["cpp_f"], cpn=values["cpn_f"],
        noise=values["noise_v"], drift=values["drift_v_per_bit"],
    )


# Draw unit mismatch into every group

def with_mismatch(array, unit, sigma, rng):
    def drawn(values):
        result = []
        for value in np.atleast_1d(values):
            units = max(1, round(value / unit))
            result.append(value * (1.0 + rng.normal(0.0, sigma, units).mean()))
        return result
    upper, lower, scaling = drawn(array.upper), drawn(array.lower), drawn(array.scaling)
    return dataclasses.replace(array, upper=tuple(upper), lower=tuple(lower), scaling=scaling[0])


# Make the stimuli in farads

def sine_stimulus():
    phase = 2 * np.pi * SINE_CYCLES * np.arange(SINE_SAMPLES) / SINE_SAMPLES
    return SINE_MEAN_F + SINE_AMPLITUDE_F * np.sin(phase)


def ramp_step(unit):
    return unit / CODES_PER_UNIT / RAMP_STEPS_PER_LSB


def ramp_stimulus(step):
    return np.arange(0.0, RAMP_END_F + step / 2, step)


# Pick the largest magnitude

def largest_magnitude(values):
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])


# Compute ENOB from a coherent sine

def enob(codes):
    codes = np.asarray(codes, dtype=float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[1:-1] *= 2
    signal = power[SINE_CYCLES]
    others = power[1:].sum() - signal
    with np.errstate(divide="ignore", invalid="ignore"):
        sinad = 10 * np.log10(signal / others)
    return float((sinad - 1.76) / 6.02)


# Give the spectrum of a coherent sine, each bin in dB against the signal bin

def spectrum(codes):
    codes = np.asarray(codes, dtype=float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    with np.errstate(divide="ignore"):
        levels = 10 * np.log10(np.maximum(power, 1e-30) / power[SINE_CYCLES])
    return [(index, index / len(codes), float(level)) for index, level in enumerate(levels) if index > 0]


# Find DNL and INL from the code transitions

def linearity(start, step, codes, lsb):
    codes = np.asarray(codes, dtype=np.int64)
    low, high = int(codes.min()), int(codes.max())
    counts = np.bincount(codes - low, minlength=high - low + 1)

    # Place each transition between the last sample below it and the next
    transitions = start + step * (np.cumsum(counts)[:-1] - 0.5)
    numbers = np.arange(low + 1, high + 1)

    # Keep transitions whose noise band lies inside the ramp
    end = start + step * (len(codes) - 1)
    inside = (transitions >= start + EDGE_LSB * lsb) & (transitions <= end - EDGE_LSB * lsb)
    transitions, numbers = transitions[inside], numbers[inside]
    if len(transitions) < 3:
        raise Uncomputable(f"cannot compute DNL: the ramp crosses only codes {low} to {high}")

    average = (transitions[-1] - transitions[0]) / (numbers[-1] - numbers[0])
    dnl = np.diff(transitions) / average - 1.0
    inl = (transitions - transitions[0]) / average - (numbers - numbers[0])
    missing = [int(number) for number, width in zip(numbers[:-1], np.diff(transitions)) if width == 0]
    return {"dnl": dnl, "inl": inl, "slope": 1.0 / average, "first": int(numbers[0]), "missing": missing,
            "transitions": transitions, "numbers": numbers}


# Measure every figure at one offset

def measure(converter, offset, unit, rng):
    shifted = dataclasses.replace(converter, offset=offset)
    step = ramp_step(unit)
    ramp = ramp_stimulus(step)
    progress(f"ramp of {len(ramp)} points at {offset * 1e3:+.1f} mV")
    found = linearity(ramp[0], step, cdc_model.convert(ramp, SENSOR_RATIO, shifted, rng), unit / CODES_PER_UNIT)
    progress(f"sine of {SINE_SAMPLES} samples at {offset * 1e3:+.1f} mV")
    sine = cdc_model.convert(sine_stimulus(), SENSOR_RATIO, shifted, rng)

    # Take the reference gain from the ideal codes of the sizing
    ideal = linearity(ramp[0], step, ideal_code(ramp, SENSOR_RATIO, unit), unit / CODES_PER_UNIT)
    return {
        "enob": enob(sine),
        "dnl_max_lsb": abs(largest_magnitude(found["dnl"])),
        "inl_max_lsb": abs(largest_magnitude(found["inl"])),
        "gain_error_pct": 100.0 * (found["slope"] / ideal["slope"] - 1.0),
        "missing_codes": len(found["missing"]),
    }


# Keep the worse result of each figure

def worst(results):
    return {
        "enob": min(result["enob"] for result in results),
        "dnl_max_lsb": max(result["dnl_max_lsb"] for result in results),
        "inl_max_lsb": max(result["inl_max_lsb"] for result in results),
        "gain_error_pct": largest_magnitude([result["gain_error_pct"] for result in results]),
        "missing_codes": max(result["missing_codes"] for result in results),
    }


def each_offset(converter, unit, rng, offsets=SPEC_OFFSETS_V):
    return [measure(converter, offset, unit, rng) for offset in offsets]


def at_offsets(converter, unit, rng, offsets=SPEC_OFFSETS_V):
    return worst(each_offset(converter, unit, rng, offsets))


# Take mean and three sigma over samples

def spread(values, sense):
    values = np.asarray(values, dtype=float)
    margin = SIGMAS * values.std(ddof=1)
    return float(values.mean() + margin if sense > 0 else values.mean() - margin)


def three_sigma(samples):
    per_sample = [worst(results) for results in samples]

    # Spread the gain at each offset, whose sign differs between offsets
    gains = []
    for index in range(len(samples[0])):
        values = [results[index]["gain_error_pct"] for results in samples]
        gains.append(largest_magnitude([spread(values, +1), spread(values, -1)]))
    return {
        "enob": spread([sample["enob"] for sample in per_sample], -1),
        "dnl_max_lsb": spread([sample["dnl_max_lsb"] for sample in per_sample], +1),
        "inl_max_lsb": spread([sample["inl_max_lsb"] for sample in per_sample], +1),
        "gain_error_pct": largest_magnitude(gains),
        "missing_codes": max(sample["missing_codes"] for sample in per_sample),
    }


# Run the whole spec from the measurements

def evaluate(values):
    converter = converter_of(values)
    unit = values["unit_f"]
    mismatch_seed, noise_seed = np.random.SeedSequence(values["seed"]).spawn(2)
    count = values.get("mismatch_samples", 0)
    if not count:
        progress("nominal weights at both offsets")
        return "nominal", at_offsets(converter, unit, np.random.default_rng(noise_seed))

    percent_um = values.get("mismatch_percent_um", MISMATCH_PERCENT_UM)
    sigma = percent_um / 100.0 / math.sqrt(values["unit_area_um2"])
    mismatch_rng = np.random.default_rng(mismatch_seed)
    samples = []
    for index, seed in enumerate(noise_seed.spawn(count)):
        progress(f"mismatch sample {index + 1} of {count}, sigma {sigma * 100:.4f} percent per unit")
        drawn = dataclasses.replace(
            converter,
            x=with_mismatch(converter.x, unit, sigma, mismatch_rng),
            y=with_mismatch(converter.y, unit, sigma, mismatch_rng),
        )
        samples.append(each_offset(drawn, unit, np.random.default_rng(seed)))
    return "3sigma", three_sigma(samples)


# Keep the codes of the measured weights
# The sine's and the ramp's codes at each offset go to the folder for the datasheet, from the
# weights as measured, without mismatch, with the ramp's transitions, DNL and INL by code and the
# sine's spectrum in dB against its signal bin.

def write_codes(values, folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise InputError(f"no such folder for the codes: {folder}")
    converter = converter_of(values)
    unit = values["unit_f"]
    rng = np.random.default_rng(np.random.SeedSequence(values["seed"]).spawn(3)[2])
    ramp = ramp_stimulus(ramp_step(unit))
    for offset in SPEC_OFFSETS_V:
        shifted = dataclasses.replace(converter, offset=offset)
        label = f"{'plus' if offset > 0 else 'minus'}_{abs(offset) * 1e3:g}mv"
        sine = cdc_model.convert(sine_stimulus(), SENSOR_RATIO, shifted, rng)
        (folder / f"sine_codes_{label}.txt").write_text("".join(f"{int(code)}\n" for code in sine))
        codes = cdc_model.convert(ramp, SENSOR_RATIO, shifted, rng)
        (folder / f"ramp_codes_{label}.txt").write_text(
            "".join(f"{cx:.6e} {int(code)}\n" for cx, code in zip(ramp, codes)))
        found = linearity(ramp[0], ramp[1] - ramp[0], codes, unit / CODES_PER_UNIT)
        (folder / f"linearity_{label}.txt").write_text("".join(
            f"{number} {edge:.6e} {dnl:.5f} {inl:.5f}\n"
            for number, edge, dnl, inl in zip(found["numbers"], found["transitions"], found["dnl"], found["inl"])))
        (folder / f"spectrum_{label}.txt").write_text(
            "".join(f"{index} {ratio:.6f} {level:.3f}\n" for index, ratio, level in spectrum(sine)))
        progress(f"wrote the sine's and the ramp's codes at {offset * 1e3:+.1f} mV to {folder}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="SAR loop figures from measured weights")
    parser.add_argument("input", help="file of 'name = value' lines")
    parser.add_argument("--codes", help="folder for the codes of the sine and the ramp")
    options = parser.parse_args(arguments)

    try:
        progress(f"reading {options.input}")
        values = read_input(options.input)
        statistic, figures = evaluate(values)
        if options.codes:
            write_codes(values, options.codes)
        bad = [name for name, value in figures.items() if not math.isfinite(value)]
        if bad:
            raise Uncomputable(f"cannot compute {', '.join(bad)}")
    except (InputError, Uncomputable) as error:
        print(f"sar: error: {error}", file=sys.stderr, flush=True)
        return 1

    # Print the figures
    print(f"statistic = {statistic}")
    print(f"enob = {figures['enob']:.4f}")
    print(f"dnl_max_lsb = {figures['dnl_max_lsb']:.4f}")
    print(f"inl_max_lsb = {figures['inl_max_lsb']:.4f}")
    print(f"gain_error_pct = {figures['gain_error_pct']:.4f}")
    print(f"missing_codes = {figures['missing_codes']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
