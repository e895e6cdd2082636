# Datasheet case generator
#
# Writes a small project tree into root/ for tests/test_datasheet.py: the three configurations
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
        + '\n[[fault]]\nname = "case"\npatch = "none.patch"\nneeds = [\n    "build/a",\n]\n')
    made["signoff/vbuf.limits.toml"] = ('# Case buffer\nkind = "analog"\nkit = "sky130"\n' + CORNERS
        + spec("loop_gain", "loop.gain_db", "dB", "loop gain", min=60, stretch=True))
    made["signoff/vbuf.toml"] = '# Case buffer\ninclude = "signoff/vbuf.limits.toml"\n'
    made["signoff/pending"] = ("# Open items: one row each, with its reason\n\n# Case rows\n"
                               "cdc:faults:case                listed miss: a case fault\n"
                               "vbuf:spec:run                  the buffer is not drawn yet\n")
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
    made["runs/signoff/cdc/spec/values.csv"] = "\n".join(rows) + "\n"
    for name in ("primitives", "cdc", "vbuf"):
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
