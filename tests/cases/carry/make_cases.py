# Carry case generator

from pathlib import Path

HERE = Path(__file__).resolve().parent
WRITER = "Written by tests/cases/carry/make_cases.py, do not edit"

# Size the tt unit in fF
# The kit gives ca = 2.00 fF/um2 and dw = 0.150 um in parameters_cap_nom.spice.
UNIT_TT = 2.00 * (10.8 + 0.150) ** 2
LSB_TT = UNIT_TT / 32

# Plant elements in fF, added inside cdc_core
PIN_STRAY = {("cxp", "vss"): 10, ("cxn", "vss"): 10}


def bit7_heavy(lsb):
    return {("topx", "bx7"): lsb * LSB_TT, ("topy", "by7"): lsb * LSB_TT}


# Describe each case
# Bit 7 is in neither reference code, so its error leaves the offset line alone and moves only the
# carries 127 to 128 and 191 to 192, whose trials lie a quarter LSB either side.
CASES = {
    "pins_10ff": (PIN_STRAY, "10 fF more from each sensor pin to vss"),
    "bit7_heavy_1lsb": (bit7_heavy(1.0), "bit 7 one LSB heavy on both arrays"),
    "bit7_heavy_past": (bit7_heavy(0.35), "bit 7 0.35 LSB heavy on both arrays, past the quarter-LSB trials"),
    "bit7_heavy_inside": (bit7_heavy(0.15), "bit 7 0.15 LSB heavy on both arrays, inside the quarter-LSB trials"),
    "bit7_heavy_3lsb": (bit7_heavy(3.0), "bit 7 three LSB heavy on both arrays, past the residue bisection's 2 LSB bracket"),
    "below_range": (
        {("cxp", "vss"): 2000, ("cxn", "vss"): 2000},
        "2 pF more from each sensor pin to vss, which the model puts at -0.74 pF for 100 to 101 at tt",
    ),
    "carry_below_range": (
        {("cxp", "vss"): 490, ("cxn", "vss"): 490},
        "0.49 pF more from each sensor pin to vss, which keeps 100 to 101 at 0.01 pF and puts 95 to 96 "
        "at -0.03 pF at tt",
    ),
    "above_range": (
        {("topx", "bx9"): 4000, ("topy", "by9"): 4000},
        "4 pF more from each top plate to its MSB group, which the model puts near 8 pF for 600 to 601 at tt",
    ),
}

# Break one element line
GARBLED = "Cplanted0 cxp\n"


# Write one case

def text(name):
    if name == "garbled":
        return f"* {WRITER}\n* an element line without its second node or value\n{GARBLED}"
    planted, about = CASES[name]
    lines = [f"Cplanted{number} {first} {second} {femtofarads * 1e-15:.9g}"
             for number, ((first, second), femtofarads) in enumerate(planted.items())]
    return f"* {WRITER}\n* {about}\n" + "".join(line + "\n" for line in lines)


NAMES = (*CASES, "garbled")


def main():
    for name in NAMES:
        (HERE / f"{name}.spice").write_text(text(name))
        print(f"wrote {name}.spice")


if __name__ == "__main__":
    main()
