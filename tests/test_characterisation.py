# Tests of the characterisation benches

from pathlib import Path

import pytest

import spice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
NETLISTS = ROOT / "build" / "netlist"
CASES = ROOT / "tests" / "cases" / "characterisation"
CORNERS = tuple(spice.CORNERS)

# Hold the cells to their stated sizes, not to their netlists
GATE_FINGERS = 4
GATE_SIZE = "W=1 L=0.5"
MIRROR_REFERENCE_FINGERS = 2
MIRROR_OUTPUT_FINGERS = 8
MIRROR_RATIO = 4
MIRROR_SIZE = "W=2 L=1"
PAIR_FINGERS = 4
PAIR_SIZE = "W=2 L=0.5"

# Allow the schematics a little, far below a factor of 2 or one finger
GATE_AGREEMENT = 0.01
MIRROR_AGREEMENT_PCT = 0.1
PAIR_AGREEMENT_MV = 0.05

GATE_FIGURES = ("ron_ohm", "ron_std_ohm", "ron_low_ohm", "ron_high_ohm", "ron_std_high_ohm", "ron_peak_ohm")
MIRROR_FIGURES = ("ratio_error_pct", "ratio_error_p_pct")

# Take the cases and the lines they leave out of the schematics
CASE_CUTS = {
    "mirror_n_one_to_three": ("ceral_mirror_n", ("XM8", "XM9")),
    "pair_n_three_to_four": ("ceral_pair_n", ("XM7",)),
    "tgate_std_pfet_cut": ("ceral_tgate", ("XP3",)),
}

# Place single fingers of each gate at each point, a small step apart
GATE_POINTS = {
    "ron_ohm": ("_lvt", "vdd/2"),
    "ron_std_ohm": ("", "vdd/2"),
    "ron_low_ohm": ("_lvt", "0.2"),
    "ron_high_ohm": ("_lvt", "vdd-0.2"),
    "ron_std_high_ohm": ("", "vdd-0.2"),
}

GATE_REFERENCE = """* Single fingers of the transmission gates

* Turn the fingers on
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Venb enb 0 0

* Hold one finger of each kind at each point
{points}

* Carry the step along a sweep
Vsweep sweep 0 0
Vsweep_n sweep_n sweep 2m
Vsweep_p sweep_p sweep 2m
Xsweep_n sweep en sweep_n 0 sky130_fd_pr__nfet_01v8_lvt {size}
Xsweep_p sweep enb sweep_p vdd sky130_fd_pr__pfet_01v8_lvt {size}

.control
op

* Divide the step by the current of all fingers
{divisions}
let top = v(vdd)

* Find the largest resistance over the supply
dc vsweep 0 $&top 10m
let ron_sweep = -2m / ({nfet_fingers} * i(vsweep_n) + {pfet_fingers} * i(vsweep_p))
let ron_peak_ohm = vecmax(ron_sweep)
echo ron_peak_ohm = $&ron_peak_ohm
.endc
.end
"""

MIRROR_REFERENCE = """* Single fingers of the current mirrors

* Feed one reference finger its share
Vdd vdd 0 {{vdd}}
Irefn vdd feedn {{10u / {fingers}}}
Vsensen feedn refn 0
Irefp feedp 0 {{10u / {fingers}}}
Vsensep refp feedp 0
Xn_ref refn refn 0 0 sky130_fd_pr__nfet_01v8 {size}
Xp_ref refp refp vdd vdd sky130_fd_pr__pfet_01v8 {size}

* Hold one output finger at half the supply
Xn_out outn refn 0 0 sky130_fd_pr__nfet_01v8 {size}
Xp_out outp refp vdd vdd sky130_fd_pr__pfet_01v8 {size}
Voutn outn 0 {{vdd/2}}
Voutp outp 0 {{vdd/2}}

.control
op

* Compare the output finger with the reference finger
let gain_n = -i(voutn) / i(vsensen)
let gain_p = i(voutp) / i(vsensep)
echo gain_n = $&gain_n
echo gain_p = $&gain_p
.endc
.end
"""

# Give each finger the current of its side, from the bench's 10 uA a side
PAIR_REFERENCE = """* Single fingers of the differential pair

* Feed one finger of each side from a tail source
Vdd vdd 0 {{vdd}}
Xa da g1 tail 0 sky130_fd_pr__nfet_01v8 {size}
Xb db g2 tail 0 sky130_fd_pr__nfet_01v8 {size}
Itail tail 0 {{10u / {first} + 10u / {second}}}

* Hold both drains at half the supply
Vda vdd da {{vdd/2}}
Vdb vdd db {{vdd/2}}

* Split a differential input about half the supply
Vcm cm 0 {{vdd/2}}
Vdiff diff 0 0
Eg1 g1 cm diff 0 0.5
Eg2 g2 cm diff 0 -0.5

.control
dc vdiff -100m 100m 0.5m

* Find the input that balances the side currents
let unbalance = {first} * i(vda) - {second} * i(vdb)
meas dc offset_v find v(diff) when unbalance = 0
let offset_mv = offset_v * 1000
echo offset_mv = $&offset_mv
.endc
.end
"""


# Run a bench on the cells

def measure(folder, bench, netlists, corner, figures):
    return spice.run(BENCHES / bench, spice.cells(folder, *netlists), corner, figures)


# Run a reference deck on no cells

def reference(folder, text, corner, figures):
    deck = folder / "reference.sp"
    deck.write_text(text)
    return spice.run(deck, spice.cells(folder), corner, figures)


# Divide each step by the current of all fingers of a gate

def gate_expected(folder, corner, nfet_fingers=GATE_FINGERS, pfet_fingers=GATE_FINGERS):
    points = []
    divisions = []
    for name, (flavour, level) in GATE_POINTS.items():
        points += [
            f"V{name} {name} 0 {{{level}}}",
            f"V{name}_n {name}_n 0 {{{level}+2m}}",
            f"V{name}_p {name}_p 0 {{{level}+2m}}",
            f"X{name}_n {name} en {name}_n 0 sky130_fd_pr__nfet_01v8{flavour} {GATE_SIZE}",
            f"X{name}_p {name} enb {name}_p vdd sky130_fd_pr__pfet_01v8{flavour} {GATE_SIZE}",
        ]
        divisions += [
            f"let {name} = -2m / ({nfet_fingers} * i(v{name}_n) + {pfet_fingers} * i(v{name}_p))",
            f"echo {name} = $&{name}",
        ]
    text = GATE_REFERENCE.format(
        points="\n".join(points), divisions="\n".join(divisions), size=GATE_SIZE,
        nfet_fingers=nfet_fingers, pfet_fingers=pfet_fingers,
    )
    return reference(folder, text, corner, GATE_FIGURES)


# Scale the output finger by the count of output fingers

def mirror_expected(folder, corner, nfet_output_fingers):
    text = MIRROR_REFERENCE.format(fingers=MIRROR_REFERENCE_FINGERS, size=MIRROR_SIZE)
    gains = reference(folder, text, corner, ("gain_n", "gain_p"))
    design = MIRROR_RATIO * MIRROR_REFERENCE_FINGERS
    return {
        "ratio_error_pct": 100 * (nfet_output_fingers / design * gains["gain_n"] - 1),
        "ratio_error_p_pct": 100 * (MIRROR_OUTPUT_FINGERS / design * gains["gain_p"] - 1),
    }


# Balance the side currents of single fingers

def pair_expected(folder, corner, first, second):
    text = PAIR_REFERENCE.format(first=first, second=second, size=PAIR_SIZE)
    return reference(folder, text, corner, ("offset_mv",))["offset_mv"]


# Keep the cases equal to the schematics less their cut lines

@pytest.mark.parametrize("case", CASE_CUTS)
def test_case_is_current(case):
    cell, cut = CASE_CUTS[case]
    schematic = (NETLISTS / f"{cell}.spice").read_text().split("\n", 1)[1]
    kept = "".join(line for line in schematic.splitlines(keepends=True) if line.split(" ", 1)[0] not in cut)
    assert (CASES / f"{case}.spice").read_text().split("\n", 1)[1] == kept


# Compare the gates with their single fingers

@pytest.mark.parametrize("corner", CORNERS)
def test_gate_resistance(corner, tmp_path, report):
    netlists = (NETLISTS / "ceral_tgate_lvt.spice", NETLISTS / "ceral_tgate.spice")
    figures = measure(tmp_path, "tgate_ron.sp", netlists, corner, GATE_FIGURES)
    expected = gate_expected(tmp_path, corner)
    pairs = ", ".join(f"{name} {figures[name]:.6g} against {expected[name]:.6g}" for name in GATE_FIGURES)
    report(f"schematic at {corner}: {pairs}")
    assert figures == pytest.approx(expected, rel=GATE_AGREEMENT)


# Catch a standard gate with one pfet finger cut

def cut_gate_figures(folder):
    netlists = (NETLISTS / "ceral_tgate_lvt.spice", CASES / "tgate_std_pfet_cut.spice")
    return measure(folder, "tgate_ron.sp", netlists, "tt", GATE_FIGURES)


# At VCM the nfet carries most of the current, so this figure misses the cut pfet
@pytest.mark.xfail(strict=True, reason="listed miss: the cut pfet moves ron_std_ohm by 0.13 percent at tt")
def test_pfet_cut_at_vcm(tmp_path, report):
    figure = cut_gate_figures(tmp_path)["ron_std_ohm"]
    clean = gate_expected(tmp_path, "tt")["ron_std_ohm"]
    report(f"tgate_std_pfet_cut at tt: ron_std_ohm {figure:.6g} against {clean:.6g} clean")
    assert figure != pytest.approx(clean, rel=GATE_AGREEMENT)


def test_pfet_cut_near_vdd(tmp_path, report):
    figure = cut_gate_figures(tmp_path)["ron_std_high_ohm"]
    clean = gate_expected(tmp_path, "tt")["ron_std_high_ohm"]
    cut = gate_expected(tmp_path, "tt", pfet_fingers=GATE_FINGERS - 1)["ron_std_high_ohm"]
    report(f"tgate_std_pfet_cut at tt: ron_std_high_ohm {figure:.6g} against {clean:.6g} clean "
           f"and {cut:.6g} with three pfet fingers")
    assert figure != pytest.approx(clean, rel=GATE_AGREEMENT)
    assert figure == pytest.approx(cut, rel=GATE_AGREEMENT)


# Compare the mirrors with their single fingers

@pytest.mark.parametrize("corner", CORNERS)
def test_mirror_ratio(corner, tmp_path, report):
    netlists = (NETLISTS / "ceral_mirror_n.spice", NETLISTS / "ceral_mirror_p.spice")
    figures = measure(tmp_path, "mirror_ratio.sp", netlists, corner, MIRROR_FIGURES)
    expected = mirror_expected(tmp_path, corner, MIRROR_OUTPUT_FINGERS)
    pairs = ", ".join(f"{name} {figures[name]:.6g} against {expected[name]:.6g}" for name in MIRROR_FIGURES)
    report(f"schematic at {corner}: {pairs}")
    assert figures == pytest.approx(expected, abs=MIRROR_AGREEMENT_PCT)


# Catch a mirror of six output fingers

def test_mirror_one_to_three(tmp_path, report):
    netlists = (CASES / "mirror_n_one_to_three.spice", NETLISTS / "ceral_mirror_p.spice")
    figure = measure(tmp_path, "mirror_ratio.sp", netlists, "tt", MIRROR_FIGURES)["ratio_error_pct"]
    fingers = MIRROR_OUTPUT_FINGERS - len(CASE_CUTS["mirror_n_one_to_three"][1])
    expected = mirror_expected(tmp_path, "tt", fingers)["ratio_error_pct"]
    report(f"mirror_n_one_to_three at tt: ratio_error_pct {figure:.6g} against {expected:.6g}")
    assert figure == pytest.approx(expected, abs=MIRROR_AGREEMENT_PCT)
    assert figure == pytest.approx(-25, abs=3)


# Compare the pairs with their single fingers

@pytest.mark.parametrize(
    "netlist, first",
    [
        (NETLISTS / "ceral_pair_n.spice", PAIR_FINGERS),
        (CASES / "pair_n_three_to_four.spice", PAIR_FINGERS - len(CASE_CUTS["pair_n_three_to_four"][1])),
    ],
    ids=["schematic", "pair_n_three_to_four"],
)
def test_pair_offset(netlist, first, tmp_path, report):
    figure = measure(tmp_path, "pair_offset.sp", (netlist,), "tt", ("offset_mv",))["offset_mv"]
    expected = pair_expected(tmp_path, "tt", first, PAIR_FINGERS)
    report(f"{netlist.stem} at tt: offset_mv {figure:.6g} against {expected:.6g}")
    assert figure == pytest.approx(expected, abs=PAIR_AGREEMENT_MV)


# Refuse a missing netlist

@pytest.mark.parametrize("bench", ["tgate_ron.sp", "mirror_ratio.sp", "pair_offset.sp"])
def test_refused(bench, tmp_path, report):
    with pytest.raises(spice.SpiceError) as refusal:
        measure(tmp_path, bench, (CASES / "absent.spice",), "tt", ())
    report(f"{bench}: {str(refusal.value)[:100]}")
