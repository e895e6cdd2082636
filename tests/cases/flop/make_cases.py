# Flip-flop case generator
#
# Writes the stand-ins of tests/test_flop.py into this folder. A stand-in flip-flop is a digital
# D flip-flop of ngspice's XSPICE models: its pins are read at half the supply, d reaches it
# through a buffer whose rising and falling delays are the planted setup times, and its own
# rising and falling delays are the planted clock-to-output times, less half of the 10 ps edge
# that drives q. Its supply charges a capacitor on each rising edge of clk and another on each
# rising edge of d, through switches of 10 kOhm, and draws a planted static current; the load
# inverter draws 1 uA from its own. The stand-in clock gate drives gclk from a behavioural source
# of clk and en, with en held on a capacitor while clk is high. Its supply charges a capacitor on
# each rising edge of clk and another on each rising edge of gclk, and draws a planted static
# current. Run it again whenever a value changes: tests/test_flop.py checks that the cases are
# current.

from pathlib import Path

HERE = Path(__file__).resolve().parent
EDGE_NS = 0.01

# Planted figures, times in ns and capacitors in fF
# d rises in every other period of the bench's toggling, so the switched capacitance with d
# toggling is clock_ff + data_rise_ff / 2.
FLOP = {"setup_rise": 1.2, "setup_fall": 2.1, "delay_rise": 0.5, "delay_fall": 0.4,
        "clock_ff": 8.0, "data_rise_ff": 10.0, "leakage_na": 0.3}
FLOP_RESET = {"setup_rise": 1.6, "setup_fall": 0.8, "delay_rise": 0.45, "delay_fall": 0.55,
              "clock_ff": 9.0, "data_rise_ff": 12.0, "leakage_na": 0.4}

# Each case replaces one cell's stand-in, and the other keeps its own; the last field says
# whether rst_n of ceral_flop_reset clears it
CASES = {
    "flop": ("ceral_flop", FLOP, False),
    "flop_reset": ("ceral_flop_reset", FLOP_RESET, True),
    "flop_setup_past": ("ceral_flop", {**FLOP, "setup_rise": 25.1, "setup_fall": 12.0}, False),
    "flop_reset_setup_inside": ("ceral_flop_reset", {**FLOP_RESET, "setup_rise": 3.0, "setup_fall": 24.9}, True),
    "flop_rise_slower": ("ceral_flop", {**FLOP, "delay_rise": 0.9, "delay_fall": 0.6}, False),
    "flop_fall_slower": ("ceral_flop", {**FLOP, "delay_rise": 0.6, "delay_fall": 0.9}, False),
    "flop_reset_no_reset": ("ceral_flop_reset", FLOP_RESET, False),
    "flop_setup_above_bounds": ("ceral_flop", {**FLOP, "setup_rise": 31.0}, False),
    "flop_reset_setup_below_bounds": ("ceral_flop_reset", {**FLOP_RESET, "setup_fall": -3.0}, True),
}

# Planted capacitors of the clock gate in fF, one on clk and one on gclk, and its static current
# in nA; the last field says whether en gates the clock, and a gate that ignores it toggles gclk
# with en low too
CLOCK_GATE = {"clock_ff": 3.0, "output_ff": 4.0, "leakage_na": 0.25}
CLOCK_GATES = {
    "clock_gate": (CLOCK_GATE, True),
    "clock_gate_ungated": (CLOCK_GATE, False),
}

INVERTER = """* Stand-in load inverter, written by make_cases.py
.subckt ceral_logic_inverter a y vdd vss
By y vss v = v(vdd, vss) * (v(a, vss) < v(vdd, vss) / 2)
Ca a vss 2f
Idraw vdd vss 1u
.ends ceral_logic_inverter
"""


def flop(name, cell, planted, resets):
    ports = "clk d rst_n q vdd vss" if cell == "ceral_flop_reset" else "clk d q vdd vss"
    pins = "[clk d rst_n] [clock data reset_n]" if cell == "ceral_flop_reset" else "[clk d] [clock data]"

    # A negative setup delays the clock instead, so that every buffer keeps a positive delay
    lead = max(0.0, -min(planted["setup_rise"], planted["setup_fall"]))
    clock = "clock"
    clock_buffer = ""
    if lead > 0:
        lead += 0.1
        clock = "clock_late"
        clock_buffer = f"""Aclock clock clock_late clock_delay
.model clock_delay d_buffer(rise_delay={lead:.6g}n fall_delay={lead:.6g}n)
"""
    reset = "null"
    reset_inverter = ""
    if resets:
        reset = "reset"
        reset_inverter = """Areset reset_n reset invert
.model invert d_inverter(rise_delay=1e-15 fall_delay=1e-15)
"""
    return f"""* Stand-in flip-flop {name}, written by make_cases.py
.subckt {cell} {ports}
Apins {pins} pin
.model pin adc_bridge(in_low={{vdd / 2}} in_high={{vdd / 2}} rise_delay=1e-15 fall_delay=1e-15)
{clock_buffer}{reset_inverter}Adata data data_late setup
.model setup d_buffer(rise_delay={planted['setup_rise'] + lead:.6g}n fall_delay={planted['setup_fall'] + lead:.6g}n)
Aflop data_late {clock} null {reset} output null flop
.model flop d_dff(clk_delay=1e-15 reset_delay=1e-15 rise_delay={planted['delay_rise'] - EDGE_NS / 2:.6g}n
+ fall_delay={planted['delay_fall'] - EDGE_NS / 2:.6g}n)
Aq [output] [q] drive
.model drive dac_bridge(out_low=0 out_high={{vdd}} t_rise={EDGE_NS:.6g}n t_fall={EDGE_NS:.6g}n)
.model charge sw vt={{vdd / 2}} vh=0 ron=10k roff=1e15
{charged('clock', 'clk', planted['clock_ff'])}{charged('data', 'd', planted['data_rise_ff'])}Istatic vdd vss {planted['leakage_na']:.6g}n
.ends {cell}
"""


# Charge a planted capacitor from vdd while a pin is high, and empty it while the pin is low

def charged(name, pin, capacitance_ff):
    return (f"S{name}_high vdd {name}_load {pin} vss charge\n"
            f"S{name}_low {name}_load vss vdd {pin} charge\n"
            f"C{name} {name}_load vss {capacitance_ff:.6g}f\n")


def clock_gate(name, planted, gates):
    held = """.model closed sw vt={vdd / 2} vh=0 ron=1k roff=1e12
Shold en held vdd clk closed
Cheld held vss 10f
""" if gates else ""
    enable = " * (v(held, vss) > v(vdd, vss) / 2)" if gates else ""
    return f"""* Stand-in clock gate {name}, written by make_cases.py
.subckt ceral_clock_gate clk en gclk vdd vss
{held}Blevel level vss v = v(vdd, vss) * (v(clk, vss) > v(vdd, vss) / 2){enable}
Rout level gclk 1k
Cout gclk vss 10f
.model charge sw vt={{vdd / 2}} vh=0 ron=10k roff=1e15
{charged('clock', 'clk', planted['clock_ff'])}{charged('output', 'gclk', planted['output_ff'])}Istatic vdd vss {planted['leakage_na']:.6g}n
.ends ceral_clock_gate
"""


def cases():
    made = {"inverter.spice": INVERTER}
    for name, (cell, planted, resets) in CASES.items():
        made[f"{name}.spice"] = flop(name, cell, planted, resets)
    for name, (planted, gates) in CLOCK_GATES.items():
        made[f"{name}.spice"] = clock_gate(name, planted, gates)
    whole = "Sclock_high vdd clock_load clk vss charge"
    made["flop_garbled.spice"] = made["flop.spice"].replace(whole, "Sclock_high vdd clock_load")
    made["clock_gate_garbled.spice"] = made["clock_gate.spice"].replace(whole, "Sclock_high vdd clock_load")
    return made


if __name__ == "__main__":
    for name, text in cases().items():
        (HERE / name).write_text(text)
        print(f"make_cases: wrote {name}")
