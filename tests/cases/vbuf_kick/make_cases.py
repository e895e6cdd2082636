# Kick case generator
#
# Writes the stand-ins of tests/test_vbuf_kick.py into this folder. A stand-in core draws fixed
# currents from vdd and vref and holds outp high or low, so every trial is kept or dropped. A
# stand-in buffer follows vin, steps its output by a planted fraction of the LSB at 50 us, so that
# the second sampling phase ends on the step and the first does not, and draws a fixed current.
# Run it again whenever a value changes: tests/test_vbuf_kick.py checks that the cases are current.

from pathlib import Path

HERE = Path(__file__).resolve().parent

# The kit's unit at tt, Cu = ca (10.8 um + dw)^2, and the LSB at 6 pF with the sizing's 0.3 pF
UNIT = 2.00e-15 * (10.8 + 0.150) ** 2
CX = 6e-12
VDD = 1.8
LSB = 2 * UNIT / 32 * VDD / ((31 + 31 / 32) * UNIT + 0.3e-12 + 1e-12 + 2 * CX)

# Currents of the stand-ins, in A
CORE_VDD = 1.0e-6
CORE_VREF = 0.5e-6
BIAS = 0.1e-6

BUFFERS = {
    "step_past": {"step_lsb": 0.51, "current": 1.2e-6},
    "step_inside": {"step_lsb": -0.49, "current": 1.2e-6},
    "supply_past": {"step_lsb": 0.0, "current": 1.41e-6},
}


def core(name, outp):
    return f"""* Stand-in core {name}, written by make_cases.py
.subckt cdc_core vdd vss vref vcm cxp cxn s1 s2 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 clk outp outn
Idd vdd vss {CORE_VDD:.6g}
Iref vref vss {CORE_VREF:.6g}
Eoutp outp vss {outp} vss 1
Eoutn outn vss {'vss' if outp == 'vdd' else 'vdd'} vss 1
Rmidx midx vss 1meg
Rmidy midy vss 1meg
Rvcm vcm vss 1e12
.ends cdc_core
"""


def buffer(name, step_lsb, current):
    step = step_lsb * LSB
    return f"""* Stand-in buffer {name}, written by make_cases.py
.subckt vbuf vdd vss ibias vin fb out
Vbias ibias vss 0.5
Efollow mid vss vin vss 1
Vstep out mid pwl(0 0 50u 0 50.001u {step:.9g})
Idraw vdd vss {current:.6g}
.ends vbuf
"""


def cases():
    made = {"core_keep.spice": core("core_keep", "vdd"), "core_drop.spice": core("core_drop", "vss")}
    for name, values in BUFFERS.items():
        made[f"{name}.spice"] = buffer(name, **values)
    made["garbled.spice"] = buffer("garbled", 0.0, 1.2e-6).replace("Efollow mid vss vin vss 1", "Efollow mid vss vin")
    return made


if __name__ == "__main__":
    for name, text in cases().items():
        (HERE / name).write_text(text)
        print(f"make_cases: wrote {name}")
