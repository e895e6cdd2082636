# Small sensor case generator
#
# Writes the stand-ins of tests/test_small_sensor.py into this folder. A stand-in core reads the
# code of its bits, chooses a planted value for the present Cx with a ternary on the bench's global
# parameter cx, and drives topx and topy a planted step per LSB either side of vcm by the value less
# the code, so each conversion reads the value back. Its comparator keeps a bit while the value lies
# above the trial, or rejects every bit. Run it again whenever a value changes:
# tests/test_small_sensor.py checks that the cases are current.

from pathlib import Path

HERE = Path(__file__).resolve().parent
PORTS = "vdd vss vref vcm cxp cxn s1 s2 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 clk outp outn"

# The bench's sensors in pF, and the bounds between them of the stand-in's ternary
SIZES = (0.0, 0.3, 1.0, 6.0)
BOUNDS = ("0.15p", "0.65p", "3.5p")

# The end points in LSB and the step in V per LSB
EMPTY = 100.3
FULL = 700.9
STEP = 3e-3


# Plant values at 0, 0.3, 1 and 6 pF, off the end-point line by two deviations in LSB

def planted(small, middle, empty=EMPTY, full=FULL):
    slope = (full - empty) / SIZES[3]
    return (empty, round(empty + slope * SIZES[1] + small, 7), round(empty + slope * SIZES[2] + middle, 7), full)


CASES = {
    "straight": {"values": planted(0.0, 0.0), "step": STEP, "comparator": "compare"},
    "small_worse": {"values": planted(1.2, 0.4), "step": STEP, "comparator": "compare"},
    "middle_worse": {"values": planted(0.4, -1.2), "step": STEP, "comparator": "compare"},
    "inl_past": {"values": planted(0.3, -1.02), "step": STEP, "comparator": "compare"},
    "inl_inside": {"values": planted(0.98, -0.3), "step": STEP, "comparator": "compare"},
    "rejected_past": {"values": (4.1,) * 4, "step": STEP, "comparator": "reject"},
    "rejected_inside": {"values": (3.9,) * 4, "step": STEP, "comparator": "reject"},
    "step_past": {"values": planted(0.0, 0.0), "step": 0.5e-6, "comparator": "compare"},
    "step_inside": {"values": planted(0.0, 0.0), "step": 2e-6, "comparator": "compare"},
    "fine_digits": {"values": planted(0.1234567, -0.2345678, 12.3456789, 987.6543219), "step": STEP,
                    "comparator": "compare"},
    "fine_digits_full_scale": {"values": planted(0.1234567, -0.2345678, 12.3456789, 1012.3456789), "step": STEP,
                               "comparator": "compare"},
}

# Break the straight stand-in
FAULTS = {
    "no_topx": "the node topx renamed topa",
    "garbled": "an unbalanced bracket in the source of topy",
}

# Name the cases that the bench must refuse
REFUSED = ("rejected_past", "step_past", *FAULTS)


# Draw a stand-in core

def core(name, values, step, comparator):
    empty, small, middle, full = values
    code = " + ".join(f"(v(b{bit}) > v(vdd) / 2 ? {2 ** bit} : 0)" for bit in range(9, -1, -1))
    choice = (f"cx < {BOUNDS[0]} ? {empty:.12g} : cx < {BOUNDS[1]} ? {small:.12g} : "
              f"cx < {BOUNDS[2]} ? {middle:.12g} : {full:.12g}")
    if comparator == "compare":
        outp = "v = v(topx) > v(topy) ? v(vdd) : 0"
        outn = "v = v(topx) > v(topy) ? 0 : v(vdd)"
    else:
        outp = "v = 0"
        outn = "v = v(vdd)"
    return f"""* Stand-in core {name}, written by make_cases.py
.subckt cdc_core {PORTS}
.param value={{{choice}}}
Bcode code vss v = {code}
Btopx topx vss v = v(vcm) + {step / 2:.9g} * ({{value}} - v(code))
Btopy topy vss v = v(vcm) - {step / 2:.9g} * ({{value}} - v(code))
Boutp outp vss {outp}
Boutn outn vss {outn}
Rmidx midx vss 1meg
Cmidx midx vss 1p
Rmidy midy vss 1meg
Cmidy midy vss 1p
Rcxp cxp vss 1meg
Rcxn cxn vss 1meg
.ends cdc_core
"""


# Make every case's text

def cases():
    made = {f"{name}.spice": core(name, **case) for name, case in CASES.items()}
    straight = CASES["straight"]
    made["no_topx.spice"] = core("no_topx", **straight).replace(" topx", " topa").replace("(topx)", "(topa)")
    made["garbled.spice"] = core("garbled", **straight).replace("Btopy topy vss v = v(vcm)", "Btopy topy vss v = (v(vcm)")
    return made


if __name__ == "__main__":
    for name, text in cases().items():
        (HERE / name).write_text(text)
        print(f"make_cases: wrote {name}")
