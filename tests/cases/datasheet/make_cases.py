# Datasheet case generator
#
# Writes a small project tree into root/ for tests/test_datasheet.py: the four configurations
# with a few rows each, their runs' tables, the sar bench's tables, the crossings and the pending
# list. The runs' tables stand in root/runs/, which the test renames to build/, because git ignores
# every folder named build. Run it again whenever this file changes: tests/test_datasheet.py checks
# that the tree is current.

import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE / "root"

CORNERS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"
"""


def spec(name, figure, unit, about, **limits):
    lines = ["", "[[spec]]", f'name = "{name}"', f'figure = "{figure}"']
    for key, value in limits.items():
        lines.append(f"{key} = {str(value).lower() if isinstance(value, bool) else value}")
    lines += [f'unit = "{unit}"', f'about = "{about}"']
    return "\n".join(lines) + "\n"


# Give each corner its current and ENOB, unequal so that a swapped corner shows
SUPPLY_UA = {"tt": 0.6, "ss": 0.5, "ff": 1.0}
ENOB = {"tt": 9.4, "ss": 9.2, "ff": 9.6}
SMALL_SENSOR_INL = {"tt": 0.17, "ss": 0.2, "ff": 0.26}

# Give both buffers the compared rows, unequal by buffer and corner so that a swap shows
# vbuf_fc's kick_settling is left pending, so that the comparison prints a row not measured.
BUFFER_ROWS = {
    "loop_gain": ("loop.gain_db", "dB", {"min": 60, "stretch": True}),
    "kick_settling": ("kick.error_lsb", "LSB", {"min": -0.5, "max": 0.5, "stretch": True}),
    "offset": ("dc.offset_mv", "mV", {"min": -10, "max": 10, "samples": 40}),
    "supply": ("dc.supply_ua", "uA", {"stretch": True}),
    "front_supply": ("kick.supply_ua", "uA", {"max": 3}),
    "phase_margin_high": ("loop.phase_margin_high_deg", "deg", {"stretch": True}),
    "phase_margin_low": ("loop.phase_margin_low_deg", "deg", {"stretch": True}),
    "unity": ("loop.unity_khz", "kHz", {"stretch": True}),
    "area": ("CELL.area_um2", "um2", {"stretch": True}),
}
LOCKED_BUFFER_ROWS = ("loop_gain", "kick_settling")
BUFFER_BASE = {"vbuf": 10.0, "vbuf_fc": 20.0}
CORNER_STEP = {"tt": 0.1, "ss": 0.2, "ff": 0.3}
ROW_STEP = {name: 0.01 * index for index, name in enumerate(BUFFER_ROWS)}
BUFFER_PENDING = {"vbuf_fc": ["kick_settling"]}


def buffer_value(buffer, row, corner):
    return round(BUFFER_BASE[buffer] + CORNER_STEP[corner] + ROW_STEP[row], 4)


def buffer_files(buffer):
    made = {}
    limits = f'# Case {buffer}\nkind = "analog"\nkit = "sky130"\n' + CORNERS
    own = f'# Case {buffer}\ninclude = "signoff/{buffer}.limits.toml"\n'
    rows = ["row,where,value,unit,netlist"]
    for name, (figure, unit, limit) in BUFFER_ROWS.items():
        block = spec(name, figure.replace("CELL", buffer), unit, f"case {name}", **limit)
        if name in LOCKED_BUFFER_ROWS:
            limits += block
        else:
            own += block
        if name in BUFFER_PENDING.get(buffer, []):
            continue
        if name == "area":
            rows.append(f"area,the bounding box of {buffer},{buffer_value(buffer, name, 'tt')},um2,layout")
        elif name == "offset":
            for sign in (-1, 1):
                rows.append(f'offset,"tt, 3sigma of 40 samples",{sign * buffer_value(buffer, name, "tt")},mV,layout')
        else:
            rows += [f"{name},{corner},{buffer_value(buffer, name, corner)},{unit},layout" for corner in CORNER_STEP]
    made[f"signoff/{buffer}.limits.toml"] = limits
    made[f"signoff/{buffer}.toml"] = own
    made[f"runs/signoff/{buffer}/spec/values.csv"] = "\n".join(rows) + "\n"
    return made


def files():
    made = {}
    made["signoff/primitives.limits.toml"] = ('# Case primitives\nkind = "analog"\nkit = "sky130"\n' + CORNERS
        + spec("array_weights", "array.weight_error_units", "units", "array error", max=0.02))
    made["signoff/primitives.toml"] = '# Case primitives\ninclude = "signoff/primitives.limits.toml"\n'
    made["signoff/cdc.limits.toml"] = ('# Case converter\nkind = "analog"\nkit = "sky130"\n' + CORNERS
        + spec("enob", "sar.enob", "bit", "effective number of bits", min=8.8)
        + spec("supply_current", "power.supply_ua", "uA", "mean current", max=3)
        + spec("area", "cdc_core.area_um2", "um2", "area of the core", max=80000)
        + spec("offset", "comparator.offset_mv", "mV", "offset over samples", min=-25, max=25, samples=40)
        + spec("enob_stretch", "sar.enob", "bit", "the paper's ENOB", min=9.3, stretch=True))
    made["signoff/cdc.toml"] = ('# Case converter\ninclude = "signoff/cdc.limits.toml"\n\n[library]\ncells = ["cdc_core"]\n'
        + spec("systematic_offset", "comparator.offset_mv", "mV", "offset without mismatch", min=-1.25, max=1.25)
        + spec("decision_time", "comparator.decision_ns", "ns", "decision time", max=100)
        + spec("comparator_noise", "comparator.noise_uv", "uV", "input-referred noise", max=310)
        + spec("small_sensor_inl", "small_sensor.inl_lsb", "LSB", "INL of a small sensor", max=1.0, at="{vdd = 1.62}")
        + '\n[[fault]]\nname = "case"\npatch = "none.patch"\nneeds = [\n    "build/a",\n]\n')
    made.update(buffer_files("vbuf"))
    made.update(buffer_files("vbuf_fc"))
    made["signoff/pending"] = ("# Open items: one row each, with its reason\n\n# Case rows\n"
                               "cdc:faults:case                listed miss: a case fault\n"
                               "vbuf_fc:spec:kick_settling     the kick deck is not written yet\n")
    made["runs/signoff/primitives/spec/values.csv"] = (
        "row,where,value,unit,netlist\n" + "".join(f"array_weights,{c},0.002,units,layout\n" for c in ("tt", "ss", "ff")))
    rows = ["row,where,value,unit,netlist"]
    for corner in ("tt", "ss", "ff"):
        rows.append(f"enob,{corner},{ENOB[corner]},bit,layout")
        rows.append(f"supply_current,{corner},{SUPPLY_UA[corner]},uA,layout")
    rows.append("area,the bounding box of cdc_core,73426.3,um2,layout")
    rows.append('offset,"tt, 3sigma of 40 samples",-2.317,mV,layout')
    rows.append('offset,"tt, 3sigma of 40 samples",2.756433,mV,layout')
    for corner in ("tt", "ss", "ff"):
        rows.append(f"enob_stretch,{corner},{ENOB[corner]},bit,layout")
        rows.append(f"systematic_offset,{corner},0.0683593,mV,layout")
        rows.append(f"decision_time,{corner},5.07147,ns,layout")
        rows.append(f"comparator_noise,{corner},119.858,uV,layout")
        rows.append(f"small_sensor_inl,{corner} vdd=1.62,{SMALL_SENSOR_INL[corner]},LSB,layout")
    made["runs/signoff/cdc/spec/values.csv"] = "\n".join(rows) + "\n"
    for name in ("primitives", "cdc", "vbuf", "vbuf_fc"):
        made[f"runs/signoff/{name}/report.json"] = '{"version": "1.6c", "name": "%s"}\n' % name
    for corner in ("tt", "ss", "ff"):
        made[f"runs/signoff/cdc/spec/sar/{corner}/linearity_plus_25mv.txt"] = "".join(
            f"{code} {code * 7.8e-15:.6e} {0.1 * math.sin(code):.5f} {0.2 * math.cos(code / 20):.5f}\n"
            for code in range(70, 200))
    made["runs/signoff/cdc/spec/sar/tt/spectrum_plus_25mv.txt"] = "".join(
        f"{index} {index / 4096:.6f} {0.0 if index == 127 else -90.0:.3f}\n" for index in range(1, 2049))
    made["doc/crossings.csv"] = ('bench,figure,crossing,value,run\n'
                                 'settle,rail_excursion_v,"slow and hot (ss, 1.62 V, 85 C)",0.072483,"case run"\n')
    return made


if __name__ == "__main__":
    for name, text in files().items():
        path = ROOT / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"make_cases: wrote {path}", file=sys.stderr)
