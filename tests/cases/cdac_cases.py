# Split array weight case netlists

from pathlib import Path

FOLDER = Path(__file__).resolve().parent / "cdac"
PORTS = ("top", "mid", "bot9", "bot8", "bot7", "bot6", "bot5", "bot4", "bot3", "bot2", "bot1", "bot0", "vss")
UPPER = {"bot9": 16, "bot8": 8, "bot7": 4, "bot6": 2, "bot5": 1}
LOWER = {"bot4": 16, "bot3": 8, "bot2": 4, "bot1": 2, "bot0": 1}
SIDE = 10.8
DEVICE = "sky130_fd_pr__cap_mim_m3_1"

# Size the tt unit
# The kit gives ca = 2.00 fF/um2 and dw = 0.150 um in parameters_cap_nom.spice.
UNIT_TT = 2.00 * (SIDE + 0.150) ** 2
LSB_TT = UNIT_TT / 32

# Plant capacitors in fF
CASES = {
    "carry9_past_limit": {("top", "bot9"): 0.26 * LSB_TT},
    "carry9_inside_limit": {("top", "bot9"): 0.24 * LSB_TT},
    "parasitic_past_limit": {("mid", "vss"): 0.16 * UNIT_TT},
    "parasitic_inside_limit": {("mid", "vss"): 0.14 * UNIT_TT},
    "coupling_past_limit": {("mid", "top"): 0.65},
    "coupling_inside_limit": {("mid", "top"): 0.55},
    "cs_short_past_limit": {("top", "bot5"): 0.65},
    "cs_short_inside_limit": {("top", "bot5"): 0.55},
    "worst_carry9": {("top", "bot9"): 0.40 * LSB_TT, ("top", "bot8"): 0.10 * LSB_TT},
    "worst_carry8": {("top", "bot9"): 0.40 * LSB_TT, ("top", "bot8"): 0.30 * LSB_TT},
    "upper_groups_heavy": {("top", port): 0.25 * LSB_TT for port in UPPER},
}
GARBLED = ("garbled_truncated", "garbled_line")


# Draw the planted array

def netlist(planted):
    lines = [f".subckt cdac {' '.join(PORTS)}"]
    for plate, groups in (("top", UPPER), ("mid", LOWER)):
        for port, units in groups.items():
            for unit in range(units):
                lines.append(f"XC{port}_{unit} {plate} {port} {DEVICE} W={SIDE:.3f} L={SIDE:.3f} MF=1")
    lines.append(f"XCs mid top {DEVICE} W={SIDE:.3f} L={SIDE:.3f} MF=1")
    for number, ((first, second), femtofarads) in enumerate(planted.items()):
        lines.append(f"Cplanted{number} {first} {second} {femtofarads * 1e-15:.9g}")
    lines.append(".ends cdac")
    return lines


# Write one case's text

def text(name):
    if name in CASES:
        planted = CASES[name]
        about = ", ".join(f"{first}-{second} {femtofarads:.6g} fF" for (first, second), femtofarads in planted.items())
        about += f" planted, on a tt unit of {UNIT_TT:.6g} fF and a tt LSB of {LSB_TT:.6g} fF"
        lines = netlist(planted)
    elif name == "garbled_truncated":
        about = "the subcircuit cut off inside the lower half, without .ends"
        lines = netlist({})[:40]
    else:
        about = "a line that is no SPICE element inside the subcircuit"
        lines = netlist({})
        lines.insert(20, "this line is not a device")
    header = [
        f"* Split array case {name}, written by tests/cases/cdac_cases.py",
        f"* {about}",
    ]
    return "\n".join(header + lines) + "\n"


# Write every case

def main():
    FOLDER.mkdir(exist_ok=True)
    for name in (*CASES, *GARBLED):
        (FOLDER / f"{name}.spice").write_text(text(name))


if __name__ == "__main__":
    main()
