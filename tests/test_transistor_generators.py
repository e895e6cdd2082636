# Tests of the transistor and ring generators

import subprocess

import pytest

from test_generators import CERAL, assert_refused, run_legal

PAIR = "ceral::diff_pair pair nfet"
MIRROR = "ceral::mirror mirror nfet"
TGATE = "ceral::tgate gate lvt"


# List refused parameter sets

ILLEGAL = [
    pytest.param(f"ceral::diff_pair pair nokit_fet 2.0 0.5 4 2 ABBA 0.5 $out", "device", id="pair-device-nokit"),
    pytest.param(f"{PAIR} 0.415 0.5 4 2 ABBA 0.5 $out", "finger width", id="pair-width-0.415"),
    pytest.param(f"{PAIR} 2.0 0.145 4 2 ABBA 0.5 $out", "gate length", id="pair-length-0.145"),
    pytest.param(f"{PAIR} 2.0 0.5 6 2 ABBA 0.5 $out", "multiple of 4", id="pair-fingers-6"),
    pytest.param(f"{PAIR} 2.0 0.5 0 2 ABBA 0.5 $out", "multiple of 4", id="pair-fingers-0"),
    pytest.param(f"{PAIR} 2.0 0.5 four 2 ABBA 0.5 $out", "multiple of 4", id="pair-fingers-word"),
    pytest.param(f"{PAIR} 2.0 0.5 4 2 AABB 0.5 $out", "pattern", id="pair-pattern-AABB"),
    pytest.param(f"{PAIR} 2.0 0.5 4 -1 ABBA 0.5 $out", "dummy count", id="pair-dummies-negative"),
    pytest.param(f"{PAIR} 2.0 0.5 4 1.5 ABBA 0.5 $out", "dummy count", id="pair-dummies-1.5"),
    pytest.param(f"{PAIR} 2.0 0.5 4 2 ABBA 0.405 $out", "ring width", id="pair-ring-0.405"),
    pytest.param(f"{PAIR} 1.3 0.5 4 2 ABBA 0.5 $out", "too narrow", id="pair-width-1.3-three-tracks"),
    pytest.param(f"{MIRROR} 2.0 1.0 1-4 2 0.5 $out", "ratio", id="mirror-ratio-dash"),
    pytest.param(f"{MIRROR} 2.0 1.0 0:4 2 0.5 $out", "ratio", id="mirror-ratio-zero"),
    pytest.param(f"{MIRROR} 2.0 1.0 1: 2 0.5 $out", "ratio", id="mirror-ratio-half"),
    pytest.param(f"{MIRROR} 2.0 1.0 a:b 2 0.5 $out", "ratio", id="mirror-ratio-words"),
    pytest.param(f"{MIRROR} 2.0 1.0 01:4 2 0.5 $out", "ratio", id="mirror-ratio-octal"),
    pytest.param("ceral::tgate gate hvt 1.0 0.5 4 0.5 4 0.5 $out", "flavour", id="tgate-flavour-hvt"),
    pytest.param(f"{TGATE} 1.0 0.5 0 0.5 4 0.5 $out", "nfet finger count", id="tgate-nfet-fingers-0"),
    pytest.param(f"{TGATE} 1.0 0.5 4 0.5 0 0.5 $out", "pfet finger count", id="tgate-pfet-fingers-0"),
    pytest.param(f"{TGATE} 0.41 0.5 4 0.5 4 0.5 $out", "finger width", id="tgate-width-0.41"),
    pytest.param(f"{TGATE} 0.935 0.5 4 0.5 4 0.5 $out", "too narrow", id="tgate-width-0.935-two-tracks"),
    pytest.param("ceral::ptap_ring ring 0.995 5.0 0.5 $out", "inner width", id="ptap-inner-width-0.995"),
    pytest.param("ceral::nwell_ring ring 5.0 5.0 0.4 $out", "ring width", id="nwell-ring-width-0.4"),
    pytest.param("ceral::ptap_ring 1ring 5.0 5.0 0.5 $out", "cell name", id="ptap-name-digit"),
]


@pytest.mark.parametrize("call, phrase", ILLEGAL)
def test_illegal_parameters_stop(call, phrase, tmp_path, report):
    assert_refused(call, phrase, tmp_path, report)


# List legal calls with their ports and device counts

LEGAL = [
    pytest.param(f"{PAIR} 1.31 0.15 4 1 ABAB 0.41 $out", "pair", "d1 d2 g1 g2 s body",
                 {("d1", "g1", "s"): 4, ("d2", "g2", "s"): 4, ("s", "s", "s"): 2},
                 id="pair-minimum-sizes-ABAB"),
    pytest.param(f"{PAIR} 2.0 0.5 8 0 ABBA 0.5 $out", "pair", "d1 d2 g1 g2 s body",
                 {("d1", "g1", "s"): 8, ("d2", "g2", "s"): 8}, id="pair-no-dummies"),
    pytest.param("ceral::diff_pair pair pfet_lvt 2.0 0.5 4 2 ABBA 0.5 $out", "pair", "d1 d2 g1 g2 s body",
                 {("d1", "g1", "s"): 4, ("d2", "g2", "s"): 4, ("s", "s", "s"): 4}, id="pair-pfet-lvt"),
    pytest.param(f"{MIRROR} 2.0 1.0 1:4 2 0.5 $out", "mirror", "ref out s body",
                 {("ref", "ref", "s"): 2, ("out", "ref", "s"): 8, ("s", "s", "s"): 4}, id="mirror-1:4"),
    pytest.param("ceral::mirror mirror pfet 2.0 1.0 2:2 1 0.5 $out", "mirror", "ref out s body",
                 {("ref", "ref", "s"): 4, ("out", "ref", "s"): 4, ("s", "s", "s"): 2}, id="mirror-pfet-2:2"),
    pytest.param(f"{TGATE} 1.0 0.5 4 0.5 2 0.5 $out", "gate", "a b en enb vdd vss",
                 {("a", "en", "b"): 4, ("a", "enb", "b"): 2}, id="tgate-lvt-4-2"),
    pytest.param("ceral::tgate gate standard 0.94 0.15 1 0.15 1 0.41 $out", "gate", "a b en enb vdd vss",
                 {("a", "en", "b"): 1, ("a", "enb", "b"): 1}, id="tgate-standard-minimum"),
    pytest.param("ceral::ptap_ring ring 1.0 1.0 0.41 $out", "ring", "tap", {}, id="ptap-minimum"),
    pytest.param("ceral::nwell_ring ring 5.0 3.0 0.5 $out", "ring", "tap", {}, id="nwell-ring"),
]


@pytest.mark.parametrize("call, cell, ports, counts", LEGAL)
def test_legal_run_writes_layout_and_netlist(call, cell, ports, counts, tmp_path, report):
    text = run_legal(call, cell, tmp_path, report).read_text()
    assert f".subckt {cell} {ports}" in text.splitlines()

    # Count devices by drain, gate and source
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            drain, gate, source = line.split()[1:4]
            found[(drain, gate, source)] = found.get((drain, gate, source), 0) + 1
    report(f"devices {found}")
    assert found == counts


# Check the unit order of pairs and mirrors

def units(call):
    script = f"source {{{CERAL}}}\nputs [{call}]\n"
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout.split()


@pytest.mark.parametrize("call, expected", [
    ("ceral::pair_units 8 ABBA", "A B B A A B B A"),
    ("ceral::pair_units 8 ABAB", "A B A B A B A B"),
    ("ceral::mirror_units 1:4", "O O R O O"),
    ("ceral::mirror_units 2:4", "O O R R O O"),
    ("ceral::mirror_units 4:1", "R R O R R"),
])
def test_unit_order(call, expected, report):
    order = units(call)
    report(f"{call}: {' '.join(order)}")
    assert order == expected.split()
