# Tests of the core's symbol, subcircuit and abstract

import re
from pathlib import Path

import pytest

from cases.views import make_cases

ROOT = Path(__file__).resolve().parents[1]
SYMBOL = ROOT / "xschem" / "cdc_core.sym"
NETLIST = ROOT / "build" / "netlist" / "cdc_core.spice"
LEF = ROOT / "lef" / "cdc_core.lef"
CASES = make_cases.HERE

# Name each symbol direction as LEF does
DIRECTIONS = {"in": "INPUT", "out": "OUTPUT", "inout": "INOUT"}


class ViewError(ValueError):
    pass


# Read the symbol's pins in order, with their directions

def symbol_pins(path):
    pins = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.startswith("B 5 "):
            continue
        found = re.search(r"\{name=(\S+) dir=(in|out|inout)\}", line)
        if not found:
            raise ViewError(f"{path}:{number}: a pin without a name and a direction")
        pins.append((found.group(1), DIRECTIONS[found.group(2)]))
    if not pins:
        raise ViewError(f"{path}: no pin")
    return pins


# Read the subcircuit's ports

def subcircuit_ports(path, cell="cdc_core"):
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ViewError(f"{path}: no .subckt {cell}")


# Read the LEF's pins in order, with their directions

def lef_pins(path, cell="cdc_core"):
    text = Path(path).read_text()
    if not re.search(rf"^MACRO {cell}$", text, re.MULTILINE) or not re.search(rf"^END {cell}$", text, re.MULTILINE):
        raise ViewError(f"{path}: no whole MACRO {cell}")
    pins = []
    for name, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END (?:\S+)\n", text, re.MULTILINE | re.DOTALL):
        direction = re.search(r"^    DIRECTION (INPUT|OUTPUT|INOUT) ;$", body, re.MULTILINE)
        if not direction:
            raise ViewError(f"{path}: pin {name} has no direction")
        pins.append((name, direction.group(1)))
    opened = len(re.findall(r"^  PIN ", text, re.MULTILINE))
    if opened != len(pins) or not pins:
        raise ViewError(f"{path}: {opened} pins opened and {len(pins)} read")
    return pins


# List every difference between the three views

def differences(symbol, ports, lef):
    found = []
    names = [name for name, _ in symbol]
    if names != ports:
        found.append(f"symbol order {' '.join(names)} against subcircuit {' '.join(ports)}")
    if [name for name, _ in lef] != ports:
        found.append(f"LEF order {' '.join(name for name, _ in lef)} against subcircuit {' '.join(ports)}")
    lef_directions = dict(lef)
    for name, direction in symbol:
        if name in lef_directions and lef_directions[name] != direction:
            found.append(f"{name} is {direction} in the symbol and {lef_directions[name]} in the LEF")
    return found


# Hold the views as built and committed to one another

def test_views_agree(report):
    symbol, ports, lef = symbol_pins(SYMBOL), subcircuit_ports(NETLIST), lef_pins(LEF)
    found = differences(symbol, ports, lef)
    report(f"{len(symbol)} symbol pins, {len(ports)} ports, {len(lef)} LEF pins; "
           f"{'; '.join(found) or 'no difference'}")
    assert len(ports) == 21
    assert not found


def test_cases_are_current(report):
    made = make_cases.cases()
    stale = [name for name, text in made.items() if (CASES / name).read_text() != text]
    report(f"{len(made)} cases, stale: {', '.join(stale) or 'none'}")
    assert not stale, "run python3 tests/cases/views/make_cases.py"


# Find a swapped, a missing and a turned pin in each view

@pytest.mark.parametrize("case, view, expected", [
    ("symbol_swapped.sym", "symbol", "symbol order"),
    ("symbol_missing_pin.sym", "symbol", "symbol order"),
    ("symbol_direction.sym", "symbol", "outp is INPUT in the symbol and OUTPUT in the LEF"),
    ("lef_swapped.lef", "lef", "LEF order"),
    ("lef_missing_pin.lef", "lef", "LEF order"),
    ("subcircuit_swapped.spice", "subcircuit", "against subcircuit vdd vss vref vcm cxn cxp"),
])
def test_planted_difference(case, view, expected, report):
    symbol = symbol_pins(CASES / case if view == "symbol" else SYMBOL)
    ports = subcircuit_ports(CASES / case if view == "subcircuit" else NETLIST)
    lef = lef_pins(CASES / case if view == "lef" else LEF)
    found = differences(symbol, ports, lef)
    report(f"{case}: {'; '.join(found)[:160]}")
    assert any(expected in line for line in found)


# Refuse a garbled or missing view

@pytest.mark.parametrize("case, reader", [
    ("symbol_garbled.sym", symbol_pins), ("lef_truncated.lef", lef_pins), ("absent.lef", lef_pins),
    ("absent.sym", symbol_pins), ("absent.spice", subcircuit_ports), ("lef_swapped.lef", subcircuit_ports),
])
def test_refused(case, reader, report):
    with pytest.raises((ViewError, FileNotFoundError)) as refusal:
        reader(CASES / case)
    report(f"{case}: {str(refusal.value)[:100]}")
