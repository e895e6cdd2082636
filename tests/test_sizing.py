# Tests of the sizing study

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "analysis"))

import sizing
from sizing import equation_4, ideal_code, split_difference, unit_capacitance

SCRIPT = ROOT / "analysis" / "sizing.py"

# Take the plan's sizing table
PLAN_UNIT_FF = {"tt": 222.6, "ss": 252.7, "ff": 194.6}
PLAN_FULL_SCALE_PF = {"tt": 7.12, "ss": 8.09, "ff": 6.23}
PLAN_CODES = {"tt": (431, 863), "ss": (380, 760), "ff": (493, 987)}
PLAN_LSB_MV = {"tt": (2.98, 1.87, 1.29), "ss": (2.73, 1.78, 1.26), "ff": (3.20, 1.92, 1.30)}

# Take ca in fF/um2 and dw in um as printed in the kit's parameter files
KIT = {"tt": (2.00, 0.150), "ss": (2.23, 0.245), "ff": (1.78, 0.055)}


# Copy the kit's capacitor files into a folder

def copy_kit(folder):
    source = sizing.kit_root() / sizing.KIT_FOLDER
    target = folder / sizing.KIT_FOLDER
    target.mkdir(parents=True)
    for name in ("parameters_cap_nom.spice", "parameters_cap_high.spice", "parameters_cap_low.spice",
                 "models_capacitors.spice"):
        shutil.copy(source / name, target / name)
    return target


# Replace one parameter line of a copied kit

def garble(target, name, parameter, line):
    path = target / name
    text = path.read_text()
    pattern = rf"^\.param\s+{parameter}\s*=.*$"
    assert re.search(pattern, text, re.M)
    path.write_text(re.sub(pattern, line, text, flags=re.M))


# Read the name = value lines of the command

def figures(output):
    pairs = re.findall(r"^(\S+) = (\S+)$", output, re.M)
    return {name: float(value) for name, value in pairs}


# Check the unit against the plan and the formula

def test_unit_at_tt(report):
    cu = unit_capacitance(10.4, "tt")
    report(f"tt unit {cu * 1e15:.3f} fF")
    assert cu * 1e15 == pytest.approx(PLAN_UNIT_FF["tt"], abs=0.05)
    assert cu == pytest.approx(2.00e-15 * 10.55 * 10.55, rel=1e-3)


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_unit_at_c_corners(report, corner):
    ca, dw = KIT[corner]
    cu = unit_capacitance(10.4, corner)
    report(f"{corner} unit {cu * 1e15:.3f} fF")
    assert cu * 1e15 == pytest.approx(PLAN_UNIT_FF[corner], abs=0.05)
    assert cu == pytest.approx(ca * 1e-15 * (10.4 + dw) ** 2, rel=1e-3)
    assert sizing.LSB_PER_UNIT * cu * 1e12 == pytest.approx(PLAN_FULL_SCALE_PF[corner], abs=0.005)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_kit_parameters(report, corner):
    ca, dw = sizing.kit_mim(corner)
    report(f"{corner} ca {ca * 1e15:.4f} fF/um2, dw {dw:.4f} um")
    assert ca * 1e15 == pytest.approx(KIT[corner][0], rel=1e-9)
    assert dw == pytest.approx(KIT[corner][1], rel=1e-9)


# Check the choice of unit side

def test_choose_side(report):
    side = sizing.choose_side()
    report(f"side {side} um, 10.3 um reads {sizing.reading(10.3):.1f}, 10.4 um reads {sizing.reading(10.4):.1f}")
    assert side == 10.4
    assert not sizing.fits(10.3, "ff")
    assert sizing.fits(10.4, "ff")


def test_choose_side_in_both_orders(report):
    candidates = [10.3, 10.4, 10.6]
    upward = sizing.choose_side(candidates)
    downward = sizing.choose_side(list(reversed(candidates)))
    report(f"upward {upward}, downward {downward}")
    assert upward == downward == 10.4


def test_choose_side_refuses_when_nothing_fits(report):
    report("sides 10.1 and 10.3 only")
    with pytest.raises(sizing.FigureError):
        sizing.choose_side([10.3, 10.1])


def test_side_just_past_the_limit(report):
    limit = sizing.boundary_side()
    report(f"limit {limit:.4f} um")
    assert 10.3 < limit < 10.35
    assert not sizing.fits(limit - 0.001, "ff")
    assert sizing.fits(limit + 0.001, "ff")
    assert sizing.fits(10.35, "ff")


# Check review finding R2

def test_code_at_5p9_pf_reads_below_1023_at_ff(report):
    code = ideal_code(5.9e-12, 1.0, unit_capacitance(10.4, "ff"))
    report(f"code {code}")
    assert code < 1023


# Check the codes against the plan

@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_codes_against_plan(report, corner):
    cu = unit_capacitance(10.4, corner)
    inputs = [float(sizing.code_value(cx, 1.0, cu)) for cx in (3e-12, 6e-12)]
    codes = [ideal_code(cx, 1.0, cu) for cx in (3e-12, 6e-12)]
    report(f"{corner} inputs {inputs[0]:.2f} and {inputs[1]:.2f} LSB read {codes}, plan {PLAN_CODES[corner]}")
    # The plan rounds the input, while the SAR keeps the last threshold below it
    assert [round(value) for value in inputs] == list(PLAN_CODES[corner])
    assert codes == [math.floor(value) for value in inputs]


def test_ideal_code_thresholds(report):
    cu = unit_capacitance(10.4, "tt")
    lsb = cu / 32
    report(f"LSB {lsb * 1e15:.3f} fF")
    assert ideal_code(0.0, 1.0, cu) == 0
    assert ideal_code(0.5 * lsb, 1.0, cu) == 0
    assert ideal_code(1.5 * lsb, 1.0, cu) == 1
    assert ideal_code(1.5 * lsb, 2.0, cu) == 2
    assert ideal_code(1023.5 * lsb, 1.0, cu) == 1023
    assert ideal_code(40 * cu, 1.0, cu) == 1023
    assert ideal_code(1.5 * lsb, 1.0, cu, cpp=2 * lsb, cpn=2 * lsb) == 2
    assert list(ideal_code([0.5 * lsb, 2.5 * lsb], 1.0, cu)) == [0, 2]


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_ideal_code_against_network(report, corner):
    cu = unit_capacitance(10.4, corner)
    lsb = cu / 32
    pin = 40e-15
    for target in (3, 431, 700):
        # Put the input half an LSB inside the code, after the pin shift
        cx = (target + 0.5) * lsb - 2 * pin / 4
        network, _, _ = sizing.charge_balance(cx, corner, cpp=pin, cpn=pin, periods=1)
        report(f"{corner} network {network}, ideal {ideal_code(cx, 1.0, cu, pin, pin)}")
        assert network == ideal_code(cx, 1.0, cu, pin, pin) == target


# Check the LSB voltage

def test_lsb_voltage_at_tt_and_3_pf(report):
    volts = sizing.lsb_voltage(unit_capacitance(10.4, "tt"), 3e-12, 1.8)
    report(f"{volts * 1e3:.4f} mV")
    assert volts == pytest.approx(1.87e-3, rel=0.01)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_lsb_voltage_table(report, corner):
    cu = unit_capacitance(10.4, corner)
    values = [sizing.lsb_voltage(cu, cx, sizing.CORNERS[corner].vdd) * 1e3 for cx in sizing.SENSOR_POINTS]
    report(f"{corner} " + ", ".join(f"{value:.3f}" for value in values) + " mV")
    assert values == pytest.approx(list(PLAN_LSB_MV[corner]), abs=0.0051)


# Check the two forms of equation (4)

def test_equation_4_sign_and_zero(report):
    cu = unit_capacitance(10.4, "tt")
    cx = 3e-12
    upper, scaling, lower = 31 * cu, cu, 31 * cu
    c_a = sizing.array_capacitance(cu)
    report("equation (4) against the split form at C_MSB below, at and above k Cx")
    assert equation_4(cx, 1.0, cx, upper, scaling, lower, 1.8) == 0
    assert split_difference(cx, 1.0, cx, c_a, 0.3e-12, 1.8) == 0
    for c_msb in (0.5 * cx, 1.5 * cx):
        printed = equation_4(c_msb, 1.0, cx, upper, scaling, lower, 1.8)
        split = split_difference(c_msb, 1.0, cx, c_a, 0.3e-12, 1.8)
        # The printed sign names V(topy) - V(topx), the split form V(topx) - V(topy)
        assert math.copysign(1, printed) == math.copysign(1, c_msb - cx)
        assert math.copysign(1, split) == -math.copysign(1, printed)
        ratio = (c_a + 2 * cx + 0.3e-12) / (upper + scaling + lower + 2 * cx)
        assert abs(printed / split) == pytest.approx(ratio, rel=1e-12)


def test_threshold_does_not_depend_on_the_load(report):
    report("C_DAC = k Cx for three loads and k = 0.5, 1, 2")
    for k in (0.5, 1.0, 2.0):
        for load in (1e-12, 7e-12, 20e-12):
            assert split_difference(k * 3e-12, k, 3e-12, load, 0.3e-12, 1.8) == 0


@pytest.mark.parametrize("corner", ["tt", "ff"])
def test_split_form_against_network(report, corner):
    cu = unit_capacitance(10.4, corner)
    vref = sizing.CORNERS[corner].vdd
    for code in (0, 431, 512, 1023):
        network = sizing.network_difference(code, 3e-12, corner)
        split = split_difference(code * cu / 32, 1.0, 3e-12, sizing.array_capacitance(cu), 0.3e-12, vref)
        report(f"{corner} code {code}: network {network * 1e3:.4f} mV, split {split * 1e3:.4f} mV")
        assert network == pytest.approx(split, rel=1e-9, abs=1e-12)


# Check the shift of the pin parasitics

def test_equal_pin_parasitics_shift_by_a_quarter(report):
    shift = sizing.pin_shift("ff", 50e-15, 50e-15)
    report(f"ff, 50 fF on each pin: {shift * 1e15:.4f} fF")
    assert shift == pytest.approx(25e-15, rel=1e-6)


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_one_pin_parasitic_off_the_quarter(report, corner):
    lsb = unit_capacitance(10.4, corner) / 32
    for cpp, cpn in ((100e-15, 0.0), (0.0, 100e-15)):
        shift = sizing.pin_shift(corner, cpp, cpn)
        report(f"{corner} Cpp {cpp * 1e15:g} fF, Cpn {cpn * 1e15:g} fF: {shift * 1e15:.2f} fF")
        # VCM stays 0.9 V while VREF follows vdd, so one pin moves the threshold off (Cpp + Cpn)/4
        assert shift == pytest.approx(sizing.pin_shift_formula(corner, cpp, cpn), rel=0.015)
        assert abs(shift - 25e-15) > 0.25 * lsb


# Check the sampled noise

def test_top_plate_noise(report):
    cu = unit_capacitance(10.4, "tt")
    plate = sizing.array_capacitance(cu) + 0.3e-12
    volts = sizing.top_plate_noise(cu, 27.0)
    report(f"tt {volts * 1e6:.2f} uV on {plate * 1e12:.3f} pF")
    assert volts == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300.15 / plate), rel=1e-12)
    for corner, info in sizing.CORNERS.items():
        assert sizing.noise_in_lsb(unit_capacitance(10.4, corner), info.celsius, info.vdd) < 0.03


# Check the charge per conversion

def test_msb_trial_charge_against_formula(report):
    cu = unit_capacitance(10.4, "tt")
    cx = 3e-12
    core = sizing.Core(cu, cx, 1.8)
    core.sample()
    core.connect()
    before = core.totals["vref"]
    core.set_bit(9, True)
    drawn = core.totals["vref"] - before
    # Y's MSB rises to VREF, and the rest of X, 15 31/32 units, follows topx down
    swing = 16 * cu * 1.8 / (sizing.array_capacitance(cu) + 0.3e-12 + 2 * cx)
    expected = 16 * cu * (1.8 - swing) + (15 + 31 / 32) * cu * swing
    report(f"MSB trial draws {drawn * 1e12:.4f} pC, formula {expected * 1e12:.4f} pC")
    assert drawn == pytest.approx(expected, rel=1e-9)


def test_supply_charge_balances(report):
    code, from_vref, from_vcm = sizing.charge_balance(3e-12, "tt")
    current = from_vref / sizing.SAMPLE_PERIOD
    report(f"code {code}, {from_vref * 1e12:.2f} pC, {current * 1e6:.3f} uA")
    assert code == ideal_code(3e-12, 1.0, unit_capacitance(10.4, "tt"))
    assert from_vcm == pytest.approx(0.0, abs=1e-18)
    assert 0 < current < sizing.SUPPLY_LIMIT


# Check the refusals

def test_missing_kit_file_through_environment(report, tmp_path, monkeypatch):
    monkeypatch.setenv("CERAL_KIT_ROOT", str(tmp_path))
    report(f"kit root {tmp_path}")
    with pytest.raises(sizing.KitError, match="cannot read kit file"):
        unit_capacitance(10.4, "tt")


def test_missing_kit_file_through_argument(report, tmp_path):
    target = copy_kit(tmp_path)
    (target / "parameters_cap_low.spice").unlink()
    report("parameters_cap_low.spice removed")
    assert sizing.kit_mim("tt", tmp_path)[0] > 0
    with pytest.raises(sizing.KitError, match="parameters_cap_low"):
        sizing.kit_mim("ff", tmp_path)


@pytest.mark.parametrize("line", [
    ".param sw_cap_mim_ca = {2e-15+corner_factor*two}",
    ".param sw_cap_mim_ca = 2e-15",
    ".param sw_cap_mim_ca = {2e-15+corner_factor*}",
])
def test_garbled_parameter_line(report, tmp_path, line):
    target = copy_kit(tmp_path)
    garble(target, "parameters_cap_nom.spice", "sw_cap_mim_ca", line)
    report(line)
    with pytest.raises(sizing.KitError, match="sw_cap_mim_ca"):
        sizing.kit_mim("tt", tmp_path)


def test_duplicated_parameter_line(report, tmp_path):
    target = copy_kit(tmp_path)
    path = target / "parameters_cap_high.spice"
    path.write_text(path.read_text() + ".param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0}\n")
    report("sw_cap_mim_dw twice")
    with pytest.raises(sizing.KitError, match="found 2"):
        sizing.kit_mim("ss", tmp_path)


def test_garbled_model_line(report, tmp_path):
    target = copy_kit(tmp_path)
    path = target / "models_capacitors.spice"
    path.write_text(path.read_text().replace("wc = {w+sw_cap_mim_dw*1e6}", "wc = {w+dw*1e6}"))
    report("wc line of the MIM model garbled")
    with pytest.raises(sizing.KitError, match="wc"):
        sizing.kit_mim("tt", tmp_path)


def test_parameter_that_overflows(report, tmp_path):
    target = copy_kit(tmp_path)
    garble(target, "parameters_cap_nom.spice", "sw_cap_mim_ca", ".param sw_cap_mim_ca = {1e308+corner_factor*1e308}")
    report("ca of 2e308")
    with pytest.raises(sizing.KitError, match="not finite"):
        sizing.kit_mim("tt", tmp_path)


# Run the command

def test_command_prints_the_study(report):
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, check=False)
    values = figures(done.stdout)
    report(f"{len(values)} figures, side {values.get('unit_side_um')} um")
    assert done.returncode == 0, done.stderr
    assert values["unit_side_um"] == 10.4
    assert values["ff.code_6pf"] == 986
    assert all(math.isfinite(value) for value in values.values())


def test_command_fails_without_kit(report, tmp_path):
    environment = dict(os.environ, CERAL_KIT_ROOT=str(tmp_path))
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment,
                          check=False)
    report(f"exit {done.returncode}: {done.stderr.strip()}")
    assert done.returncode != 0
    assert "cannot read kit file" in done.stderr
