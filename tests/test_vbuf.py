# Tests of the VCM buffer and its dc bench

import math
import re
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import spice
from test_views import subcircuit_ports, symbol_pins

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
NETLISTS = ROOT / "build" / "netlist"
CASES = Path(__file__).resolve().parent / "cases" / "vbuf"
DC = BENCHES / "vbuf_dc.sp"
FOLDED_DC = ROOT / "build" / "benches" / "vbuf_fc" / "vbuf_dc.sp"
FIGURES = ("offset_mv", "supply_ua")

# Bias current of the dc bench, in A
BIAS = 100e-9

# Samples of each second route, with the tests' own seeds
RELEASE_SAMPLES = 20
BUFFER_SAMPLES = 40

# Read each device line of a netlist, with W and L in either order
DEVICE = re.compile(r"^X(\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__\w+) (.*)$", re.MULTILINE)


# Read each device of a netlist as name, drain, gate, source, model, W and L

def devices(path):
    found = []
    for name, drain, gate, source, _body, model, rest in DEVICE.findall(Path(path).read_text()):
        sizes = dict(re.findall(r"\b([WL])=(\S+)", rest))
        if set(sizes) != {"W", "L"}:
            raise AssertionError(f"{path}: device X{name} has no W and L")
        found.append({"name": name, "drain": drain, "gate": gate, "source": source, "model": model,
                      "w": float(sizes["W"]), "l": float(sizes["L"])})
    if not found:
        raise AssertionError(f"{path}: no device")
    return found


def gate_area(found, test):
    chosen = [device for device in found if test(device)]
    if not chosen:
        raise AssertionError("no device matches")
    return sum(device["w"] * device["l"] for device in chosen)


# Run a bench on some netlists at tt, once or for each seed

def run(folder, bench, netlists, figures, seed=None):
    folder.mkdir(parents=True, exist_ok=True)
    return spice.run(bench, spice.cells(folder, *netlists), "tt", figures, seed=seed)


def sample(folder, bench, netlists, figure, count):
    def one(seed):
        return run(folder / f"seed{seed}", bench, netlists, (figure,), seed=seed)[figure]
    with ThreadPoolExecutor(2) as pool:
        values = list(pool.map(one, range(1, count + 1)))
    return statistics.stdev(values)


# Check the bench's sense and scale on stand-ins

@pytest.mark.parametrize("case, offset, supply", [
    ("offset_plus", 5.0, 1.5),
    ("offset_minus", -5.0, 0.7),
])
def test_dc_bench_sense(case, offset, supply, tmp_path, report):
    figures = run(tmp_path, DC, [CASES / f"{case}.spice"], FIGURES)
    report(f"{case}: offset_mv {figures['offset_mv']:.4f}, supply_ua {figures['supply_ua']:.4f}")
    assert figures["offset_mv"] == pytest.approx(offset, abs=1e-6)
    assert figures["supply_ua"] == pytest.approx(supply, abs=1e-6)


@pytest.mark.parametrize("case", ["garbled", "wrong_cell", "missing"])
def test_dc_bench_refuses(case, tmp_path, report):
    with pytest.raises((spice.SpiceError, FileNotFoundError)) as refused:
        run(tmp_path, DC, [CASES / f"{case}.spice"], FIGURES)
    report(f"{case}: refused, {str(refused.value)[:100]}")


# Hold the symbol's pins to the schematic's subcircuit

@pytest.mark.parametrize("cell", ["vbuf", "vbuf_fc"])
def test_symbol_matches_schematic(cell, report):
    pins = symbol_pins(ROOT / "xschem" / f"{cell}.sym")
    ports = subcircuit_ports(NETLISTS / f"{cell}.spice", cell)
    report(f"{cell}: symbol {[name for name, _ in pins]}, subcircuit {ports}")
    assert [name for name, _ in pins] == ports == ["vdd", "vss", "ibias", "vin", "fb", "out"]
    assert dict(pins)["out"] == "OUTPUT" and dict(pins)["vin"] == "INPUT" and dict(pins)["ibias"] == "INPUT"


# Compare the supply with the bias current times the mirror ratios

def test_supply_against_mirror_ratios(tmp_path, report):
    found = devices(NETLISTS / "vbuf.spice")
    count = {role: sum(device["name"].startswith(prefix) for device in found)
             for role, prefix in (("reference", "MREF"), ("tail", "MTAIL"), ("sink", "MSINK"))}
    expected = BIAS * 1e6 * (1 + (count["tail"] + count["sink"]) / count["reference"])
    measured = run(tmp_path, DC, [NETLISTS / "vbuf.spice"], FIGURES)["supply_ua"]
    report(f"fingers {count}: hand {expected:.3f} uA, dc bench {measured:.3f} uA")
    assert measured == pytest.approx(expected, rel=0.15)


# Compare the folded cascode's supply with the bias times its two mirrors' ratios
# From vdd flow ibias, the branches that MBP, MBQ and MSINK copy from MREF, and the folding
# sources and vnc feed that MFX, MFY and MPN copy from MP, which MBP feeds.

def test_folded_supply_against_mirror_ratios(tmp_path, report):
    found = devices(NETLISTS / "vbuf_fc.spice")
    prefixes = {"reference": "MREF[", "feed": "MBP[", "cascode_bias": "MBQ[", "sink": "MSINK[",
                "pmos_reference": "MP[", "fold_x": "MFX[", "fold_y": "MFY[", "vnc_feed": "MPN["}
    count = {role: sum(device["name"].startswith(prefix) for device in found) for role, prefix in prefixes.items()}
    assert all(count.values()), f"a device group is missing from vbuf_fc: {count}"
    feed = BIAS * count["feed"] / count["reference"]
    expected = 1e6 * (BIAS * (1 + (count["feed"] + count["cascode_bias"] + count["sink"]) / count["reference"])
                      + feed * (count["fold_x"] + count["fold_y"] + count["vnc_feed"]) / count["pmos_reference"])
    measured = run(tmp_path, FOLDED_DC, [NETLISTS / "vbuf_fc.spice"], FIGURES)["supply_ua"]
    report(f"vbuf_fc fingers {count}: hand {expected:.3f} uA, dc bench {measured:.3f} uA")
    assert measured == pytest.approx(expected, rel=0.15)


# Scale the release 0.1 sigmas to the buffer's gate areas by Pelgrom's law

OPERATING_POINT = """* Transconductance of the pair and the load
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Ibias vdd ibias 100n
Vin vin 0 0.9
Xbuf vdd vss ibias vin out out vbuf
.control
op
let pair = @m.xbuf.x{pair}.msky130_fd_pr__nfet_01v8[gm] / @m.xbuf.x{pair}.msky130_fd_pr__nfet_01v8[id]
let load = @m.xbuf.x{load}.msky130_fd_pr__pfet_01v8[gm] / @m.xbuf.x{load}.msky130_fd_pr__pfet_01v8[id]
let ratio = load / pair
echo gm_ratio = $&ratio
.endc
.end
"""

MIRROR_POINT = """* Transconductance of the PMOS mirror's reference
Vdd vdd 0 {{vdd}}
Irefp feedp 0 10u
Vsensep refp feedp 0
Xp refp outp vdd vdd ceral_mirror_p
Voutp outp 0 {{vdd/2}}
.control
op
let gm_over_id = @m.xp.x{reference}.msky130_fd_pr__pfet_01v8[gm] / @m.xp.x{reference}.msky130_fd_pr__pfet_01v8[id]
echo gm_over_id = $&gm_over_id
.endc
.end
"""


def test_offset_sigma_against_pelgrom(tmp_path, report):
    release_pair = devices(NETLISTS / "ceral_pair_n.spice")
    release_mirror = devices(NETLISTS / "ceral_mirror_p.spice")
    buffer = devices(NETLISTS / "vbuf.spice")

    # Measure the release 0.1 pair's offset sigma
    report(f"running {RELEASE_SAMPLES} samples of the pair bench on ceral_pair_n")
    pair_sigma = sample(tmp_path / "pair", BENCHES / "pair_offset.sp", [NETLISTS / "ceral_pair_n.spice"],
                        "offset_mv", RELEASE_SAMPLES)

    # Measure the release 0.1 PMOS mirror's ratio sigma and turn it into a threshold sigma
    report(f"running {RELEASE_SAMPLES} samples of the mirror bench on ceral_mirror_p")
    mirror_pct = sample(tmp_path / "mirror", BENCHES / "mirror_ratio.sp",
                        [NETLISTS / "ceral_mirror_n.spice", NETLISTS / "ceral_mirror_p.spice"],
                        "ratio_error_p_pct", RELEASE_SAMPLES)
    reference = next(device["name"] for device in release_mirror if device["drain"] == "ref")
    deck = tmp_path / "mirror_point.sp"
    deck.write_text(MIRROR_POINT.format(reference=reference.lower()))
    mirror_gm = run(tmp_path / "mirror_point", deck, [NETLISTS / "ceral_mirror_p.spice"], ("gm_over_id",))["gm_over_id"]
    mirror_threshold = mirror_pct / 100 / mirror_gm * 1000

    # Take each law's constant from the release 0.1 cell, in mV um
    def spread(found, first, second):
        return math.sqrt(1 / gate_area(found, first) + 1 / gate_area(found, second))

    pair_constant = pair_sigma / spread(release_pair, lambda d: d["drain"] == "d1", lambda d: d["drain"] == "d2")
    mirror_constant = mirror_threshold / spread(release_mirror, lambda d: d["drain"] == "ref", lambda d: d["drain"] == "out")

    # Scale both to the buffer's devices
    buffer_pair = pair_constant * spread(buffer, lambda d: d["name"].startswith("MA["), lambda d: d["name"].startswith("MB["))
    buffer_load = mirror_constant * spread(buffer, lambda d: d["name"].startswith("MLX["), lambda d: d["name"].startswith("MLY["))

    # Refer the load's part to the input by the ratio of transconductances
    flat = tmp_path / "vbuf_flat.spice"
    flat.write_text((NETLISTS / "vbuf.spice").read_text().replace("[", "_").replace("]", ""))
    deck = tmp_path / "point.sp"
    deck.write_text(OPERATING_POINT.format(pair="ma_0", load="mly_0"))
    ratio = run(tmp_path / "point", deck, [flat], ("gm_ratio",))["gm_ratio"]
    expected = math.sqrt(buffer_pair ** 2 + (ratio * buffer_load) ** 2)

    # Measure the buffer's offset sigma with its dc bench
    report(f"running {BUFFER_SAMPLES} samples of the dc bench on the buffer's schematic")
    measured = sample(tmp_path / "buffer", DC, [NETLISTS / "vbuf.spice"], "offset_mv", BUFFER_SAMPLES)
    report(f"release 0.1: pair sigma {pair_sigma:.3f} mV, mirror sigma {mirror_pct:.3f} % at gm/Id {mirror_gm:.2f} /V")
    report(f"buffer: pair {buffer_pair:.3f} mV, load {buffer_load:.3f} mV at gm ratio {ratio:.3f}, "
           f"hand {expected:.3f} mV, dc bench {measured:.3f} mV")
    assert measured / expected == pytest.approx(1.0, abs=0.35)
