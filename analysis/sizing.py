# Ceral sizing study

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

# Figures are in SI units, except unit sides in um and ca in F/um2 as the kit gives it


class KitError(RuntimeError):
    """A kit file or parameter that cannot be read."""


class FigureError(RuntimeError):
    """A figure that cannot be computed or is not finite."""


@dataclass(frozen=True)
class Corner:
    capacitor: str
    vdd: float
    celsius: float


# Name the sign-off corners
CORNERS = {
    "tt": Corner("nom", 1.80, 27.0),
    "ss": Corner("high", 1.62, -40.0),
    "ff": Corner("low", 1.98, 85.0),
}

# Set the kit's corner factor, which sky130.lib.spice sets to 1 in every section
CORNER_FACTOR = 1.0

KIT_FOLDER = Path("sky130A") / "libs.tech" / "combined" / "continuous"
MIM_DEVICE = "sky130_fd_pr__cap_mim_m3_1"

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# Describe the split array
GROUPS = (16, 8, 4, 2, 1)
UPPER_UNITS = sum(GROUPS)
LOWER_UNITS = sum(GROUPS)
SCALING_UNITS = 1
LSB_PER_UNIT = 32
FULL_CODE = 1023
BITS = 10

# State the operating point of the plan
VCM = 0.9
SENSOR_RANGE = 6e-12
SENSOR_POINTS = (0.5e-12, 3e-12, 6e-12)
CODE_POINTS = (0.0, 3e-12, 6e-12)
TOP_PARASITIC = 0.3e-12
PIN_STRAY = 1e-12
OFFSET = 25e-3
UNIT_SIDE = 10.8

# State the budgets of the plan
NOISE_SHARE_LSB = 0.25
SETTLE_ERROR_LSB = 0.25
SETTLE_TIME = 0.5e-6
LEAKAGE_LSB = 0.1
CONVERSION_TIME = 10.05e-6
SAMPLE_PERIOD = 100e-6
SUPPLY_LIMIT = 3e-6
POWER_SENSOR = 3e-12
PIN_IMBALANCE = 100e-15
PIN_SHIFT_CODE = 467


# Locate the kit

def kit_root(root=None):
    if root is None:
        root = os.environ.get("CERAL_KIT_ROOT") or os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("no kit root: set CERAL_KIT_ROOT or PDK_ROOT")
    return Path(root)


# Read one kit file

def read_kit_file(name, root=None):
    path = kit_root(root) / KIT_FOLDER / name
    try:
        return path, path.read_text()
    except OSError as error:
        raise KitError(f"cannot read kit file {path}: {error.strerror}") from error


# Parse one corner parameter

def corner_parameter(text, name, path):
    lines = [line for line in text.splitlines() if re.match(rf"\s*\.param\s+{name}\s*=", line)]
    if len(lines) != 1:
        raise KitError(f"{path}: expected one line for {name}, found {len(lines)}")
    number = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
    match = re.match(
        rf"\s*\.param\s+{name}\s*=\s*\{{\s*{number}\s*\+\s*corner_factor\s*\*\s*{number}\s*\}}",
        lines[0],
    )
    if match is None:
        raise KitError(f"{path}: cannot parse {name} from: {lines[0].strip()}")
    value = float(match.group(1)) + CORNER_FACTOR * float(match.group(2))
    if not math.isfinite(value):
        raise KitError(f"{path}: {name} is not finite")
    return value


# Read the width offset scale of the MIM model

def dw_scale(root=None):
    path, text = read_kit_file("models_capacitors.spice", root)
    body = re.search(rf"\.subckt\s+{MIM_DEVICE}\b(.*?)\.ends\s+{MIM_DEVICE}\b", text, re.S)
    if body is None:
        raise KitError(f"{path}: no subcircuit {MIM_DEVICE}")
    scales = []
    for side, size in (("wc", "w"), ("lc", "l")):
        match = re.search(
            rf"\b{side}\s*=\s*\{{\s*{size}\s*\+\s*sw_cap_mim_dw\s*\*\s*([0-9.eE+-]+)\s*\}}", body.group(1)
        )
        if match is None:
            raise KitError(f"{path}: cannot parse {side} of {MIM_DEVICE}")
        scales.append(float(match.group(1)))
    if not re.search(r"\bcarea\s*=\s*\{\s*sw_cap_mim_ca\s*\*\s*wc\s*\*\s*lc\b", body.group(1)):
        raise KitError(f"{path}: cannot parse carea of {MIM_DEVICE}")
    if scales[0] != scales[1]:
        raise KitError(f"{path}: wc and lc of {MIM_DEVICE} scale dw differently")
    return scales[0]


# Read ca and dw at a corner

def kit_mim(corner, root=None):
    """Return (ca in F/um2, dw in um) of cap_mim_m3_1 at tt, ss or ff."""
    if corner not in CORNERS:
        raise KitError(f"unknown corner {corner!r}, expected one of {', '.join(CORNERS)}")
    path, text = read_kit_file(f"parameters_cap_{CORNERS[corner].capacitor}.spice", root)
    ca = corner_parameter(text, "sw_cap_mim_ca", path)
    dw = corner_parameter(text, "sw_cap_mim_dw", path) * dw_scale(root)
    if not (ca > 0 and math.isfinite(ca) and math.isfinite(dw)):
        raise KitError(f"{path}: ca = {ca} and dw = {dw} do not give a capacitor")
    return ca, dw


# Evaluate the kit's formula for one unit

def unit_capacitance(side_um, corner, root=None):
    """Capacitance in F of a square cap_mim_m3_1 of side_um on a side."""
    ca, dw = kit_mim(corner, root)
    return ca * (side_um + dw) ** 2


# Sum the array load on a top plate

def array_capacitance(cu):
    """C_A: the upper half plus Cs in series with the lower half."""
    upper = UPPER_UNITS * cu
    scaling = SCALING_UNITS * cu
    lower = LOWER_UNITS * cu
    return upper + scaling * lower / (scaling + lower)


# Evaluate equation (4) as printed

def equation_4(c_msb, k, cx, c_upper, c_s, c_lower, vref):
    # The paper prints |Vx - Vy|. The absolute value is dropped and the printed sign kept,
    # which is positive when C_MSB > k Cx and so names V(topy) - V(topx) in this design.
    return 2 * (c_msb - k * cx) / (2 * cx + c_upper + c_s + c_lower) * vref


# Evaluate the split-array form

def split_difference(c_dac, k, cx, c_a, c_p, vref):
    """V(topx) - V(topy) after the DAC settles, from charge conservation."""
    return -2 * (c_dac - k * cx) * vref / (c_a + 2 * cx + c_p)


# Express the input in LSB

def code_value(cx, k, cu, cpp=0.0, cpn=0.0):
    return (k * np.asarray(cx) + (cpp + cpn) / 4) / (cu / LSB_PER_UNIT)


# Decide every bit with an ideal comparator

def ideal_code(cx, k, cu, cpp=0, cpn=0):
    """Code for threshold k Cx + (Cpp + Cpn)/4 and an LSB of Cu/32, clipped to 0 to 1023.

    The pin term holds for Cpp = Cpn or VCM = VREF/2. Otherwise the shift is
    (Cpp (VREF - VCM) + Cpn VCM) / (2 VREF), which differs at ss and ff where VCM stays 0.9 V.
    """
    # A bit is kept while C_DAC < k Cx, so the code is the last threshold strictly below the input
    value = code_value(cx, k, cu, cpp, cpn)
    if not np.all(np.isfinite(value)):
        raise FigureError("ideal_code: input is not finite")
    code = np.clip(np.ceil(value) - 1, 0, FULL_CODE).astype(int)
    return int(code) if code.ndim == 0 else code


# Add the pins to the top-plate load

def pin_load(cpp, cpn):
    # Each pin joins its top plate once S2 closes, and equal pins load the difference by their mean
    return (cpp + cpn) / 2


# Convert one LSB to volts

def lsb_voltage(cu, cx, vref, cp=TOP_PARASITIC, k=1.0, cpp=PIN_STRAY, cpn=PIN_STRAY):
    c_a = array_capacitance(cu)
    return abs(split_difference(k * cx + cu / LSB_PER_UNIT, k, cx, c_a, cp + pin_load(cpp, cpn), vref))


# Read 6 pF plus the offset without clipping

def reading(side_um, corner="ff", cx=SENSOR_RANGE, offset=OFFSET, cp=TOP_PARASITIC, cpp=PIN_STRAY,
            cpn=PIN_STRAY, root=None):
    """Input in LSB (real) of cx with the pin shift, plus the comparator offset at cx."""
    cu = unit_capacitance(side_um, corner, root)
    vref = CORNERS[corner].vdd
    return float(code_value(cx, 1.0, cu, cpp, cpn)) + offset / lsb_voltage(cu, cx, vref, cp, cpp=cpp, cpn=cpn)


# Test one unit side

def fits(side_um, corner="ff", root=None):
    # The code reads at most 1023 while the input stays at or below 1024 LSB (32 Cu)
    return math.ceil(reading(side_um, corner, root=root)) - 1 <= FULL_CODE


# Pick the smallest fitting side

def side_grid(low=5.0, high=20.0):
    return [tenths / 10 for tenths in range(round(low * 10), round(high * 10) + 1)]


def choose_side(sides=None, corner="ff", root=None):
    """Smallest side in um on a 0.1 um grid that reads 6 pF, the pin stray and 25 mV at most 1023."""
    candidates = side_grid() if sides is None else list(sides)
    fitting = [side for side in candidates if fits(side, corner, root)]
    if not fitting:
        raise FigureError(f"no unit side among {len(candidates)} candidates fits at {corner}")
    return min(fitting)


# Find the exact limiting side

def boundary_side(corner="ff", root=None):
    return brentq(lambda side: reading(side, corner, root=root) - (FULL_CODE + 1), 5.0, 20.0, xtol=1e-9)


# Find the sampled kT/C

def top_plate_noise(cu, celsius, cp=TOP_PARASITIC):
    """Differential rms voltage sampled on two top plates of C_A + Cp each."""
    return math.sqrt(2 * BOLTZMANN * (celsius + KELVIN) / (array_capacitance(cu) + cp))


def noise_in_lsb(cu, celsius, vref, cp=TOP_PARASITIC):
    # The sampled charge acts as a DAC error of q / (2 VREF), the same at every Cx
    charge = math.sqrt(2 * BOLTZMANN * (celsius + KELVIN) * (array_capacitance(cu) + cp))
    return charge / (2 * vref * cu / LSB_PER_UNIT)


# Bound the s2 resistance for settling

def settle_capacitance(cu, cx, cp=TOP_PARASITIC, cpp=PIN_STRAY, cpn=PIN_STRAY):
    """Capacitance that multiplies R_s2 in the settling time constant."""
    # In the differential half circuit R_s2 joins a top plate to 2 Cx plus its pin
    plate = array_capacitance(cu) + cp
    sensor = 2 * cx + pin_load(cpp, cpn)
    return plate * sensor / (plate + sensor)


def settle_start_lsb(cu, cx, cp=TOP_PARASITIC, cpp=PIN_STRAY, cpn=PIN_STRAY):
    # The MSB step reaches the comparator first without the sensor side, then relaxes through R_s2
    msb = GROUPS[0] * LSB_PER_UNIT
    return msb * (2 * cx + pin_load(cpp, cpn)) / (array_capacitance(cu) + cp)


def settle_resistance(cu, cx, cp=TOP_PARASITIC, cpp=PIN_STRAY, cpn=PIN_STRAY):
    time_constants = math.log(settle_start_lsb(cu, cx, cp, cpp, cpn) / SETTLE_ERROR_LSB)
    return SETTLE_TIME / (time_constants * settle_capacitance(cu, cx, cp, cpp, cpn))


# Bound the leakage into a top plate

def leakage_current(cu, vref):
    # A charge q on one top plate acts as a DAC error of q / (2 VREF)
    return LEAKAGE_LSB * 2 * vref * (cu / LSB_PER_UNIT) / CONVERSION_TIME


# Describe the core as capacitors

def core_capacitors(cu, cx, cp=TOP_PARASITIC, cpp=PIN_STRAY, cpn=PIN_STRAY):
    capacitors = [("cxp", "ground", cpp), ("cxn", "ground", cpn), ("cxp", "cxn", cx)]
    for side in "xy":
        top, middle = f"top{side}", f"mid{side}"
        for units in GROUPS:
            capacitors.append((f"b{side}u{units}", top, units * cu))
            capacitors.append((f"b{side}l{units}", middle, units * cu))
        capacitors.append((middle, top, SCALING_UNITS * cu))
        capacitors.append((top, "ground", cp))
    return capacitors


def bit_groups():
    """Bottom-plate suffix of bits 9 down to 0."""
    return [f"u{units}" for units in GROUPS] + [f"l{units}" for units in GROUPS]


# Redistribute charge after a switching event

def redistribute(capacitors, voltages, drive, shorts, sources):
    """New node voltages and the charge that each source delivers."""
    nodes = sorted(voltages)
    parent = {node: node for node in nodes}

    def root(node):
        while parent[node] != node:
            node = parent[node]
        return node

    # Join nodes across closed switches
    for a, b in shorts:
        parent[root(a)] = root(b)
    members = {}
    for node in nodes:
        members.setdefault(root(node), []).append(node)

    def charge(node, state):
        return sum(c * (state[node] - state[b if a == node else a])
                   for a, b, c in capacitors if node in (a, b))

    # Fix the driven groups
    after = {}
    floating = []
    for group in members.values():
        drivers = {drive[node] for node in group if node in drive}
        if len(drivers) > 1:
            raise FigureError(f"nodes {group} are driven by {sorted(drivers)} at once")
        if drivers:
            level = sources[drivers.pop()]
            after.update({node: level for node in group})
        else:
            floating.append(group)

    # Solve the floating groups
    index = {node: row for row, group in enumerate(floating) for node in group}
    matrix = np.zeros((len(floating), len(floating)))
    vector = np.array([sum(charge(node, voltages) for node in group) for group in floating])
    for a, b, c in capacitors:
        for near, far in ((a, b), (b, a)):
            if near not in index:
                continue
            matrix[index[near], index[near]] += c
            if far in index:
                matrix[index[near], index[far]] -= c
            else:
                vector[index[near]] += c * after[far]
    if floating:
        solution = np.linalg.solve(matrix, vector)
        after.update({node: solution[index[node]] for node in index})

    # Count the charge from each source
    delivered = {name: 0.0 for name in sources}
    for node, name in drive.items():
        delivered[name] += charge(node, after) - charge(node, voltages)
    return after, delivered


class Core:
    """Both arrays, the sensor and their switches as ideal capacitors and sources."""

    SENSOR = (("cxp", "topx"), ("cxn", "topy"))

    def __init__(self, cu, cx, vref, cp=TOP_PARASITIC, cpp=PIN_STRAY, cpn=PIN_STRAY):
        self.capacitors = core_capacitors(cu, cx, cp, cpp, cpn)
        self.sources = {"vref": vref, "vss": 0.0, "vcm": VCM}
        self.voltages = {node: 0.0 for a, b, _ in self.capacitors for node in (a, b)}
        self.totals = {name: 0.0 for name in self.sources}
        self.bottoms = {}
        self.shorts = ()

    # Apply one switching event
    def step(self, extra=None):
        drive = self.bottoms | {"ground": "vss"} | (extra or {})
        self.voltages, delivered = redistribute(self.capacitors, self.voltages, drive, self.shorts, self.sources)
        for name, amount in delivered.items():
            self.totals[name] += amount

    # Sample with S1 closed
    def sample(self):
        self.totals = {name: 0.0 for name in self.sources}
        groups = bit_groups()
        self.bottoms = {f"bx{group}": "vref" for group in groups} | {f"by{group}": "vss" for group in groups}
        self.shorts = ()
        self.step({"topx": "vcm", "topy": "vcm", "cxp": "vref", "cxn": "vss"})

    # Release S1 and close S2, break before make
    def connect(self):
        self.shorts = self.SENSOR
        self.step()

    # Switch one bit to the tested or kept state
    def set_bit(self, bit, on):
        group = bit_groups()[BITS - 1 - bit]
        self.bottoms |= {f"bx{group}": "vss" if on else "vref", f"by{group}": "vref" if on else "vss"}
        self.step()

    def difference(self):
        return self.voltages["topx"] - self.voltages["topy"]


# Settle the network at a given code

def network_difference(code, cx, corner, side_um=UNIT_SIDE, cp=TOP_PARASITIC, cpp=PIN_STRAY, cpn=PIN_STRAY,
                       root=None):
    """V(topx) - V(topy) after sampling and switching the bits of code."""
    core = Core(unit_capacitance(side_um, corner, root), cx, CORNERS[corner].vdd, cp, cpp, cpn)
    core.sample()
    core.connect()
    for bit in range(BITS - 1, -1, -1):
        if code >> bit & 1:
            core.set_bit(bit, True)
    return core.difference()


# Find the threshold shift of the pin parasitics

def pin_shift(corner, cpp, cpn, code=PIN_SHIFT_CODE, side_um=UNIT_SIDE, root=None):
    """C_DAC - k Cx at the transition to code, from the network."""
    c_dac = code * unit_capacitance(side_um, corner, root) / LSB_PER_UNIT
    cx = brentq(lambda trial: network_difference(code, trial, corner, side_um, cpp=cpp, cpn=cpn, root=root),
                0.5 * c_dac, 1.5 * c_dac, xtol=1e-22)
    return c_dac - cx


def pin_shift_formula(corner, cpp, cpn):
    vref = CORNERS[corner].vdd
    return (cpp * (vref - VCM) + cpn * VCM) / (2 * vref)


# Find the common-mode step of the pins

def pin_common_mode(corner, cpp=PIN_STRAY, cpn=PIN_STRAY, cx=POWER_SENSOR, side_um=UNIT_SIDE, root=None):
    """Mean of V(topx) and V(topy) less VCM once S2 closes."""
    core = Core(unit_capacitance(side_um, corner, root), cx, CORNERS[corner].vdd, cpp=cpp, cpn=cpn)
    core.sample()
    core.connect()
    return (core.voltages["topx"] + core.voltages["topy"]) / 2 - VCM


# Run conversions and count the charge

def charge_balance(cx, corner, side_um=UNIT_SIDE, cp=TOP_PARASITIC, cpp=PIN_STRAY, cpn=PIN_STRAY, code=None,
                   periods=3, root=None):
    """Code and the charge per conversion from vref and vcm in the last of several periods.

    With code None every bit is tried and dropped bits are switched back. With a code given,
    only that code's bits are switched, once each, as a bench driving the final code would.
    """
    core = Core(unit_capacitance(side_um, corner, root), cx, CORNERS[corner].vdd, cp, cpp, cpn)
    result = 0
    for _ in range(periods):
        core.sample()
        core.connect()
        result = 0
        for bit in range(BITS - 1, -1, -1):
            if code is not None:
                if code >> bit & 1:
                    core.set_bit(bit, True)
                    result |= 1 << bit
                continue
            core.set_bit(bit, True)
            if core.difference() > 0:
                result |= 1 << bit
            else:
                core.set_bit(bit, False)
    return result, core.totals["vref"], core.totals["vcm"]


# Stop on a figure that is not finite

def finite(name, value):
    if not math.isfinite(value):
        raise FigureError(f"{name} is not finite ({value})")
    return value


# Print one figure as name = value

def show(name, value, digits):
    # Adding 0.0 after rounding prints a tiny negative as 0
    print(f"{name} = {round(finite(name, value), digits) + 0.0:.{digits}f}")


# Print a table with aligned columns

def print_table(header, rows):
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    print()
    for row in cells:
        print("  ".join(cell.rjust(width) for cell, width in zip(row, widths)))
    print()


def label(cx):
    return f"{cx * 1e12:g}pf".replace(".", "p")


# Report the choice of unit

def print_choice():
    print(f"searching the 0.1 um grid for the smallest side that reads 6 pF, {PIN_STRAY * 1e12:g} pF on each "
          f"sensor pin and 25 mV at ff")
    side = choose_side()
    show("unit_side_um", side, 1)
    show("unit_limit_um", boundary_side(), 4)
    for trial in (round(side - 0.1, 1), side):
        show(f"ff.reading_6pf_offset.side_{trial:.1f}um", reading(trial), 2)
    return side


# Report the unit and the codes

def print_sizing(side):
    print(f"evaluating the unit and the ideal codes at each corner with {PIN_STRAY * 1e12:g} pF on each sensor pin")
    units = {}
    rows = []
    for corner in CORNERS:
        ca, dw = kit_mim(corner)
        cu = unit_capacitance(side, corner)
        units[corner] = cu
        show(f"{corner}.ca_ff_per_um2", ca * 1e15, 3)
        show(f"{corner}.dw_um", dw, 3)
        show(f"{corner}.cu_ff", cu * 1e15, 2)
        show(f"{corner}.full_scale_pf", LSB_PER_UNIT * cu * 1e12, 3)
        codes = []
        for cx in CODE_POINTS:
            show(f"{corner}.input_lsb_{label(cx)}", float(code_value(cx, 1.0, cu, PIN_STRAY, PIN_STRAY)), 2)
            codes.append(ideal_code(cx, 1.0, cu, PIN_STRAY, PIN_STRAY))
            print(f"{corner}.code_{label(cx)} = {codes[-1]}")
        print(f"{corner}.code_5p9pf = {ideal_code(5.9e-12, 1.0, cu, PIN_STRAY, PIN_STRAY)}")
        rows.append([corner, f"{ca * 1e15:.3f}", f"{dw:.3f}", f"{cu * 1e15:.1f}",
                     f"{LSB_PER_UNIT * cu * 1e12:.2f}", *codes])
    print_table(["corner", "ca fF/um2", "dw um", "Cu fF", "32 Cu pF"]
                + [f"code {cx * 1e12:g} pF" for cx in CODE_POINTS], rows)
    return units


# Report the LSB voltage

def print_lsb(units):
    print(f"evaluating the differential input of one LSB with {TOP_PARASITIC * 1e12:g} pF on each top plate "
          f"and {PIN_STRAY * 1e12:g} pF on each sensor pin")
    rows = []
    for corner, cu in units.items():
        vref = CORNERS[corner].vdd
        row = [corner, f"{vref:.2f}"]
        for cx in SENSOR_POINTS:
            volts = lsb_voltage(cu, cx, vref)
            show(f"{corner}.lsb_mv_{label(cx)}", volts * 1e3, 3)
            row.append(f"{volts * 1e3:.2f}")
        rows.append(row)
    print_table(["corner", "VREF V"] + [f"{cx * 1e12:g} pF mV" for cx in SENSOR_POINTS], rows)


# Compare the two denominators

def print_forms(units, side):
    print("comparing one LSB from equation (4) as printed with the split form at tt and 3 pF")
    cu = units["tt"]
    vref = CORNERS["tt"].vdd
    cx = 3e-12
    step = cx + cu / LSB_PER_UNIT
    printed = equation_4(step, 1.0, cx, UPPER_UNITS * cu, SCALING_UNITS * cu, LOWER_UNITS * cu, vref)
    split = split_difference(step, 1.0, cx, array_capacitance(cu), TOP_PARASITIC + pin_load(PIN_STRAY, PIN_STRAY),
                             vref)
    code = ideal_code(cx, 1.0, cu, PIN_STRAY, PIN_STRAY)
    network = network_difference(code + 1, cx, "tt", side) - network_difference(code, cx, "tt", side)
    show("tt.printed_load_pf", (UPPER_UNITS + SCALING_UNITS + LOWER_UNITS) * cu * 1e12, 3)
    show("tt.split_load_pf", array_capacitance(cu) * 1e12, 3)
    show("tt.printed_lsb_mv_3pf", printed * 1e3, 3)
    show("tt.split_lsb_mv_3pf", split * 1e3, 3)
    show("tt.network_lsb_mv_3pf", network * 1e3, 3)


# Report the shift of the pin parasitics

def print_pins(side):
    print(f"solving the network at code {PIN_SHIFT_CODE} for the threshold shift of {PIN_STRAY * 1e12:g} pF "
          f"on each sensor pin and of {PIN_IMBALANCE * 1e15:g} fF more on one pin")
    show("ideal_code_shift_ff", 2 * PIN_STRAY / 4 * 1e15, 2)
    show("ideal_code_imbalance_shift_ff", (2 * PIN_STRAY + PIN_IMBALANCE) / 4 * 1e15, 2)
    rows = []
    for corner in CORNERS:
        lsb = unit_capacitance(side, corner) / LSB_PER_UNIT
        stray = pin_shift(corner, PIN_STRAY, PIN_STRAY, side_um=side)
        common = pin_common_mode(corner, side_um=side)
        show(f"{corner}.stray_shift_ff", stray * 1e15, 2)
        show(f"{corner}.stray_shift_lsb", stray / lsb, 2)
        show(f"{corner}.stray_common_mode_mv", common * 1e3, 2)
        row = [corner, f"{stray * 1e15:.2f}", f"{stray / lsb:.2f}", f"{common * 1e3:+.2f}"]
        unequal = (("cpp", PIN_STRAY + PIN_IMBALANCE, PIN_STRAY), ("cpn", PIN_STRAY, PIN_STRAY + PIN_IMBALANCE))
        for name, cpp, cpn in unequal:
            shift = pin_shift(corner, cpp, cpn, side_um=side)
            formula = pin_shift_formula(corner, cpp, cpn)
            error = (shift - (cpp + cpn) / 4) / lsb
            show(f"{corner}.{name}_shift_ff", shift * 1e15, 2)
            show(f"{corner}.{name}_shift_formula_ff", formula * 1e15, 2)
            show(f"{corner}.{name}_shift_error_lsb", error, 3)
            row += [f"{shift * 1e15:.2f}", f"{formula * 1e15:.2f}", f"{error:+.3f}"]
        rows.append(row)
    print_table(["corner", "stray fF", "stray LSB", "common mode mV", "Cpp fF", "Cpp formula fF", "Cpp error LSB", "Cpn fF",
                 "Cpn formula fF", "Cpn error LSB"], rows)


# Report the sampled kT/C

def comparator_noise(cu, celsius, cx, cp=TOP_PARASITIC, cpp=PIN_STRAY, cpn=PIN_STRAY):
    # The sensor's and the pins' own kT/C join the top plates' once S2 closes
    load = array_capacitance(cu) + cp + pin_load(cpp, cpn) + 2 * cx
    return math.sqrt(2 * BOLTZMANN * (celsius + KELVIN) / load)


def print_noise(units):
    print(f"evaluating kT/C sampled on the top plates (C_A + {TOP_PARASITIC * 1e12:g} pF each) and at the "
          f"comparator with {PIN_STRAY * 1e12:g} pF on each sensor pin")
    rows = []
    for corner, cu in units.items():
        info = CORNERS[corner]
        plate = array_capacitance(cu) + TOP_PARASITIC
        sampled = top_plate_noise(cu, info.celsius)
        share = noise_in_lsb(cu, info.celsius, info.vdd)
        show(f"{corner}.top_plate_pf", plate * 1e12, 3)
        show(f"{corner}.ktc_sampled_uv", sampled * 1e6, 1)
        show(f"{corner}.ktc_sampled_lsb", share, 4)
        row = [corner, f"{info.celsius:g}", f"{plate * 1e12:.2f}", f"{sampled * 1e6:.1f}", f"{share:.4f}"]
        for cx in SENSOR_POINTS:
            volts = comparator_noise(cu, info.celsius, cx)
            show(f"{corner}.ktc_comparator_uv_{label(cx)}", volts * 1e6, 1)
            row.append(f"{volts * 1e6:.1f}")
        worst = comparator_noise(cu, info.celsius, SENSOR_RANGE) / lsb_voltage(cu, SENSOR_RANGE, info.vdd)
        show(f"{corner}.ktc_comparator_lsb_6pf", worst, 4)
        rows.append(row + [f"{worst:.4f}"])
    print_table(["corner", "T C", "plate pF", "sampled uV", "sampled LSB"]
                + [f"{cx * 1e12:g} pF uV" for cx in SENSOR_POINTS] + ["6 pF LSB"], rows)


# Report the comparator, settling and leakage budgets

def print_budgets(units):
    print(f"working out the comparator, settling and leakage budgets at each corner with {PIN_STRAY * 1e12:g} pF "
          f"on each sensor pin")
    smallest = min(lsb_voltage(cu, SENSOR_RANGE, CORNERS[corner].vdd) for corner, cu in units.items())
    show("comparator_noise_limit_mv", NOISE_SHARE_LSB * smallest * 1e3, 3)
    rows = []
    for corner, cu in units.items():
        vref = CORNERS[corner].vdd
        offset_codes = OFFSET / lsb_voltage(cu, SENSOR_RANGE, vref)
        worst = float(code_value(SENSOR_RANGE, 1.0, cu, PIN_STRAY, PIN_STRAY)) + offset_codes
        code = min(math.ceil(worst) - 1, FULL_CODE)
        capacitance = settle_capacitance(cu, SENSOR_RANGE)
        resistance = settle_resistance(cu, SENSOR_RANGE)
        leakage = leakage_current(cu, vref)
        show(f"{corner}.offset_lsb_6pf", offset_codes, 2)
        show(f"{corner}.reading_6pf_offset", worst, 1)
        print(f"{corner}.code_6pf_offset = {code}")
        show(f"{corner}.settle_capacitance_pf", capacitance * 1e12, 2)
        show(f"{corner}.settle_start_lsb", settle_start_lsb(cu, SENSOR_RANGE), 0)
        show(f"{corner}.settle_tau_ns", resistance * capacitance * 1e9, 1)
        show(f"{corner}.s2_resistance_max_kohm", resistance * 1e-3, 2)
        show(f"{corner}.leakage_max_pa", leakage * 1e12, 0)
        rows.append([corner, f"{offset_codes:.1f}", f"{worst:.1f}", code, f"{capacitance * 1e12:.2f}",
                     f"{resistance * 1e-3:.1f}", f"{leakage * 1e12:.0f}"])
    print_table(["corner", "25 mV LSB", "6 pF + 25 mV LSB", "code", "C settle pF", "R_s2 max kOhm", "leak max pA"],
                rows)


# Report the charge per conversion

def print_supply(side):
    print(f"running three conversions at 3 pF through the capacitor network with {PIN_STRAY * 1e12:g} pF on each "
          f"sensor pin and counting charge")
    rows = []
    for corner in CORNERS:
        vref = CORNERS[corner].vdd
        code, from_vref, from_vcm = charge_balance(POWER_SENSOR, corner, side)
        _, final_only, _ = charge_balance(POWER_SENSOR, corner, side, code=code)
        current = from_vref / SAMPLE_PERIOD
        print(f"{corner}.network_code_3pf = {code}")
        show(f"{corner}.vref_charge_pc", from_vref * 1e12, 2)
        show(f"{corner}.vcm_charge_pc", from_vcm * 1e12, 2)
        show(f"{corner}.vref_current_ua", current * 1e6, 3)
        show(f"{corner}.energy_pj", from_vref * vref * 1e12, 1)
        show(f"{corner}.vref_charge_final_code_only_pc", final_only * 1e12, 2)
        rows.append([corner, code, f"{from_vref * 1e12:.1f}", f"{current * 1e6:.3f}",
                     f"{from_vref * vref * 1e12:.1f}", f"{final_only * 1e12:.1f}"])
    show("supply_limit_ua", SUPPLY_LIMIT * 1e6, 1)
    print_table(["corner", "code", "vref pC", "vref uA", "pJ", "final code only pC"], rows)


# Print the sizing study

def main():
    print(f"reading the MIM model from {kit_root() / KIT_FOLDER}")
    print(f"scaling dw by {dw_scale():g} from {MIM_DEVICE}")
    side = print_choice()
    units = print_sizing(side)
    print_lsb(units)
    print_forms(units, side)
    print_pins(side)
    print_noise(units)
    print_budgets(units)
    print_supply(side)
    print("the DNL shares come from python3 analysis/sar.py")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KitError, FigureError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        sys.exit(1)
