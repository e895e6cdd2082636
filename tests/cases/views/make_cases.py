# View case generator
#
# Writes the cases of tests/test_views.py into this folder from the core's symbol and its committed
# LEF. Run it again whenever either changes: tests/test_views.py checks that the cases are current.

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
SYMBOL = ROOT / "xschem" / "cdc_core.sym"
LEF = ROOT / "lef" / "cdc_core.lef"
PORTS = "vdd vss vref vcm cxp cxn s1 s2 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 clk outp outn".split()


# Replace each listed text exactly as often as expected

def edit(text, changes):
    for old, new, count in changes:
        found = text.count(old)
        if found != count:
            raise SystemExit(f"make_cases: expected {count} of {old!r}, found {found}")
        text = text.replace(old, new)
    return text


def lef_without(text, pin):
    start = text.index(f"  PIN {pin}\n")
    end = text.index(f"  END {pin}\n", start) + len(f"  END {pin}\n")
    return text[:start] + text[end:]


def cases():
    symbol = SYMBOL.read_text()
    lef = LEF.read_text()
    made = {}
    made["symbol_swapped.sym"] = edit(symbol, [
        ("{name=b9 dir=in}", "{name=swap dir=in}", 1),
        ("{name=b8 dir=in}", "{name=b9 dir=in}", 1),
        ("{name=swap dir=in}", "{name=b8 dir=in}", 1),
    ])
    made["symbol_missing_pin.sym"] = "".join(line for line in symbol.splitlines(keepends=True)
                                             if "{name=outn dir=out}" not in line)
    made["symbol_direction.sym"] = edit(symbol, [("{name=outp dir=out}", "{name=outp dir=in}", 1)])
    made["symbol_garbled.sym"] = edit(symbol, [("{name=clk dir=in}", "{name=clk}", 1)])
    made["lef_missing_pin.lef"] = lef_without(lef, "outn")
    made["lef_swapped.lef"] = edit(lef, [("PIN s1\n", "PIN swap\n", 1), ("END s1\n", "END swap\n", 1),
                                         ("PIN s2\n", "PIN s1\n", 1), ("END s2\n", "END s1\n", 1),
                                         ("PIN swap\n", "PIN s2\n", 1), ("END swap\n", "END s2\n", 1)])
    made["lef_truncated.lef"] = lef[: lef.index("  END vcm\n")]
    swapped = list(PORTS)
    swapped[4], swapped[5] = swapped[5], swapped[4]
    made["subcircuit_swapped.spice"] = (f"* cdc_core with cxp and cxn swapped on its .subckt line\n"
                                        f".subckt cdc_core {' '.join(swapped)}\n.ends\n")
    return made


if __name__ == "__main__":
    for name, text in cases().items():
        (HERE / name).write_text(text)
        print(f"make_cases: wrote {HERE / name}", file=sys.stderr)
