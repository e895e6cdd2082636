# Loop case generator
#
# Writes the planted loops of tests/test_vbuf_loop.py into this folder. Each stand-in buffer is a
# follower of two transconductance stages, each with a resistor and a capacitor, so its loop gain
# is a0 / ((1 + s / p1) (1 + s / p2)) with a0 = gm1 r1 gm2 r2. Run it again whenever a value
# changes: tests/test_vbuf_loop.py checks that the cases are current.

import math
from pathlib import Path

HERE = Path(__file__).resolve().parent

# First stage gm1 1 mS into 100 kOhm, second stage gm2 1 mS into 10 kOhm, a0 = 1000
FIRST = {"gm": 1e-3, "r": 1e5}
SECOND = {"gm": 1e-3, "r": 1e4}
FIRST_POLE_HZ = 10.0

# Second poles that put the margin just above and just below 45 degrees, and a gain of 0.5
LOOPS = {
    "margin_above_45": {"second_pole_hz": 7300.0, "first_gm": 1e-3},
    "margin_below_45": {"second_pole_hz": 6950.0, "first_gm": 1e-3},
    "no_crossing": {"second_pole_hz": 7600.0, "first_gm": 5e-7},
}

CORE = """* Stand-in core, a light leak on vcm
.subckt cdc_core vdd vss vref vcm cxp cxn s1 s2 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 clk outp outn
Rleak vcm vss 1e15
.ends cdc_core
"""


def buffer(name, second_pole_hz, first_gm):
    first_c = 1 / (2 * math.pi * FIRST["r"] * FIRST_POLE_HZ)
    second_c = 1 / (2 * math.pi * SECOND["r"] * second_pole_hz)
    return f"""* Stand-in buffer {name}, a two-pole loop, written by make_cases.py
.subckt vbuf vdd vss ibias vin fb out
Vbias ibias vss 0.5
G1 vss a vin fb {first_gm:.6g}
R1 a vss {FIRST['r']:.6g}
C1 a vss {first_c:.6g}
G2 vss out a vss {SECOND['gm']:.6g}
R2 out vss {SECOND['r']:.6g}
C2 out vss {second_c:.6g}
.ends vbuf
"""


def cases():
    made = {"core.spice": CORE}
    for name, loop in LOOPS.items():
        made[f"{name}.spice"] = buffer(name, **loop)
    made["garbled.spice"] = buffer("garbled", 7600.0, 1e-3).replace("G2 vss out a vss", "G2 vss out a")
    return made


if __name__ == "__main__":
    for name, text in cases().items():
        (HERE / name).write_text(text)
        print(f"make_cases: wrote {name}")
