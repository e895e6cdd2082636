# Array weight case netlists

from pathlib import Path

FOLDER = Path(__file__).resolve().parent
GROUPS = (1, 1, 2, 4, 8, 16)
SIDE = 10.8
DEVICE = "sky130_fd_pr__cap_mim_m3_1"

# Size the tt unit from ca = 2.00 fF/um2 and dw = 0.150 um of parameters_cap_nom.spice
UNIT_TT = 2.00e-15 * (SIDE + 0.150) ** 2

# Name each case by its heavy groups and their fractions
CASES = {
    "group0_heavy": {0: 0.03},
    "group5_heavy": {5: 0.03},
    "group0_past_limit": {0: 0.021},
    "group0_inside_limit": {0: 0.019},
    "groups01_heavy": {0: 0.03, 1: 0.015},
    "groups10_heavy": {0: 0.015, 1: 0.03},
    "groups34_heavy": {3: 0.03, 4: 0.015},
    "groups43_heavy": {3: 0.015, 4: 0.03},
}
GARBLED = ("garbled_truncated", "garbled_line")


# Draw the array with extra capacitance on the heavy groups

def netlist(heavy):
    lines = [f".subckt ceral_cap_array5 top {' '.join(f'bot{group}' for group in range(6))} vss"]
    for group, units in enumerate(GROUPS):
        for unit in range(units):
            lines.append(f"XC{group}_{unit} top bot{group} {DEVICE} W={SIDE:.3f} L={SIDE:.3f} MF=1")
        if group in heavy:
            lines.append(f"Cheavy{group} top bot{group} {heavy[group] * units * UNIT_TT:.9g}")
    lines.append(".ends ceral_cap_array5")
    return lines


# Write the text of one case

def text(name):
    if name in CASES:
        heavy = CASES[name]
        about = ", ".join(f"group {group} {fraction * 100:g} percent heavy" for group, fraction in heavy.items())
        about += f", on a tt unit of {UNIT_TT * 1e15:.6g} fF"
        lines = netlist(heavy)
    elif name == "garbled_truncated":
        about = "the subcircuit cut off inside group 4, without .ends"
        lines = netlist({})[:12]
    else:
        about = "a line that is no SPICE element inside the subcircuit"
        lines = netlist({})
        lines.insert(6, "this line is not a device")
    header = [
        f"* Array case {name}, written by tests/cases/array_cases.py",
        f"* {about}",
    ]
    return "\n".join(header + lines) + "\n"


# Write every case next to this file

def main():
    for name in (*CASES, *GARBLED):
        (FOLDER / f"{name}.spice").write_text(text(name))


if __name__ == "__main__":
    main()
