# Converter core cases

import sys
from pathlib import Path

FOLDER = Path(__file__).resolve().parent
WRITER = "Written by tests/cases/core/make_cases.py, do not edit"
PORTS = "vdd vss vref vcm cxp cxn s1 s2 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 clk outp outn"

# Name the joined cells
# The cases hold only the core's top level and the inverter, as the stand-in netlist of the core
# draws them, so the arrays, comparator and gates are the project's own.
CELLS = ("cdac", "comparator", "ceral_tgate", "ceral_tgate_lvt")

INVERTER = """.subckt ceral_inverter in out vdd vss
XN0 out in vss vss sky130_fd_pr__nfet_01v8 W=1.000 L=0.150
XP0 out in vdd vdd sky130_fd_pr__pfet_01v8 W=1.000 L=0.250
XP1 out in vdd vdd sky130_fd_pr__pfet_01v8 W=1.000 L=0.250
.ends ceral_inverter"""

# Slow a gate
SLOW = """.subckt slow_tgate_lvt a b en enb vdd vss resistance=1
Xgate a inner en enb vdd vss ceral_tgate_lvt
Rplanted inner b {resistance}
.ends slow_tgate_lvt"""

# Plant the faults
# Resistors are in ohms and were tuned at tt on the cells of build/netlist, so retune them when those
# cells change. s2 is slowed on both sides, and the reset of one side only, so that the other side's
# excursion is the smaller one in each order. The leak from topx to vdd draws about 0.27 nA, a drift
# of 0.1 LSB over the ten bit cycles.
CASES = {
    "reference": ("the stand-in core as drawn", {}),
    "s2_slow_past_limit": ("both s2 gates behind 10.3 kOhm", {"slowed": {"XSX": 10300, "XSY": 10300}}),
    "s2_slow_inside_limit": ("both s2 gates behind 9.7 kOhm", {"slowed": {"XSX": 9700, "XSY": 9700}}),
    "reset_slow_topx": ("the reset gate of topx behind 90 kOhm", {"slowed": {"XRX": 90000}}),
    "reset_slow_topy": ("the reset gate of topy behind 75 kOhm", {"slowed": {"XRY": 75000}}),
    "topx_leak": ("3.3 GOhm from topx to vdd", {"leak": 3.3e9}),
    "bit4_open": ("both drivers of bit 4 left off their arrays", {"open_bit": 4}),
}


# Draw the core's top level

def core(slowed=None, open_bit=None, leak=None):
    slowed = slowed or {}
    switches = [
        ("XRX", "topx vcm s1 s1b", "ceral_tgate_lvt"),
        ("XRY", "topy vcm s1 s1b", "ceral_tgate_lvt"),
        ("XSX", "cxp topx s2 s2b", "ceral_tgate_lvt"),
        ("XSY", "cxn topy s2 s2b", "ceral_tgate_lvt"),
        ("XPX", "cxp vref s1 s1b", "ceral_tgate"),
        ("XPY", "cxn vss s1 s1b", "ceral_tgate"),
    ]
    lines = [
        f".subckt cdc_core {PORTS}",
        "XX topx midx bx9 bx8 bx7 bx6 bx5 bx4 bx3 bx2 bx1 bx0 vss cdac",
        "XY topy midy by9 by8 by7 by6 by5 by4 by3 by2 by1 by0 vss cdac",
        "XC topx topy clk outp outn vdd vss comparator",
    ]
    for name, nets, cell in switches:
        if name in slowed:
            lines.append(f"{name} {nets} vdd vss slow_tgate_lvt resistance={slowed[name]}")
        else:
            lines.append(f"{name} {nets} vdd vss {cell}")
    lines += ["XI1 s1 s1b vdd vss ceral_inverter", "XI2 s2 s2b vdd vss ceral_inverter"]
    for bit in range(10):
        suffix = "open" if bit == open_bit else ""
        lines += [
            f"XB{bit} b{bit} bn{bit} vdd vss ceral_inverter",
            f"XDX{bit} b{bit} bx{bit}{suffix} vref vss ceral_inverter",
            f"XDY{bit} bn{bit} by{bit}{suffix} vref vss ceral_inverter",
        ]
    if leak:
        lines.append(f"Rleak topx vdd {leak:g}")
    lines.append(".ends cdc_core")
    return "\n".join(lines)


# Garble a figure

GARBLED = """* A settle deck whose figure is garbled
* %s
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 0.9
Xcore vdd vss vdd vcm cxp cxn vss vss vss vss vss vss vss vss vss vss vss vss vss outp outn cdc_core
Cpp cxp vss 1p
Cpn cxn vss 1p
.control
op
echo error_lsb = garbage
.endc
.end
""" % WRITER


# Make every case's text

def cases():
    made = {}
    for name, (about, planted) in CASES.items():
        parts = [f"* Converter core case {name}: {about}", f"* {WRITER}", INVERTER]
        if "slowed" in planted:
            parts.append(SLOW)
        parts.append(core(**planted))
        made[f"{name}.spice"] = "\n".join(parts) + "\n"
    made["garbled_settle.sp"] = GARBLED
    return made


# Write every case

def main():
    for name, text in cases().items():
        (FOLDER / name).write_text(text)
    print(f"wrote {len(CASES) + 1} cases to {FOLDER}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
