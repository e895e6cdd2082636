# Logic gate case generator
#
# Writes the stand-ins of tests/test_logic_gates.py into this folder. A stand-in gate is a
# behavioural source of its truth table, which reads its inputs at half the supply and drives its
# output through 1 kOhm into 10 fF. The stand-in clock gate holds en on a capacitor through a
# switch that is closed while clk is low. Run it again whenever a value changes:
# tests/test_logic_gates.py checks that the cases are current.

from pathlib import Path

HERE = Path(__file__).resolve().parent


def high(node):
    return f"(v({node}, vss) > v(vdd, vss) / 2)"


# Cell, ports and output level of each stand-in, as a fraction of the supply
GATES = {
    "inverter": ("ceral_logic_inverter", "a y vdd vss", f"(1 - {high('a')})"),
    "nand2": ("ceral_nand2", "a b y vdd vss", f"(1 - {high('a')} * {high('b')})"),
    "nor2": ("ceral_nor2", "a b y vdd vss", f"(1 - {high('a')}) * (1 - {high('b')})"),
    "nand2_one_wrong": ("ceral_nand2", "a b y vdd vss", f"(1 - {high('a')})"),
    "inverter_weak_high": ("ceral_logic_inverter", "a y vdd vss", f"0.85 * (1 - {high('a')})"),
}

# Count the wrong samples that each case plants: a NAND2 that ignores b is wrong only with a high
# and b low, an inverter that rises to 0.85 VDD misses the bench's band of 0.9 VDD in its three
# high samples, and a clock gate without its latch follows en in four samples while clk is high
WRONG = {"nand2_one_wrong": 1, "inverter_weak_high": 3, "clock_gate_unlatched": 4}


def gate(name, cell, ports, level):
    return f"""* Stand-in gate {name}, written by make_cases.py
.subckt {cell} {ports}
Blevel level vss v = v(vdd, vss) * {level}
Rout level y 1k
Cout y vss 10f
.ends {cell}
"""


def clock_gate(name, enable):
    held = f"""* Hold en while clk is high
.model closed sw vt={{vdd / 2}} vh=0 ron=1k roff=1e12
Shold en held vdd clk closed
Cheld held vss 10f
""" if enable == "held" else ""
    return f"""* Stand-in clock gate {name}, written by make_cases.py
.subckt ceral_clock_gate clk en gclk vdd vss
{held}Blevel level vss v = v(vdd, vss) * {high('clk')} * {high(enable)}
Rout level gclk 1k
Cout gclk vss 10f
.ends ceral_clock_gate
"""


def cases():
    made = {f"{name}.spice": gate(name, *parts) for name, parts in GATES.items()}
    made["clock_gate.spice"] = clock_gate("clock_gate", "held")
    made["clock_gate_unlatched.spice"] = clock_gate("clock_gate_unlatched", "en")
    made["nand2_garbled.spice"] = made["nand2.spice"].replace("Rout level y 1k", "Rout level")
    return made


if __name__ == "__main__":
    for name, text in cases().items():
        (HERE / name).write_text(text)
        print(f"make_cases: wrote {name}")
